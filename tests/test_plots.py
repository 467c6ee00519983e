import importlib.util
import json
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gustrel import pda
from gustrel.pulse import UNIT_INTERVAL, PulseResponse

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SAMPLES = 128
STEP = UNIT_INTERVAL / SAMPLES

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def triangle(peak):
    """Peak at 1 UI, zero at 0 and 2 UI, so the height is 2 peak (1 - 2 |phase| / UI)."""
    time = np.arange(4 * SAMPLES) * STEP
    return PulseResponse(STEP, peak * np.clip(1 - np.abs(time / UNIT_INTERVAL - 1), 0, None), None, 0)


def run_folder(tmp_path, trace=None, **result):
    folder = tmp_path / "run"
    (folder / "training_long").mkdir(parents=True)
    shutil.copy(CASES / "characterisation_slow.json", folder / "characterisation.json")
    if trace is None:
        trace = {"time_us": [0.0, 0.01, 0.02], "eq_code": [0, 0, 5], "pi_code": [10, 11, 12],
                 "errors": [0, 0, 0], "state": [0, 2, 9]}
    content = {"locked": True, "train_us": 0.02, "eq_code": 5, "pi_code": 12, "trace": trace}
    content.update(result)
    (folder / "training_long" / "result.json").write_text(json.dumps(content))
    return folder


# Known answers

def test_margin_of_a_triangle():
    # 200 mV at the centre against the 65 mV budget: clear while |phase| <= 0.3375 UI
    scan = plots.margin_scan(triangle(0.1))
    assert scan.budget_mv == pytest.approx(65.0)
    assert scan.height_mv[np.argmin(np.abs(scan.phase_ui))] == pytest.approx(200.0, abs=0.1)
    assert scan.span_ui == pytest.approx(0.675, abs=0.005)
    assert scan.width_ui == pytest.approx(scan.span_ui - 14e-12 / UNIT_INTERVAL, abs=1e-9)


def test_closed_eye_has_no_width():
    scan = plots.margin_scan(triangle(0.03))
    assert scan.span_ui == 0.0
    assert scan.width_ui == 0.0


def test_budget_follows_the_noise():
    scan = plots.margin_scan(triangle(0.1), pda.VoltageBudget(noise_mv_rms=1.0))
    assert scan.budget_mv == pytest.approx(2 * 12 + 5 + 6 + 14 * 1.0)


def test_training_result_is_read(tmp_path):
    channel, result = plots.training_result(run_folder(tmp_path))
    assert channel == "long"
    assert result["eq_code"] == 5


# Bad inputs

def test_missing_characterisation_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "characterisation.json").unlink()
    command = [sys.executable, str(ROOT / "doc" / "plots.py"), "margin", str(folder), str(tmp_path / "m.png"), "t"]
    completed = subprocess.run(command, capture_output=True, text=True)
    assert completed.returncode != 0
    assert "characterisation.json" in completed.stderr
    assert not (tmp_path / "m.png").exists()


def test_trace_without_errors_fails(tmp_path):
    trace = {"time_us": [0.0], "eq_code": [0], "pi_code": [0], "state": [0]}
    with pytest.raises(plots.PlotError, match="trace"):
        plots.training_result(run_folder(tmp_path, trace=trace))


def test_trace_of_unequal_lists_fails(tmp_path):
    trace = {"time_us": [0.0, 0.01], "eq_code": [0], "pi_code": [0], "errors": [0], "state": [0]}
    with pytest.raises(plots.PlotError, match="differ"):
        plots.training_result(run_folder(tmp_path, trace=trace))


def test_result_without_codes_fails(tmp_path):
    folder = run_folder(tmp_path)
    path = folder / "training_long" / "result.json"
    content = json.loads(path.read_text())
    del content["pi_code"]
    path.write_text(json.dumps(content))
    with pytest.raises(plots.PlotError, match="pi_code"):
        plots.training_result(folder)


def test_two_training_folders_fail(tmp_path):
    folder = run_folder(tmp_path)
    shutil.copytree(folder / "training_long", folder / "training_short")
    with pytest.raises(plots.PlotError, match="found 2"):
        plots.training_result(folder)


def test_the_last_training_round_is_read(tmp_path):
    folder = run_folder(tmp_path)
    for round_index, code in ((0, 9), (2, 11), (1, 10)):
        path = folder / f"training_long_{round_index}" / "result.json"
        path.parent.mkdir()
        content = json.loads((folder / "training_long" / "result.json").read_text())
        content["pi_code"] = code
        path.write_text(json.dumps(content))
    shutil.rmtree(folder / "training_long")
    channel, result = plots.training_result(folder)
    assert channel == "long" and result["pi_code"] == 11


def test_a_garbled_training_folder_fails(tmp_path):
    folder = run_folder(tmp_path)
    shutil.copytree(folder / "training_long", folder / "training_long_x")
    with pytest.raises(plots.PlotError, match="not a training folder"):
        plots.training_result(folder)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(plots.measure.MeasurementError, match="lane.txt"):
        plots.eye(run_folder(tmp_path), tmp_path / "e.png", "t")


def test_unknown_plot_fails():
    with pytest.raises(plots.PlotError, match="usage"):
        plots.main(["bathtub", "run", "out.png", "title"])
