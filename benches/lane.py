#!/usr/bin/env python3
"""Gustrel lane benches: python3 benches/lane.py model|long|short (run through signoff)."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gustrel import cdr, channel, characterise, measure, pda, pulse, training  # noqa: E402
from gustrel.lanedeck import BIT_COUNT, SAMPLERS, UI, LaneCodes, lane_deck, lane_stop  # noqa: E402
from gustrel.frontend import PhaseTable  # noqa: E402
from gustrel.laneeval import evaluate  # noqa: E402
from gustrel.measure import MeasurementError  # noqa: E402
from gustrel.prbs import prbs7  # noqa: E402
from gustrel.timebase import CLOCK_ORIGIN  # noqa: E402
from gustrel.spice import BenchError, child_cpu_seconds, netlist_source, run_ngspice, setting, write_spiceinit  # noqa: E402

CHANNELS = ("long", "short")
TRAINING_SEED = 1
TRAINING_LIMIT_US = 120.0
HOLD_ROUNDS = 3
MODEL_EYE_FIRST_BIT = 60     # the lane's first compared bits lie past the channel and the AFE's settling


def show(name, value):
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def characterised(folder, vdd, bench):
    """Block figures at this corner, from this run's own simulations."""
    corner = setting("SIGNOFF_CORNER")
    before = child_cpu_seconds()
    result = characterise.characterise(folder, vdd, corner)
    result["run"] = f"benches/lane.py {bench} at {corner} through signoff, {netlist_source()}"
    path = folder / "characterisation.json"
    characterise.save(result, path)
    for name, value in characterise.figures(result).items():
        show(name, float(value))
    show("characterisation_cpu_s", child_cpu_seconds() - before)
    return path, characterise.load(path)


def trained(path, folder, which):
    """The logic, in Icarus, trained on the model of this corner over one channel."""
    result = training.train(path, folder / f"training_{which}", channel=which, seed=TRAINING_SEED,
                            max_us=TRAINING_LIMIT_US)
    report_training(result, which)
    return result


def report_training(result, which):
    locked = bool(result["locked"])
    show(f"train_{which}_locked", int(locked))
    # A lane that did not lock within the simulated limit (or halted on a calibration
    # failure) is reported at that limit: its training time is at least that long.
    show(f"train_{which}_us", float(result["train_us"]) if locked else TRAINING_LIMIT_US)
    show(f"eq_code_{which}", int(result["eq_code"]))
    show(f"pi_code_{which}", int(result["pi_code"]))
    for name, value in zip(SAMPLERS, result["trims"]):
        show(f"trim_{name}_{which}", int(value))
    show(f"cal_fail_{which}", int(result["cal_fail"]))
    show(f"open_sides_{which}", int(result["open_sides"]))
    show(f"training_{which}_cpu_s", float(result["cpu_s"]))


def trained_and_held(path, folder, which):
    """Train on the model, hold the interpolator at the held code on every output, and train
    again on the table with that hold until the held code is one already held, for at most
    HOLD_ROUNDS holds. A code still moving after them is held once more without training.

    The table between the measured codes misses up to about a step of INL, so the code
    the logic locks at is only right once the table holds that code's own phases.
    """
    held, cpu = [], 0.0
    for round_index in range(HOLD_ROUNDS + 1):
        result = training.train(path, folder / f"training_{which}_{round_index}", channel=which,
                                seed=TRAINING_SEED, max_us=TRAINING_LIMIT_US)
        cpu += float(result["cpu_s"])
        if not result["locked"] or int(result["held_pi_code"]) in held or len(held) == HOLD_ROUNDS:
            break
        characterise.hold_trained_code(path, folder, int(result["held_pi_code"]))
        held.append(int(result["held_pi_code"]))
    result["cpu_s"] = cpu
    report_training(result, which)
    if not result["locked"]:
        raise BenchError(f"the logic did not lock on the model of the {which} channel, so the lane has no codes")

    # a code still moving after the last round is held too, so the model's instant there is measured
    code = int(result["held_pi_code"])
    if code not in held:
        characterise.hold_trained_code(path, folder, code)
        held.append(code)
    show(f"held_pi_code_{which}", code)
    show(f"mean_pi_code_{which}", float(result["mean_pi_code"]))
    show(f"pi_dither_pp_{which}", int(result["pi_dither_pp"]))
    show("pi_holds", len(held))
    return result, characterise.load(path)


def model_instants(characterisation, pi_code):
    """The model's data and edge sampling instants after a far-end bit's start, modulo one UI, at a code."""
    aperture = float(characterisation["sampler"]["aperture_ps"]) * 1e-12
    data = CLOCK_ORIGIN + PhaseTable(characterisation).phase(pi_code) + aperture
    edge = CLOCK_ORIGIN + PhaseTable(characterisation, "odd_phase_ps").phase(pi_code) + aperture
    return {"data": float(data % UI), "edge": float(edge % UI)}


def model_delay(characterisation, which, eq_code, pi_code):
    """Delay from a bit's start at the far end to the model's sampling instant for that bit."""
    response = pulse.pulse_response(characterisation, which, eq_code, coupling=False)
    instant = model_instants(characterisation, pi_code)["data"]
    return response.peak_time + (instant - response.peak_time + UI / 2) % UI - UI / 2


def model_prbs_eye(characterisation, which, eq_code, bits, window, delay):
    """The model's eye over exactly these bits and this window, AC coupling in."""
    response = pulse.pulse_response(characterisation, which, eq_code, coupling=True)
    return pda.prbs_eye(response, bits, window, delay)


def best_code_eye(eyes):
    """The equaliser code with the widest estimated 1e-12 eye, and that eye in mV."""
    if not eyes:
        raise MeasurementError("no equaliser code has an eye")
    best = max(sorted(eyes), key=lambda code: eyes[code].eye_1e12_mv)
    return best, float(eyes[best].eye_1e12_mv)


def trained_eye_ratio(trained_mv, best_mv):
    """The trained code's estimated 1e-12 eye over the best code's; a closed best eye has no ratio."""
    if not best_mv > 0:
        raise MeasurementError(f"the best code's estimated 1e-12 eye is {best_mv:.1f} mV, so no code opens the eye")
    return float(trained_mv) / float(best_mv)


def model_bench(folder, vdd):
    path, characterisation = characterised(folder, vdd, "model")
    codes = {}
    for which in CHANNELS:
        result = trained(path, folder, which)
        codes[which] = result
        eyes = {code: pda.characterised_eye(characterisation, which, code) for code in range(8)}
        eye = eyes[int(result["eq_code"])]
        show(f"pda_eye_{which}_mv", eye.height_mv)
        show(f"pda_eye_1e12_{which}_mv", eye.eye_1e12_mv)
        show(f"pda_width_{which}_ui", eye.width_ui)
        best, best_mv = best_code_eye(eyes)
        show(f"best_eq_code_{which}", best)
        show(f"best_eye_1e12_{which}_mv", best_mv)
        show(f"trained_eye_ratio_{which}", trained_eye_ratio(eye.eye_1e12_mv, best_mv))
        if result["locked"]:
            bits = prbs7(BIT_COUNT)
            delay = model_delay(characterisation, which, int(result["eq_code"]), int(result["pi_code"]))
            height = model_prbs_eye(characterisation, which, int(result["eq_code"]), bits,
                                    (MODEL_EYE_FIRST_BIT, BIT_COUNT), delay)
            show(f"prbs_eye_{which}_mv", height * 1e3)

    tolerance = cdr.jtol_hf_uipp(characterisation, "long", int(codes["long"]["eq_code"]))
    show("jtol_hf_uipp", tolerance.jtol_hf_uipp)
    show("jtol_noise_mv_rms", tolerance.noise_mv_rms)
    show("jtol_random_jitter_ps_rms", tolerance.random_jitter_ps_rms)
    show("jtol_static_error_ps", tolerance.static_error_ps)
    show("jtol_dead_zone_ps", tolerance.dead_zone_ps)
    show("jtol_dither_ps", tolerance.dither_ps)
    show("jtol_width_ui", tolerance.width_ui)


def lane_bench(folder, vdd, which):
    path, characterisation = characterised(folder, vdd, which)
    before = child_cpu_seconds()
    result, characterisation = trained_and_held(path, folder, which)
    show("train_and_hold_cpu_s", child_cpu_seconds() - before)
    show("held_phase_spacing_ps", float(characterisation["pi"]["phase_spacing_ps"]))
    codes = LaneCodes(int(result["eq_code"]), int(result["held_pi_code"]), result["trims"])

    channel_name = f"channel_{which}"
    channel_file = folder / f"{channel_name}.sp"
    channel.write_ladder(channel.channel(which), channel_file)
    bits = prbs7(BIT_COUNT)
    stop = lane_stop()
    text, probes = lane_deck(channel_file, channel_name, bits, codes, vdd, stop)
    before = child_cpu_seconds()
    run_ngspice(folder, "lane.sp", text)
    show("lane_cpu_s", child_cpu_seconds() - before)
    table = measure.read_table(folder / "lane.txt", probes)
    aperture = float(characterisation["sampler"]["aperture_ps"]) * 1e-12
    instants = model_instants(characterisation, codes.pi_code)
    figures = evaluate(table, bits, vdd, stop, aperture, model_data=instants["data"], model_edge=instants["edge"])
    for name, value in figures.items():
        show(name, value)

    window = (figures["eye_first_bit"], figures["eye_stop_bit"])
    model = model_prbs_eye(characterisation, which, codes.eq_code, bits, window,
                           figures["sampling_delay_ns"] * 1e-9) * 1e3
    show("model_eye_mv", model)
    if figures["eye_mv"] == 0:
        raise MeasurementError("the lane's eye height is exactly zero, so the model's error has no scale")
    show("eye_error_pct", abs(model - figures["eye_mv"]) / abs(figures["eye_mv"]) * 100)


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("model",) + CHANNELS:
        raise BenchError("usage: lane.py model|long|short")
    folder = Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    write_spiceinit(folder)
    if sys.argv[1] == "model":
        model_bench(folder, vdd)
    else:
        lane_bench(folder, vdd, sys.argv[1])


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, characterise.CharacterisationError, pulse.CharacterisationError,
            training.TrainingError, OSError, ValueError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
