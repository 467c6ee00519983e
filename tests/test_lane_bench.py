import importlib.util
from pathlib import Path
from types import SimpleNamespace

import pytest

from gustrel.measure import MeasurementError

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def eyes(values):
    return {code: SimpleNamespace(eye_1e12_mv=value) for code, value in enumerate(values)}


# Best code and the trained code's share of its eye

@pytest.mark.parametrize("values, best", [([3.0, 120.0, 340.0, 90.0], 2), ([340.0, 120.0, 3.0, 90.0], 0),
                                          ([-20.0, 15.0, -5.0], 1)])
def test_best_code_is_the_widest_eye(values, best):
    code, height = bench.best_code_eye(eyes(values))
    assert code == best
    assert height == values[best]


def test_equal_eyes_keep_the_lower_code():
    assert bench.best_code_eye({5: SimpleNamespace(eye_1e12_mv=80.0), 2: SimpleNamespace(eye_1e12_mv=80.0)})[0] == 2


def test_ratio_of_trained_to_best():
    assert bench.trained_eye_ratio(170.0, 340.0) == pytest.approx(0.5)
    assert bench.trained_eye_ratio(340.0, 340.0) == pytest.approx(1.0)
    assert bench.trained_eye_ratio(-30.0, 300.0) == pytest.approx(-0.1)


@pytest.mark.parametrize("best_mv", [0.0, -12.0, float("nan")])
def test_a_closed_best_eye_has_no_ratio(best_mv):
    with pytest.raises(MeasurementError):
        bench.trained_eye_ratio(10.0, best_mv)


def test_no_codes_has_no_best():
    with pytest.raises(MeasurementError):
        bench.best_code_eye({})
