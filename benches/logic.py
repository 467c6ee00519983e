#!/usr/bin/env python3
"""Self-checking logic bench: the RTL trained on the bit-level front end, one case a run."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from gustrel import training  # noqa: E402
from gustrel.frontend import FrontEnd  # noqa: E402
from gustrel.pulse import UNIT_INTERVAL  # noqa: E402

CHARACTERISATION = training.RECORDED_TT
LIMIT_US = 100.0
PHASE_BOUND_STEPS = 3.0
CENTRE_BOUND_STEPS = 1.0


def eye_centre_trims(characterisation, options, eq_code, pi_code):
    """Trim that puts each data sampler mid-way in its noise-free eye at the given codes."""
    keys = ("channel", "sampler_offset_mv", "afe_offset_mv", "pattern")
    front_end = FrontEnd(characterisation, seed=1, noise_mv_rms=0.0,
                         **{key: options[key] for key in keys if key in options},
                         pulses=(training.scaled_pulses(characterisation, options.get("channel", "long"),
                                                        options["swing"]) if "swing" in options else None))
    start = 4096 * UNIT_INTERVAL + front_end.phase_table.phase(pi_code) + front_end.aperture
    samples = np.arange(4 * 127 * 4)
    signal_mv = front_end.signal(start + samples * UNIT_INTERVAL, eq_code) * 1e3
    table = front_end.threshold.table_mv
    centres = []
    for sampler in range(4):
        values = signal_mv[samples % 4 == sampler]
        if not (values > 0).any() or not (values < 0).any():
            raise RuntimeError("the reference eye has no ones or no zeros")
        centre_mv = (values[values > 0].min() + values[values < 0].max()) / 2
        centre_mv += front_end.sampler_offset_mv[sampler] + front_end.afe_offset_mv
        centres.append(float(np.interp(centre_mv, table, np.arange(-63, 64))))
    return centres


def eye_swing(characterisation, channel, half_height_mv):
    """Far-end swing that makes the widest noise-free eye of any code and phase half_height_mv high."""
    front_end = FrontEnd(characterisation, channel=channel, noise_mv_rms=0.0)
    samples = 4096 * UNIT_INTERVAL + np.arange(4 * 127) * UNIT_INTERVAL
    bits = front_end.bits(np.arange(4 * 127 + 4096 + 64))
    widest_mv = 0.0
    for eq_code in range(8):
        for phase in np.arange(16) * UNIT_INTERVAL / 16:
            signal_mv = front_end.signal(samples + phase, eq_code) * 1e3
            ones, zeros = signal_mv[signal_mv > 0], signal_mv[signal_mv < 0]
            if ones.size and zeros.size:
                widest_mv = max(widest_mv, (ones.min() - zeros.max()) / 2)
    if widest_mv <= 0:
        raise RuntimeError(f"no code opens the {channel} channel's eye")
    return half_height_mv / widest_mv


def probe_phase_deviation(trace):
    """Largest distance of the code from a straight line through each code's search, in steps."""
    state = np.asarray(trace["state"])
    code = np.asarray(trace["pi_code"], dtype=float)
    probe = training.STATE_NAMES.index("probe")
    inside = np.flatnonzero(state == probe)
    if inside.size == 0:
        raise RuntimeError("the trace holds no threshold search")
    worst = 0.0
    for segment in np.split(inside, np.flatnonzero(np.diff(inside) > 1) + 1):
        unwrapped = np.unwrap(code[segment], period=64)
        cycles = np.arange(segment.size)
        line = np.polyval(np.polyfit(cycles, unwrapped, 1), cycles)
        worst = max(worst, float(np.max(np.abs(unwrapped - line))))
    return worst


# Pass rules

def trained(result):
    return (result["locked"] and result["train_us"] <= LIMIT_US and result["errors"] == 0
            and result["bits_after_lock"] >= 9000 and result["cal_fail"] == 0
            and not result["align_fail"] and not result["inverted"])


def check_train(result, figures, **_):
    return trained(result)


def check_cal_fail(result, figures, **_):
    return result["cal_fail"] == 0b100 and not result["locked"] and result["state"] == "halt"


def check_scan_phase(result, figures, **_):
    figures["phase_deviation_steps"] = probe_phase_deviation(result["trace"])
    return trained(result) and figures["phase_deviation_steps"] <= PHASE_BOUND_STEPS


def centre_errors(result, figures, characterisation, options):
    centres = eye_centre_trims(characterisation, options, result["eq_code"], result["pi_code"])
    errors = [abs(result["trims"][sampler] - centres[sampler]) for sampler in range(4)]
    figures["centre_error_steps"] = max(errors)
    return errors


def check_asymmetric_eye(result, figures, characterisation, options):
    if not trained(result):
        return False
    return max(centre_errors(result, figures, characterisation, options)) <= CENTRE_BOUND_STEPS


def check_open_side(result, figures, characterisation, options):
    if not trained(result):
        return False
    errors = centre_errors(result, figures, characterisation, options)
    figures["d0_shift_steps"] = result["trims"][0] - result["cal_trims"][0]
    return figures["d0_shift_steps"] == 0 and max(errors[1:]) <= CENTRE_BOUND_STEPS


def check_afe_offset(result, figures, characterisation, options):
    if not trained(result):
        return False
    data_shift = [result["trims"][k] - result["cal_trims"][k] for k in range(4)]
    edge_shift = [result["trims"][k] - result["cal_trims"][k] for k in range(4, 8)]
    mean_shift = sum(data_shift) // 4
    step_mv = training_step_mv(characterisation)
    figures["mean_shift_steps"] = mean_shift
    figures["offset_steps"] = options["afe_offset_mv"] / step_mv
    return (all(shift == mean_shift for shift in edge_shift)
            and abs(mean_shift - figures["offset_steps"]) <= 2)


def check_no_lock(result, figures, **_):
    return not result["locked"] and result["simulated_us"] >= LIMIT_US and not result["inverted"]


def check_inverted(result, figures, **_):
    return not result["locked"] and result["simulated_us"] >= LIMIT_US and result["inverted"]


def check_misaligned(result, figures, **_):
    return result["align_fail"] and not result["locked"]


def training_step_mv(characterisation):
    table = FrontEnd(characterisation, noise_mv_rms=0.0).threshold.table_mv
    return float((table[-1] - table[0]) / 126)


CASES = {
    "train_long": (dict(channel="long"), check_train),
    "train_short": (dict(channel="short"), check_train),
    "cal_fail": (dict(channel="long", sampler_offset_mv=[0, 0, 200, 0, 0, 0, 0, 0]), check_cal_fail),
    "ppm_plus": (dict(channel="long", ppm=100.0, seed=2), check_train),
    "ppm_minus": (dict(channel="long", ppm=-100.0, seed=3), check_train),
    "scan_ppm": (dict(channel="short", ppm=100.0, seed=4), check_scan_phase),
    "asymmetric_eye": (dict(channel="short", afe_offset_mv=15.0, cal_sees_afe_offset=False,
                            eye_mv=40.0, seed=5), check_asymmetric_eye),
    "start_code_zero": (dict(channel="long", start_code=0, seed=6), check_train),
    "silent_far_end": (dict(channel="long", pattern="zeros", max_us=LIMIT_US + 1), check_no_lock),
    "inverted_data": (dict(channel="long", pattern="inverted", max_us=LIMIT_US + 1), check_inverted),
    "open_side": (dict(channel="short", pad_open=(0, "upper"), eye_mv=40.0, seed=7), check_open_side),
    "afe_offset": (dict(channel="long", afe_offset_mv=25.0, cal_sees_afe_offset=False, eye_mv=60.0, seed=8),
                   check_afe_offset),
    "misaligned_edges": (dict(channel="long", edge_shift_bits=4), check_misaligned),
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--characterisation", type=Path, default=CHARACTERISATION)
    parser.add_argument("--work", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")))
    parser.add_argument("--case", action="append", choices=sorted(CASES), help="run only these cases")
    arguments = parser.parse_args()

    if not arguments.characterisation.is_file():
        print(f"characterisation {arguments.characterisation} is missing", file=sys.stderr)
        return 1
    characterisation = training.load_characterisation(arguments.characterisation)

    failures = 0
    broken = 0
    names = arguments.case or list(CASES)
    for name in names:
        options, check = CASES[name]
        figures = {}
        try:
            # A case with eye_mv runs its far end at the swing that gives that eye
            if "eye_mv" in options:
                options = {key: value for key, value in options.items() if key != "eye_mv"}
                options["swing"] = eye_swing(characterisation, options["channel"], CASES[name][0]["eye_mv"])
                figures["swing"] = options["swing"]
            result = training.train(arguments.characterisation, arguments.work / name, **options)
            passed = check(result, figures, characterisation=characterisation, options=options)
        except Exception as error:
            print(f"{name}: {type(error).__name__}: {error}", file=sys.stderr)
            result, passed = None, False
            broken += 1
        failures += not passed
        print(f"{name}_pass = {int(passed)}")
        if result is not None:
            print(f"{name}_train_us = {result['train_us'] if result['locked'] else -1}")
            print(f"{name}_errors = {result['errors']}")
            print(f"{name}_eq_code = {result['eq_code']}")
            print(f"{name}_cpu_s = {result['cpu_s']:.1f}")
        for key, value in figures.items():
            print(f"{name}_{key} = {value:.3g}" if isinstance(value, float) else f"{name}_{key} = {value}")
        sys.stdout.flush()

    print(f"cases = {len(names)}")
    print(f"failures = {failures}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
