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
from gustrel.pulse import UNIT_INTERVAL, PulseResponse  # noqa: E402

CHARACTERISATION = training.RECORDED_TT
LIMIT_US = 100.0
PHASE_BOUND_STEPS = 3.0
CENTRE_BOUND_STEPS = 1.0
WINDOW_BOUND_STEPS = 1
TIE_REFERENCE = "tie_break"
# tie_all_codes scales the far end until every code's eye is this many times the trim DAC's reach
TIE_SWING_MARGIN = 1.5
OFFSET_BEYOND_REACH = 1.5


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


def narrowest_central_eye_mv(front_end):
    """Least noise-free half eye of any code within 1/16 UI of its best phase."""
    samples = 4096 * UNIT_INTERVAL + np.arange(4 * 127) * UNIT_INTERVAL
    narrowest = np.inf
    for eq_code in range(8):
        heights = []
        for phase in np.arange(16) * UNIT_INTERVAL / 16:
            signal_mv = front_end.signal(samples + phase, eq_code) * 1e3
            ones, zeros = signal_mv[signal_mv > 0], signal_mv[signal_mv < 0]
            heights.append(min(ones.min(), -zeros.max()) if ones.size and zeros.size else -np.inf)
        best = int(np.argmax(heights))
        central = [heights[(best + shift) % 16] for shift in range(-1, 2)]
        narrowest = min(narrowest, min(central))
    return narrowest


def tie_swing(characterisation, channel, flat_equaliser=False, margin=TIE_SWING_MARGIN):
    """Far-end swing at which every code's eye near its best phase is margin times the DAC's reach.

    The short channel's large-signal limit compresses the eye, so the swing is found by bisection on
    the front end itself rather than scaled as eye_swing scales it.
    """
    base = training.scaled_pulses(characterisation, channel, 1.0, flat_equaliser)
    target_mv = margin * FrontEnd(characterisation, channel=channel, noise_mv_rms=0.0).threshold.reach_mv

    def narrowest(swing):
        pulses = {code: PulseResponse(response.time_step, response.voltage * swing, response.coupling_tau,
                                      response.eq_code) for code, response in base.items()}
        return narrowest_central_eye_mv(FrontEnd(characterisation, channel=channel, noise_mv_rms=0.0,
                                                 pulses=pulses))

    low, high = 0.0, 1.0
    while narrowest(high) < target_mv:
        if high >= 4096:
            raise RuntimeError(f"no swing gives every code of the {channel} channel a {target_mv:.0f} mV eye")
        low, high = high, 2 * high
    for _ in range(20):
        middle = (low + high) / 2
        low, high = (low, middle) if narrowest(middle) >= target_mv else (middle, high)
    return high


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


def lines_follow_code(result):
    """Every case must also keep eq_o on the thermometer of eq_code_o in every cycle."""
    return result.get("eq_mismatch_cycles") == 0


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


def check_asymmetric_eye(result, figures, characterisation, options, **_):
    if not trained(result):
        return False
    return max(centre_errors(result, figures, characterisation, options)) <= CENTRE_BOUND_STEPS


def check_open_side(result, figures, characterisation, options, **_):
    if not trained(result):
        return False
    errors = centre_errors(result, figures, characterisation, options)
    figures["d0_shift_steps"] = result["trims"][0] - result["cal_trims"][0]
    return figures["d0_shift_steps"] == 0 and max(errors[1:]) <= CENTRE_BOUND_STEPS


def check_afe_offset(result, figures, characterisation, options, **_):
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


def check_tie_reference(result, figures, **_):
    return trained(result) and result["tie_ran"]


def check_tie_ppm(result, figures, results, **_):
    """Trains, and both phase windows within a step of those of the same codes at 0 ppm."""
    reference = results.get(TIE_REFERENCE)
    if reference is None or not reference["tie_ran"] or not result["tie_ran"]:
        print(f"the tie-break or its reference {TIE_REFERENCE} did not run", file=sys.stderr)
        return False
    if result["tie_codes"] != reference["tie_codes"]:
        print(f"tie codes {result['tie_codes']} against {reference['tie_codes']} at 0 ppm", file=sys.stderr)
        return False
    figures["window_change_steps"] = max(abs(window - base) for window, base
                                         in zip(result["tie_windows"], reference["tie_windows"]))
    return trained(result) and figures["window_change_steps"] <= WINDOW_BOUND_STEPS


def check_all_codes_tie(result, figures, **_):
    return trained(result) and result["open_sides"] == 64 and result["tie_ran"] and result["tie_codes"] == [0, 1]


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
    "cal_fail": (dict(channel="long", offset_beyond_reach=2), check_cal_fail),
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
    TIE_REFERENCE: (dict(channel="short", seed=9), check_tie_reference),
    "tie_break_88ppm": (dict(channel="short", ppm=88.8, seed=9), check_tie_ppm),
    "tie_break_plus": (dict(channel="short", ppm=100.0, seed=9), check_tie_ppm),
    "tie_break_minus": (dict(channel="short", ppm=-100.0, seed=9), check_tie_ppm),
    # Every code gets code 0's response, because on the short channel codes 6 and 7
    # over-equalise and open no window at the phase the loop holds them
    "tie_all_codes": (dict(channel="short", tie_swing=True, flat_equaliser=True, seed=10), check_all_codes_tie),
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
    # Cases run in the table's order, so that a reference runs before the cases that need it
    names = [name for name in CASES if name in (arguments.case or CASES)]
    results = {}
    for name in names:
        options, check = CASES[name]
        figures = {}
        try:
            # A case with eye_mv runs its far end at the swing that gives that eye, and one
            # with tie_swing at the swing that makes every code tie
            if "eye_mv" in options:
                options = {key: value for key, value in options.items() if key != "eye_mv"}
                options["swing"] = eye_swing(characterisation, options["channel"], CASES[name][0]["eye_mv"])
                figures["swing"] = options["swing"]
            # A case with offset_beyond_reach gives that sampler an offset of 1.5 times the trim's reach
            if "offset_beyond_reach" in options:
                options = dict(options)
                sampler = options.pop("offset_beyond_reach")
                offsets = [0.0] * 8
                offsets[sampler] = OFFSET_BEYOND_REACH * FrontEnd(characterisation, noise_mv_rms=0.0).threshold.reach_mv
                options["sampler_offset_mv"] = offsets
                figures["offset_mv"] = offsets[sampler]
            if options.get("tie_swing"):
                options = {key: value for key, value in options.items() if key != "tie_swing"}
                options["swing"] = tie_swing(characterisation, options["channel"],
                                             options.get("flat_equaliser", False))
                figures["swing"] = options["swing"]
            result = training.train(arguments.characterisation, arguments.work / name, **options)
            results[name] = result
            passed = (check(result, figures, characterisation=characterisation, options=options, results=results)
                      and lines_follow_code(result))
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
            print(f"{name}_eq_mismatch_cycles = {result['eq_mismatch_cycles']}")
            print(f"{name}_cpu_s = {result['cpu_s']:.1f}")
            print(f"{name}_open_sides = {result['open_sides']}")
            print(f"{name}_tie_ran = {int(result['tie_ran'])}")
            if result["tie_ran"]:
                for order, code, window in zip(("first", "second"), result["tie_codes"], result["tie_windows"]):
                    print(f"{name}_tie_code_{order} = {code}")
                    print(f"{name}_tie_window_{order} = {window}")
        for key, value in figures.items():
            print(f"{name}_{key} = {value:.3g}" if isinstance(value, float) else f"{name}_{key} = {value}")
        sys.stdout.flush()

    print(f"cases = {len(names)}")
    print(f"failures = {failures}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
