import numpy as np
import pytest

from gustrel import calmute
from gustrel.char_common import CharacterisationError
from gustrel.frontend import ThresholdTable
from gustrel.lanedeck import SAMPLERS
from gustrel.measure import MeasurementError
from gustrel.timebase import CLOCK_PERIOD, UI

STEP_MV = 5.0
VDD = 1.2


def constant(level_mv, step_mv=STEP_MV):
    threshold = ThresholdTable({"trim_step_mv": step_mv})
    return lambda trim, probe: 64 if level_mv > threshold(np.array([trim]))[0] else 0


@pytest.mark.parametrize("level_mv, step_mv, expected", [
    (12.0, 5.0, 2), (-12.0, 5.0, -3), (12.0, 2.5, 4), (0.0, 5.0, -1), (63.0, 1.0, 62),
])
def test_search_ends_below_the_input(level_mv, step_mv, expected):
    assert calmute.sequencer_trim(constant(level_mv, step_mv)) == (expected, False)


@pytest.mark.parametrize("level_mv, trim", [(400.0, 63), (-400.0, -63)])
def test_search_at_a_dac_end_fails(level_mv, trim):
    assert calmute.sequencer_trim(constant(level_mv)) == (trim, True)


def test_search_starts_at_zero_and_halves():
    asked = []

    def ones(trim, probe):
        asked.append(trim)
        return 64
    calmute.sequencer_trim(ones)
    assert asked == [0, 32, 48, 56, 60, 62, 63]


@pytest.mark.parametrize("count", [-1, 65])
def test_impossible_count_fails(count):
    with pytest.raises(MeasurementError):
        calmute.sequencer_trim(lambda trim, probe: count)


def test_probe_reads_its_counted_words():
    times = calmute.probe_times(0.0, 1)
    assert times.size == 64
    assert times[0] == pytest.approx(14 * 10e-9 + 6 * 10e-9)
    assert np.diff(times) == pytest.approx(np.full(63, CLOCK_PERIOD))


def test_periodic_wave_folds_into_its_span():
    time = np.arange(0, 20e-9, 1e-12)
    wave = np.sin(2 * np.pi * time / 4e-9)
    read = calmute.periodic_wave(time, wave, 3e-9, 4e-9)
    assert read(np.array([3e-9 + 13 * 4e-9 + 1e-9])) == pytest.approx(np.sin(2 * np.pi * 4e-9 / 4e-9), abs=1e-6)
    with pytest.raises(MeasurementError):
        calmute.periodic_wave(time, wave, 18e-9, 4e-9)


def test_shift_is_sending_less_quiet():
    threshold = ThresholdTable({"trim_step_mv": STEP_MV})
    quiet = lambda t: np.zeros_like(t)              # noqa: E731
    sending = lambda t: np.full_like(t, 7.0)        # noqa: E731
    shifts, sent, still = calmute.calibration_shift(sending, quiet, threshold, 0.0, [0.0])
    assert (sent[0], still[0]) == (1, -1)
    assert shifts[0] == pytest.approx(10.0)
    shifts, _, _ = calmute.calibration_shift(quiet, sending, threshold, 0.0, [0.0])
    assert shifts[0] == pytest.approx(-10.0)


# the whole evaluation on a synthetic deck output

def synthetic_table(sending_mv, quiet_mv=lambda t: np.zeros_like(t), delay=1e-9):
    times = calmute.timeline(delay)
    time = np.arange(0.0, times["stop"] + 1e-12, 1e-12)
    table = {"time": time}
    for phase in range(8):
        start = calmute.CLOCK_START + phase * CLOCK_PERIOD / 8
        position = np.mod(time - start, CLOCK_PERIOD)
        table[f"v(ph{phase})"] = np.where((time >= start) & (position < CLOCK_PERIOD / 2), VDD, 0.0)
    differential = np.where(time < times["tx_start"] + delay, quiet_mv(time), sending_mv(time)) * 1e-3
    table["v(smp_p)"] = 0.6 + differential / 2
    table["v(smp_n)"] = 0.6 - differential / 2
    for index, name in enumerate(SAMPLERS):
        table[f"v(q{name})"] = np.where(np.mod(time, 2 * CLOCK_PERIOD) < CLOCK_PERIOD, VDD, 0.0) * (index % 2)
    return table, times


CHARACTERISATION = {"sampler": {"trim_step_mv": STEP_MV, "aperture_ps": 0.0, "offset_mv": 0.0}}


def halves(first_mv, second_mv):
    # flat tops in each half of 0.5 UI, so the wave repeats in a pattern period
    middle, swing = (first_mv + second_mv) / 2, (first_mv - second_mv) / 2
    return lambda t: middle + swing * np.tanh(8 * np.sin(2 * np.pi * t / (UI / 2)))


# The quiet line calibrates to trim -1 (-5 mV), a flat top at +22 mV to trim 4 and one at
# -22 mV to trim -5.
@pytest.mark.parametrize("first, second, worst, codes", [(7.0, -22.0, -20.0, 4), (22.0, -7.0, 25.0, 5)])
def test_evaluation_takes_the_worst_phase_either_way(first, second, worst, codes):
    table, times = synthetic_table(halves(first, second))
    figures = calmute.evaluate(table, VDD, times, CHARACTERISATION)
    assert figures["cal_shift_signed_mv"] == pytest.approx(worst)
    assert figures["cal_shift_mv"] == pytest.approx(abs(worst))
    assert figures["cal_shift_codes"] == codes
    assert figures["leak_mvpp"] == pytest.approx(29.0, abs=0.1)
    assert figures["ones_pct_min"] == 0.0
    assert figures["ones_pct_max"] == pytest.approx(100.0 * 16 / 32, abs=4)


def test_quiet_sending_line_has_no_shift():
    table, times = synthetic_table(lambda t: np.full_like(t, 1.0), lambda t: np.full_like(t, 1.0))
    figures = calmute.evaluate(table, VDD, times, CHARACTERISATION)
    assert figures["cal_shift_mv"] == 0.0
    assert figures["quiet_trim_min"] == figures["quiet_trim_max"] == 0


def test_unsettled_sending_line_fails():
    table, times = synthetic_table(lambda t: t * 1e11)       # a ramp of 0.1 V a ns never repeats
    with pytest.raises(MeasurementError, match="not settled"):
        calmute.evaluate(table, VDD, times, CHARACTERISATION)


def test_large_swing_settles_within_its_share():
    # 4 mV off one period later on a swing of 600 mV passes, as it would not on 100 mV
    table, times = synthetic_table(lambda t: 300 * np.sin(2 * np.pi * t / (UI / 2)) + 4 * (t > 55e-9))
    assert calmute.evaluate(table, VDD, times, CHARACTERISATION)["period_error_mv"] == pytest.approx(4.0, abs=0.1)
    table, times = synthetic_table(lambda t: 50 * np.sin(2 * np.pi * t / (UI / 2)) + 4 * (t > 55e-9))
    with pytest.raises(MeasurementError, match="not settled"):
        calmute.evaluate(table, VDD, times, CHARACTERISATION)


def test_moving_quiet_line_fails():
    table, times = synthetic_table(lambda t: np.zeros_like(t), quiet_mv=lambda t: t * 1e9)
    with pytest.raises(MeasurementError, match="quiet line"):
        calmute.evaluate(table, VDD, times, CHARACTERISATION)


def test_run_cut_short_fails():
    table, times = synthetic_table(lambda t: np.zeros_like(t))
    cut = table["time"] < times["stop"] - 10e-9
    with pytest.raises(MeasurementError):
        calmute.evaluate({name: wave[cut] for name, wave in table.items()}, VDD, times, CHARACTERISATION)


def test_recorded_characterisation_of_an_unrecorded_corner_fails(tmp_path):
    assert calmute.recorded_characterisation("tt")["sampler"]["trim_mv"].shape == (127,)
    with pytest.raises(MeasurementError, match="slow_cold"):
        calmute.recorded_characterisation("slow_cold")
    (tmp_path / "tests" / "cases").mkdir(parents=True)
    (tmp_path / "tests" / "cases" / "characterisation_tt.json").write_text("{")
    with pytest.raises(CharacterisationError, match="not a characterisation"):
        calmute.recorded_characterisation("tt", root=tmp_path)
