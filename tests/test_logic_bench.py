import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gustrel import training
from test_logic_training import plain
from test_model_pulse import synthetic_characterisation

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic.py"

spec = importlib.util.spec_from_file_location("logic_bench", BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

PROBE = training.STATE_NAMES.index("probe")
RELOCK = training.STATE_NAMES.index("relock")


@pytest.fixture(scope="module")
def characterisation():
    return json.loads(json.dumps(plain(synthetic_characterisation())))


def search_trace(codes):
    states = [RELOCK] * 3 + [PROBE] * len(codes) + [RELOCK] * 3
    return {"state": states, "pi_code": [0] * 3 + list(codes) + [0] * 3}


# Phase during the searches

def test_phase_deviation_of_a_ramp_with_a_bump():
    ramp = np.round(np.arange(200) * 0.05).astype(int) % 64
    bumped = ramp.copy()
    bumped[100:104] = (bumped[100:104] + 4) % 64
    assert bench.probe_phase_deviation(search_trace(ramp)) < 0.6
    assert bench.probe_phase_deviation(search_trace(bumped)) == pytest.approx(4.0, abs=0.6)


def test_phase_deviation_unwraps_the_code():
    codes = (60 + np.arange(40) // 4) % 64
    assert bench.probe_phase_deviation(search_trace(codes)) < 0.6


def test_phase_deviation_takes_the_worst_search():
    quiet, noisy = np.full(50, 10), np.array([10, 16] * 25)
    trace = search_trace(quiet)
    other = search_trace(noisy)
    both = {key: trace[key] + other[key] for key in trace}
    both_reversed = {key: other[key] + trace[key] for key in trace}
    assert bench.probe_phase_deviation(both) == pytest.approx(3.0, abs=0.25)
    assert bench.probe_phase_deviation(both_reversed) == pytest.approx(3.0, abs=0.25)


def test_trace_without_a_search_fails():
    with pytest.raises(RuntimeError):
        bench.probe_phase_deviation({"state": [RELOCK] * 10, "pi_code": [0] * 10})


# Reference eye

def test_eye_centre_follows_the_afe_offset(characterisation):
    plain_centres = bench.eye_centre_trims(characterisation, {"channel": "short"}, 7, 10)
    shifted = bench.eye_centre_trims(characterisation, {"channel": "short", "afe_offset_mv": 23.3}, 7, 10)
    assert np.allclose(np.subtract(shifted, plain_centres), 10.0, atol=0.05)


def test_eye_swing_scales_with_the_eye(characterisation):
    small = bench.eye_swing(characterisation, "long", 30.0)
    large = bench.eye_swing(characterisation, "long", 60.0)
    assert large == pytest.approx(2 * small, rel=1e-9)
    assert 0 < small < 1


# Pass rules

def result(**changes):
    base = {"locked": True, "train_us": 40.0, "errors": 0, "bits_after_lock": 9600, "cal_fail": 0,
            "align_fail": False, "inverted": False, "state": "locked", "simulated_us": 43.0,
            "trims": [0] * 8, "cal_trims": [0] * 8}
    base.update(changes)
    return base


def test_train_rule():
    assert bench.check_train(result(), {})
    assert not bench.check_train(result(train_us=100.5), {})
    assert not bench.check_train(result(errors=1), {})
    assert not bench.check_train(result(locked=False), {})


def test_cal_fail_rule_names_the_sampler():
    assert bench.check_cal_fail(result(locked=False, state="halt", cal_fail=0b100), {})
    assert not bench.check_cal_fail(result(locked=False, state="halt", cal_fail=0b010), {})
    assert not bench.check_cal_fail(result(cal_fail=0b100), {})


def test_afe_offset_rule_needs_the_edges_to_follow(characterisation):
    options = {"afe_offset_mv": 23.3}
    moved = result(trims=[10, 10, 11, 9, 10, 10, 10, 10])
    assert bench.check_afe_offset(moved, {}, characterisation, options)
    subtracted = result(trims=[10, 10, 11, 9, -10, -10, -10, -10])
    assert not bench.check_afe_offset(subtracted, {}, characterisation, options)


def test_no_lock_rules():
    silent = result(locked=False, train_us=None, simulated_us=101.0)
    assert bench.check_no_lock(silent, {}) and not bench.check_inverted(silent, {})
    inverted = dict(silent, inverted=True)
    assert bench.check_inverted(inverted, {}) and not bench.check_no_lock(inverted, {})
    assert not bench.check_no_lock(dict(silent, simulated_us=50.0), {})


def test_every_case_needs_the_equaliser_lines_on_their_code():
    assert bench.lines_follow_code(result(eq_mismatch_cycles=0))
    assert not bench.lines_follow_code(result(eq_mismatch_cycles=1))
    assert not bench.lines_follow_code(result())


def test_bench_fails_without_its_characterisation(tmp_path):
    run = subprocess.run([sys.executable, str(BENCH), "--characterisation", str(tmp_path / "absent.json"),
                          "--work", str(tmp_path)], capture_output=True, text=True)
    assert run.returncode != 0
    assert "failures" not in run.stdout


def tie_result(codes, windows, **changes):
    return result(**{"tie_ran": True, "tie_codes": list(codes), "tie_windows": list(windows), "open_sides": 48,
                     **changes})


def test_tie_ppm_rule_bounds_each_window():
    reference = {bench.TIE_REFERENCE: tie_result((0, 1), (15, 14))}
    assert bench.check_tie_ppm(tie_result((0, 1), (14, 15)), {}, results=reference)
    assert bench.check_tie_ppm(tie_result((0, 1), (16, 13)), {}, results=reference)
    figures = {}
    assert not bench.check_tie_ppm(tie_result((0, 1), (13, 14)), figures, results=reference)
    assert figures["window_change_steps"] == 2
    assert not bench.check_tie_ppm(tie_result((0, 1), (15, 16)), {}, results=reference)
    # The same windows on other codes are no match, and lock is still needed
    assert not bench.check_tie_ppm(tie_result((1, 0), (14, 15)), {}, results=reference)
    assert not bench.check_tie_ppm(tie_result((0, 1), (15, 14), errors=1), {}, results=reference)


def test_tie_ppm_rule_needs_its_reference():
    case = tie_result((0, 1), (15, 14))
    assert not bench.check_tie_ppm(case, {}, results={})
    untied = {bench.TIE_REFERENCE: result(tie_ran=False, tie_codes=[0, 0], tie_windows=[0, 0])}
    assert not bench.check_tie_ppm(case, {}, results=untied)
    assert not bench.check_tie_ppm(dict(case, tie_ran=False), {},
                                   results={bench.TIE_REFERENCE: tie_result((0, 1), (15, 14))})


def test_all_codes_rule_needs_every_side_open():
    assert bench.check_all_codes_tie(tie_result((0, 1), (15, 15), open_sides=64), {})
    assert not bench.check_all_codes_tie(tie_result((0, 1), (15, 15)), {})
    assert not bench.check_all_codes_tie(tie_result((1, 2), (15, 15), open_sides=64), {})
    assert not bench.check_all_codes_tie(tie_result((0, 1), (15, 15), open_sides=64, train_us=101.0), {})


def test_tie_swing_grows_with_the_margin(characterisation):
    small = bench.tie_swing(characterisation, "long", margin=1.0)
    large = bench.tie_swing(characterisation, "long", margin=2.0)
    # The long channel is linear, so twice the eye takes twice the swing
    assert large == pytest.approx(2 * small, rel=1e-3)
    assert small > 0


def test_tie_swing_fails_where_no_swing_opens_every_code(characterisation):
    # The short channel's large-signal limit caps its eyes well below 100 times the DAC's reach
    with pytest.raises(RuntimeError):
        bench.tie_swing(characterisation, "short", margin=100.0)


def test_a_flat_equaliser_ties_at_code_zeros_swing(characterisation):
    flat = bench.tie_swing(characterisation, "long", flat_equaliser=True, margin=1.0)
    # Every code is code 0, which needs more swing than the best-boosted codes
    assert flat >= bench.tie_swing(characterisation, "long", margin=1.0)
