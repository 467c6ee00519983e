#!/usr/bin/env python3
"""Datasheet plots from a lane run's folder: python3 doc/plots.py eye|margin|training RUN_FOLDER OUT.png TITLE"""

import json
import sys
from dataclasses import dataclass
from pathlib import Path

import matplotlib
import matplotlib.ticker
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.lane import model_delay  # noqa: E402
from gustrel import characterise, measure, pda, pulse  # noqa: E402
from gustrel.training import TrainingError, held_code  # noqa: E402
from gustrel.pulse import UNIT_INTERVAL  # noqa: E402

SETTLE = 20e-9
SIZE = (5, 3.2)
DPI = 72
PI_STEPS = 64
TRACE_KEYS = ("time_us", "eq_code", "pi_code", "errors", "state")


class PlotError(RuntimeError):
    pass


# Inputs from the run folder

def characterisation(folder):
    try:
        return characterise.load(folder / "characterisation.json")
    except KeyError as error:
        raise PlotError(f"{folder / 'characterisation.json'}: no {error}") from error


def training_result(folder):
    """The channel and the result that train() wrote into the lane run."""
    found = sorted(folder.glob("training_*/result.json"), key=lambda path: training_round(path.parent.name))
    channels = {training_round(path.parent.name)[0] for path in found}
    if not found or len(channels) != 1:
        raise PlotError(f"{folder}: expected the training rounds of one channel, found {len(found)} results "
                        f"for {sorted(channels)}")
    # the lane benches train again after each interpolator hold, and the last round gave the lane its codes
    path = found[-1]
    try:
        result = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise PlotError(f"{path}: unreadable: {error}") from error
    for key in ("locked", "train_us", "eq_code", "pi_code", "trace"):
        if key not in result:
            raise PlotError(f"{path}: no {key}")
    trace = result["trace"]
    if not isinstance(trace, dict) or any(key not in trace for key in TRACE_KEYS):
        raise PlotError(f"{path}: the trace needs {', '.join(TRACE_KEYS)}")
    lengths = {len(trace[key]) for key in TRACE_KEYS}
    if len(lengths) != 1 or lengths == {0}:
        raise PlotError(f"{path}: the trace is empty or its lists differ in length")
    return training_round(path.parent.name)[0], result


def training_round(name):
    """Channel and round of a training folder: training_long (the model bench) or training_long_2."""
    words = name.removeprefix("training_").split("_")
    if len(words) > 2 or (len(words) == 2 and not words[1].isdigit()):
        raise PlotError(f"{name}: not a training folder")
    return words[0], int(words[1]) if len(words) == 2 else 0


# Margin against sampling phase

@dataclass(frozen=True)
class MarginScan:
    phase_ui: np.ndarray
    height_mv: np.ndarray
    budget_mv: float
    span_ui: float
    width_ui: float
    centre_time: float


def margin_scan(response, voltage=pda.VoltageBudget(), timing=pda.TimingBudget()):
    """Peak-distortion height against the phase from the eye's centre.

    span_ui is where the height clears the voltage budget, and width_ui is that less
    14 sigma of random jitter (the model's own eye width).
    """
    eye = pda.eye(response, voltage, timing)
    jitter_ui = 2 * pda.SIGMA_1E12 * timing.random_jitter_ps_rms * 1e-12 / UNIT_INTERVAL
    span = eye.width_ui + jitter_ui if eye.width_ui > 0 else 0.0
    return MarginScan((eye.scan_time - eye.centre_time) / UNIT_INTERVAL, eye.scan_height_mv,
                      voltage.total_mv, span, eye.width_ui, eye.centre_time)


# Plots

def axes_for(title, rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False)
    axes[0, 0].set_title(title, fontsize=9)
    return figure, axes[:, 0]


def save(figure, output):
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def eye(folder, output, title):
    phases = [f"v(xlane.ph{2 * k})" for k in range(4)]
    table = measure.read_table(folder / "lane.txt", ["v(xlane.smp_p)", "v(xlane.smp_n)"] + phases)
    time = table["time"]
    differential = (table["v(xlane.smp_p)"] - table["v(xlane.smp_n)"]) * 1e3
    threshold = 0.5 * np.max(table[phases[0]])
    instants = np.sort(np.concatenate([measure.crossings(time, table[name], threshold) for name in phases]))
    instants = instants[(instants > SETTLE) & (instants < time[-1] - 2 * UNIT_INTERVAL)]
    if instants.size == 0:
        raise PlotError(f"{folder / 'lane.txt'}: no data clock edge after {SETTLE * 1e9:.0f} ns")
    aperture_ps = float(characterisation(folder)["sampler"]["aperture_ps"])

    figure, (axes,) = axes_for(title)
    window = np.linspace(-UNIT_INTERVAL, UNIT_INTERVAL, 201)
    for instant in instants:
        axes.plot(window * 1e12, np.interp(instant + window, time, differential), color="tab:blue", lw=0.5, alpha=0.3)
    axes.axvline(0, color="tab:gray", lw=0.8, ls=":")
    axes.axvline(aperture_ps, color="tab:red", lw=0.8, ls="--", label=f"sampling instant, {aperture_ps:.0f} ps")
    axes.legend(loc="lower right", fontsize=7)
    axes.set_xlabel("time from the data sampler's clock edge (ps)")
    axes.set_ylabel("sampler input (mV, differential)")
    axes.grid(alpha=0.3)
    save(figure, output)


def margin(folder, output, title):
    blocks = characterisation(folder)
    channel, result = training_result(folder)
    eq_code = int(result["eq_code"])
    pi_code, _, _ = held_code(result["trace"]["pi_code"])
    response = pulse.pulse_response(blocks, channel, eq_code, coupling=False)
    voltage, timing = pda.budgets(blocks, response)
    scan = margin_scan(response, voltage, timing)
    lane_phase = (model_delay(blocks, channel, eq_code, pi_code) - scan.centre_time) / UNIT_INTERVAL

    figure, (axes,) = axes_for(f"{title}, equaliser code {eq_code}")
    shown = np.abs(scan.phase_ui) <= 0.5
    axes.plot(scan.phase_ui[shown], scan.height_mv[shown], color="tab:blue", label="peak-distortion height")
    axes.axhline(scan.budget_mv, color="tab:red", lw=0.8, ls="--",
                 label=f"budget at est. 1e-12, {scan.budget_mv:.0f} mV")
    axes.axvline(lane_phase, color="tab:green", lw=0.8, ls=":", label=f"logic's phase, code {pi_code}")
    axes.axhline(0, color="black", lw=0.5)
    axes.legend(loc="lower center", fontsize=7)
    axes.set_xlim(-0.5, 0.5)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("sampling phase from the eye's centre (UI)")
    axes.set_ylabel("eye height (mV)")
    axes.grid(alpha=0.3)
    axes.text(0.01, 0.98, f"clears the budget over {scan.span_ui:.2f} UI, {scan.width_ui:.2f} UI after "
              f"14 sigma of jitter\nnoise {voltage.noise_mv_rms:.2f} mV rms, random jitter "
              f"{timing.random_jitter_ps_rms:.0f} ps rms", transform=axes.transAxes, va="top", fontsize=7)
    save(figure, output)


def training(folder, output, title):
    _, result = training_result(folder)
    trace = result["trace"]
    time = np.asarray(trace["time_us"], dtype=float)

    # Count the interpolator code on past 63 so that a wrap is drawn as the one step it is
    code = np.unwrap(np.asarray(trace["pi_code"], dtype=float), period=PI_STEPS)
    code += PI_STEPS * np.round((result["pi_code"] - code[-1]) / PI_STEPS)
    series = {"eq_code": np.asarray(trace["eq_code"], dtype=float), "pi_code": code,
              "errors": np.asarray(trace["errors"], dtype=float)}

    figure, axes = axes_for(title, rows=3)
    for row, (key, label) in enumerate([("eq_code", "equaliser\ncode"), ("pi_code", "interpolator\ncode"),
                                        ("errors", "errors\nafter lock")]):
        axes[row].step(time, series[key], where="post", lw=0.8)
        axes[row].set_ylabel(label, fontsize=7)
        axes[row].tick_params(labelsize=7)
        axes[row].grid(alpha=0.3)
        if result["locked"]:
            axes[row].axvline(float(result["train_us"]), color="tab:red", lw=0.8, ls="--")
    axes[0].set_ylim(-0.5, 7.5)
    axes[1].yaxis.set_major_locator(matplotlib.ticker.MultipleLocator(4))
    axes[1].yaxis.set_major_formatter(lambda value, _: f"{round(value) % PI_STEPS}")
    axes[2].set_ylim(bottom=-0.5, top=max(1.5, series["errors"].max() * 1.1))
    axes[2].set_xlabel("time from reset release (us)", fontsize=7)
    lock = f"lock at {result['train_us']:.1f} us" if result["locked"] else "no lock"
    axes[2].text(0.01, 0.9, f"{lock}, equaliser code {result['eq_code']}, interpolator code {result['pi_code']}",
                 transform=axes[2].transAxes, va="top", fontsize=7)
    save(figure, output)


PLOTS = {"eye": eye, "margin": margin, "training": training}


def main(argv):
    if len(argv) != 4 or argv[0] not in PLOTS:
        raise PlotError(f"usage: {__doc__.split(': ', 1)[1]}")
    kind, folder, output, title = argv
    PLOTS[kind](Path(folder), Path(output), title)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (PlotError, measure.MeasurementError, characterise.CharacterisationError, pulse.CharacterisationError,
            TrainingError, ValueError, OSError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        sys.exit(1)
