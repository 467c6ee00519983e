"""Block characterisation for the model at one corner: the AFE, the sampler and the interpolator, each from
its own module, gathered into one JSON file that the model and the logic bench read."""

import json
import os
import sys
from pathlib import Path

import numpy as np

from gustrel import afe_char, pi_char, sampler_char
from gustrel.afe_char import CODES, gain_db
from gustrel.char_common import CharacterisationError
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
    coupling_tau, coupling = timed("afe_coupling", afe_char.coupling_sweep, folder, vdd)
    readings, settle_drift, (times, clock), latency = timed("pi", pi_char.pi_phases, folder, vdd, corner, common_mode)
    shape = sampler_char.clock_shape(times, clock, vdd)
    droop = float(np.mean(list(large["common_mode_droop_per_v"].values())))
    sampled = timed("sampler", sampler_char.sampler, folder, vdd, common_mode, shape, droop)

    return {
        "generator": "gustrel/characterise.py",
        "corner": corner,
        "vdd": vdd,
        "temp": float(os.environ.get("SIGNOFF_TEMP", "nan")),
        "frequency_hz": frequency.tolist(),
        "afe_transfer": {str(code): pairs(transfer[code]) for code in CODES},
        "afe_cal_transfer": pairs(transfer["cal"]),
        "afe_common_mode_v": common_mode,
        "afe_large_signal": large,
        "afe_coupling_tau_s": coupling_tau,
        "afe_coupling_sweep": coupling,
        "sampler": sampled,
        "pi": pi_char.pi_result(readings, settle_drift, corner, latency),
        "cpu_s": cpu,
    }


def pairs(transfer):
    return [[value.real, value.imag] for value in transfer]


def hold_trained_code(path, folder, code):
    """Add a settled hold of the interpolator at the trained code to a saved characterisation."""
    data = json.loads(Path(path).read_text())
    before = child_cpu_seconds()
    data["pi"] = pi_char.hold_code(folder, data["vdd"], data["corner"], data["afe_common_mode_v"], data["pi"], int(code))
    data["cpu_s"]["pi_trained_holds"] = data["cpu_s"].get("pi_trained_holds", 0.0) + child_cpu_seconds() - before
    save(data, path)
    return load(path)


def save(result, path):
    Path(path).write_text(json.dumps(result, indent=1) + "\n")


ARRAYS = ("frequency_hz",)


def load(path):
    """The characterisation as a dict, with the AFE responses as complex arrays and tables as numpy arrays."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise CharacterisationError(f"{path}: not a characterisation: {error}") from error
    for key in ("corner", "frequency_hz", "afe_transfer", "afe_cal_transfer", "afe_large_signal", "sampler", "pi"):
        if key not in data:
            raise CharacterisationError(f"{path}: no {key}")
    frequency = np.asarray(data["frequency_hz"], dtype=float)

    def response(values, what):
        try:
            values = np.asarray(values, dtype=float)
        except (TypeError, ValueError) as error:
            raise CharacterisationError(f"{path}: {what} is not numeric") from error
        if values.shape != (len(frequency), 2):
            raise CharacterisationError(f"{path}: {what} does not match the frequency grid")
        if not np.all(np.isfinite(values)):
            raise CharacterisationError(f"{path}: {what} holds a value that is not finite")
        return values[:, 0] + 1j * values[:, 1]

    data["afe_transfer"] = {code: response(data["afe_transfer"].get(code, []), f"AFE response of code {code}")
                            for code in map(str, CODES)}
    data["afe_cal_transfer"] = response(data["afe_cal_transfer"], "AFE response with cal asserted")
    data["frequency_hz"] = frequency
    data["sampler"]["trim_mv"] = np.asarray(data["sampler"]["trim_mv"], dtype=float)
    if data["sampler"]["trim_mv"].shape != (127,):
        raise CharacterisationError(f"{path}: the trim table does not hold 127 codes")
    for key in ("code", "phase_ps", "odd_phase_ps", "measured_code", "measured_phase_ps", "inl_ps",
                "odd_measured_code", "odd_measured_phase_ps", "odd_inl_ps"):
        if key not in data["pi"]:
            raise CharacterisationError(f"{path}: the interpolator entry has no {key}")
        data["pi"][key] = np.asarray(data["pi"][key], dtype=float)
    if not data["pi"]["code"].shape == data["pi"]["phase_ps"].shape == data["pi"]["odd_phase_ps"].shape:
        raise CharacterisationError(f"{path}: interpolator codes and phases differ in length")
    return data


def figures(result):
    frequency = np.asarray(result["frequency_hz"])
    transfer = {int(code): np.asarray(values)[:, 0] + 1j * np.asarray(values)[:, 1]
                for code, values in result["afe_transfer"].items()}
    cal = np.asarray(result["afe_cal_transfer"])
    cal = cal[:, 0] + 1j * cal[:, 1]
    lines = {
        "aperture_ps": result["sampler"]["aperture_ps"],
        "aperture_skew_ps": result["sampler"]["aperture_skew_ps"],
        "trim_step_mv": result["sampler"]["trim_step_mv"],
        "trim_63_mv": result["sampler"]["trim_mv"][-1],
        "offset_mv": result["sampler"]["offset_mv"],
        "clk_to_q_ps": result["sampler"]["clk_to_q_ps"],
        "noise_mv_rms": result["sampler"]["noise_mv_rms"],
        "pi_step_ps": float(np.mean(np.diff(np.unwrap(np.asarray(result["pi"]["measured_phase_ps"]) * 2 * np.pi / 1250)))
                            * 1250 / (2 * np.pi) / np.mean(np.diff(result["pi"]["measured_code"]))),
        "pi_inl_ps": float(np.max(np.abs(result["pi"]["inl_ps"]))),
        "pi_odd_inl_ps": float(np.max(np.abs(result["pi"]["odd_inl_ps"]))),
        "pi_phase_spacing_ps": result["pi"]["phase_spacing_ps"],
        "pi_odd_lead_error_ps": result["pi"]["odd_lead_error_ps"],
    }
    for code in (0, 7):
        low = gain_db(frequency, transfer[code], frequency[0] * 4)
        lines[f"afe_gain_code{code}_db"] = gain_db(frequency, transfer[code], 1.6e9)
        lines[f"afe_boost_code{code}_db"] = lines[f"afe_gain_code{code}_db"] - low
        lines[f"afe_delay_code{code}_ps"] = result["afe_large_signal"]["delay_ps"].get(str(code), float("nan"))
    lines["afe_cal_peak_db"] = float(20 * np.log10(np.max(np.abs(cal))))
    lines["afe_cal_gain_db"] = gain_db(frequency, cal, 1.6e9)
    lines["coupling_tau_ns"] = result["afe_coupling_tau_s"] * 1e9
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
