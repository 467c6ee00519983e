"""Block characterisation for the model at one corner: the AFE, the sampler and the interpolator, each from
its own module, gathered into one JSON file that the model and the logic bench read."""

import json
import os
import sys
from pathlib import Path

import numpy as np

from gustrel import afe_char, pi_char, sampler_char
from gustrel.afe_char import CODES, gain_db
from gustrel.char_common import CLOCK_PERIOD, PI_STEPS, CharacterisationError
from gustrel.measure import MeasurementError
from gustrel.spice import BenchError, child_cpu_seconds, netlist_source, setting, write_spiceinit

def characterise(folder, vdd, corner):
    folder = Path(folder)
    write_spiceinit(folder)
    cpu = {}

    def timed(name, function, *args):
        before = child_cpu_seconds()
        value = function(*args)
        cpu[name] = child_cpu_seconds() - before
        return value

    frequency, transfer, common_mode = timed("afe_ac", afe_char.afe_transfer, folder, vdd)
    large = timed("afe_swing", afe_char.afe_large_signal, folder, vdd, frequency, transfer)
    sampled = timed("sampler", sampler_char.sampler, folder, vdd, common_mode)
    (phases, sources), settle_drift = timed("pi", pi_char.pi_phases, folder, vdd, corner)
    every, table, measured, inl = pi_char.pi_table(phases)

    return {
        "generator": "gustrel/characterise.py",
        "corner": corner,
        "vdd": vdd,
        "temp": float(os.environ.get("SIGNOFF_TEMP", "nan")),
        "frequency_hz": frequency.tolist(),
        "afe_transfer": {str(code): [[value.real, value.imag] for value in transfer[code]] for code in CODES},
        "afe_common_mode_v": common_mode,
        "afe_large_signal": large,
        "sampler": sampled,
        "pi": {
            "code": every.tolist(),
            "phase_ps": (table * 1e12).tolist(),
            "measured_code": measured.tolist(),
            "measured_phase_ps": [phases[code] * 1e12 for code in measured],
            "measured_output": [sources[code] for code in measured],
            "inl_ps": (inl * 1e12).tolist(),
            "step_ps": float((CLOCK_PERIOD / PI_STEPS) * 1e12),
            "max_step_ps": pi_char.PI_MAX_STEP * 1e12,
            "settle_periods": pi_char.pi_counts(corner)[0],
            "hold_periods": pi_char.pi_counts(corner)[1],
            "settle_drift_ps": {name: value * 1e12 for name, value in settle_drift.items()},
        },
        "cpu_s": cpu,
    }


def save(result, path):
    Path(path).write_text(json.dumps(result, indent=1) + "\n")


ARRAYS = ("frequency_hz",)


def load(path):
    """The characterisation as a dict, with the AFE responses as complex arrays and tables as numpy arrays."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise CharacterisationError(f"{path}: not a characterisation: {error}") from error
    for key in ("corner", "frequency_hz", "afe_transfer", "afe_large_signal", "sampler", "pi"):
        if key not in data:
            raise CharacterisationError(f"{path}: no {key}")
    frequency = np.asarray(data["frequency_hz"], dtype=float)
    transfer = {}
    for code in map(str, CODES):
        values = np.asarray(data["afe_transfer"].get(code, []), dtype=float)
        if values.shape != (len(frequency), 2):
            raise CharacterisationError(f"{path}: AFE response of code {code} does not match the frequency grid")
        transfer[code] = values[:, 0] + 1j * values[:, 1]
    data["frequency_hz"] = frequency
    data["afe_transfer"] = transfer
    data["sampler"]["trim_mv"] = np.asarray(data["sampler"]["trim_mv"], dtype=float)
    if data["sampler"]["trim_mv"].shape != (127,):
        raise CharacterisationError(f"{path}: the trim table does not hold 127 codes")
    for key in ("code", "phase_ps", "measured_code", "measured_phase_ps", "inl_ps"):
        data["pi"][key] = np.asarray(data["pi"][key], dtype=float)
    if data["pi"]["code"].shape != data["pi"]["phase_ps"].shape:
        raise CharacterisationError(f"{path}: interpolator codes and phases differ in length")
    return data


def figures(result):
    frequency = np.asarray(result["frequency_hz"])
    transfer = {int(code): np.asarray(values)[:, 0] + 1j * np.asarray(values)[:, 1]
                for code, values in result["afe_transfer"].items()}
    lines = {
        "aperture_ps": result["sampler"]["aperture_ps"],
        "aperture_width_ps": result["sampler"]["aperture_width_ps"],
        "trim_step_mv": result["sampler"]["trim_step_mv"],
        "trim_63_mv": result["sampler"]["trim_mv"][-1],
        "offset_mv": result["sampler"]["offset_mv"],
        "clk_to_q_ps": result["sampler"]["clk_to_q_ps"],
        "pi_step_ps": float(np.mean(np.diff(np.unwrap(np.asarray(result["pi"]["measured_phase_ps"]) * 2 * np.pi / 1250)))
                            * 1250 / (2 * np.pi) / np.mean(np.diff(result["pi"]["measured_code"]))),
        "pi_inl_ps": float(np.max(np.abs(result["pi"]["inl_ps"]))),
    }
    for code in (0, 7):
        low = gain_db(frequency, transfer[code], frequency[0] * 4)
        lines[f"afe_gain_code{code}_db"] = gain_db(frequency, transfer[code], 1.6e9)
        lines[f"afe_boost_code{code}_db"] = lines[f"afe_gain_code{code}_db"] - low
        lines[f"afe_delay_code{code}_ps"] = result["afe_large_signal"]["delay_ps"].get(str(code), float("nan"))
    lines["char_cpu_s"] = sum(result["cpu_s"].values())
    return lines


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    corner = setting("SIGNOFF_CORNER")
    result = characterise(folder, vdd, corner)
    result["run"] = f"signoff sim signoff/lane.toml characterise --corner {corner}, {netlist_source()}"
    save(result, folder / "characterisation.json")
    for name, value in figures(result).items():
        print(f"{name} = {value:.6g}")
    for name, value in result["cpu_s"].items():
        print(f"cpu_{name}_s = {value:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, CharacterisationError, OSError) as error:
        print(f"characterisation failed: {error}", file=sys.stderr)
        sys.exit(1)
