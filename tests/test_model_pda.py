import numpy as np
import pytest

from gustrel import pda, prbs, pulse
from gustrel.pulse import UNIT_INTERVAL, PulseResponse
from test_model_pulse import synthetic_characterisation

SAMPLES = 128
STEP = UNIT_INTERVAL / SAMPLES


def cursor_pulse(cursors, main_index, coupling_tau=None):
    """Straight lines between cursor values at 1 UI spacing, main cursor at main_index UI."""
    points = np.arange(len(cursors)) * UNIT_INTERVAL
    time = np.arange((len(cursors) + 1) * SAMPLES) * STEP
    return PulseResponse(STEP, np.interp(time, points, cursors, right=0.0), coupling_tau, 0)


def box_pulse(height, post=0.0):
    voltage = np.concatenate([np.full(SAMPLES, height), np.full(SAMPLES, post)])
    return PulseResponse(STEP, voltage, None, 0)


# Known answers

@pytest.mark.parametrize("post", [0.3, -0.3])
def test_height_is_main_less_the_sum_of_isi(post):
    response = cursor_pulse([0.0, 0.1, 1.0, post, -0.2, 0.0], 2)
    height = pda.peak_distortion_height(response, 2 * UNIT_INTERVAL)
    assert height[0] == pytest.approx(2 * (1.0 - 0.1 - 0.3 - 0.2), abs=1e-9)


@pytest.mark.parametrize("cursors, best", [([0.0, 0.4, 1.0, 0.1, 0.0], 2), ([0.0, 0.1, 1.0, 0.4, 0.0], 2),
                                           ([0.0, 1.0, 0.2, 0.0], 1)])
def test_eye_takes_the_best_time(cursors, best):
    result = pda.eye(cursor_pulse(cursors, best))
    assert result.sampling_time == pytest.approx(best * UNIT_INTERVAL, abs=1.5e-12)


def test_voltage_budget_of_the_plan():
    assert pda.VoltageBudget().total_mv == pytest.approx(2 * 12 + 5 + 6 + 30)


def test_width_and_jitter_tolerance_of_a_triangle():
    response = cursor_pulse([0.0, 1.0, 0.0, 0.0], 1)
    voltage, timing = pda.VoltageBudget(), pda.TimingBudget()
    result = pda.eye(response, voltage, timing)
    budget = voltage.total_mv / 1e3
    # 2 (1 - 2 |t| / UI) clears the budget while |t| < UI (1 - budget / 2) / 2
    expected = (1 - budget / 2) - 14e-12 / UNIT_INTERVAL
    assert result.height_mv == pytest.approx(2000, abs=1e-6)
    assert result.width_ui == pytest.approx(expected, abs=2 * STEP / UNIT_INTERVAL)
    assert timing.static_error_ps == pytest.approx(15.0)
    assert result.jtol_hf_uipp == pytest.approx(expected - (30e-12 + 1250e-12 / 64) / UNIT_INTERVAL, abs=0.01)


def test_closed_eye_has_no_width():
    result = pda.eye(cursor_pulse([0.0, 0.6, 1.0, 0.6, 0.0], 2))
    assert result.height_mv < 0 and result.width_ui == 0


def test_coupled_response_is_refused():
    with pytest.raises(ValueError):
        pda.peak_distortion_height(cursor_pulse([0.0, 1.0, 0.0], 1, coupling_tau=150e-9), UNIT_INTERVAL)


def test_inl_not_common_is_half_the_quarter_turn_difference():
    codes = np.arange(64)
    phases = 100.0 + 1250.0 / 64 * codes
    phases[16] += 8.0
    characterisation = {"pi": {"code": codes, "phase_ps": phases % 1250}}
    assert pda.interpolator_inl_not_common_ps(characterisation) == pytest.approx(4.0, abs=0.3)


def test_wander_grows_with_shorter_tau():
    response = box_pulse(0.3)
    assert pda.prbs_wander_mv(response, 50e-9) > 2 * pda.prbs_wander_mv(response, 150e-9) > 0


# Span and tail

def cursor_at(offset, value, main=1.0, main_index=2):
    cursors = np.zeros(main_index + offset + 2)
    cursors[main_index] = main
    cursors[main_index + offset] = value
    return cursor_pulse(cursors, main_index)


def test_span_is_one_prbs7_period():
    assert pda.SPAN_UI == prbs.PERIOD == 127
    inside = cursor_at(pda.SPAN_UI, 0.1)
    outside = cursor_at(pda.SPAN_UI + 1, 0.1)
    main_time = 2 * UNIT_INTERVAL
    assert pda.peak_distortion_height(inside, main_time)[0] == pytest.approx(2 * (1.0 - 0.1))
    assert pda.peak_distortion_height(outside, main_time)[0] == pytest.approx(2.0)


def test_tail_beyond_the_span_goes_through_the_pattern():
    """A lone cursor x at k > span adds x a(n - k) to bit n's sample: peak to peak 2x."""
    offset, value = 200, 0.01
    response = cursor_at(offset, value)
    tail = pda.tail_levels(response)
    symbols = pulse.symbols(prbs.prbs7(prbs.PERIOD))
    assert np.allclose(tail, value * symbols[(np.arange(prbs.PERIOD) - offset) % prbs.PERIOD])
    assert pda.tail_levels(cursor_at(pda.SPAN_UI, value)) == pytest.approx(np.zeros(prbs.PERIOD))


def test_wander_term_adds_tail_and_coupling_bit_by_bit():
    response = cursor_at(200, 0.01, main=0.3)
    tau = 100e-9
    total = pda.prbs_wander(response, tau)
    assert np.allclose(total, pda.tail_levels(response) - pda.coupling_shift(response, tau))
    assert pda.prbs_wander_mv(response, tau) == pytest.approx(np.ptp(total) * 1e3)
    # bit by bit, not the two peak-to-peak figures added
    assert pda.prbs_wander_mv(response, tau) < (np.ptp(pda.tail_levels(response))
                                                + np.ptp(pda.coupling_shift(response, tau))) * 1e3


def test_coupling_shift_is_aligned_by_the_peak_lag():
    """The sample of bit n sees the shift after the latest bit started less the peak's lag."""
    late = cursor_pulse([0.0, 0.0, 0.0, 0.3, 0.0], 3)   # peak at 3 UI: floor and round agree
    shift = pda.coupling_shift(late, 100e-9)
    levels = np.tile(pulse.symbols(prbs.prbs7(prbs.PERIOD)), 200)
    plain = pulse.wander(levels, 100e-9, late.dc_level)[-prbs.PERIOD:]
    assert np.allclose(shift, plain, atol=1e-6)
    early = PulseResponse(late.time_step, np.roll(late.voltage, -20), None, 0)  # peak just before 3 UI
    assert int(round(early.peak_time / UNIT_INTERVAL)) == 3 and early.peak_time < 3 * UNIT_INTERVAL
    plain = pulse.wander(levels, 100e-9, early.dc_level)[-prbs.PERIOD:]
    assert np.allclose(pda.coupling_shift(early, 100e-9), np.roll(plain, 1), atol=1e-6)


@pytest.mark.parametrize("eq_code", [2, 5])
def test_eye_does_not_move_with_the_window(eq_code):
    """The eye of a response cut at 256 UI and of the whole 4096 UI differ by less than 2 mV.

    Both come from the 4096-UI grid: a 256-UI grid wraps the long channel's tail round
    into the span (about 26 mV of eye at code 2), which is the grid's error, not the
    span's. The old sum over the whole window moves by tens of mV between the two.
    """
    characterisation = synthetic_characterisation()
    eyes, whole = [], []
    for window in (256, pda.GRID_UI):
        response = pulse.pulse_response(characterisation, "long", eq_code, window_ui=window, grid_ui=pda.GRID_UI)
        voltage, timing = pda.budgets(characterisation, response)
        eyes.append(pda.eye(response, voltage, timing))
        whole.append(pda.peak_distortion_height(response, eyes[-1].sampling_time, span_ui=10 ** 6)[0] * 1e3)
    assert abs(eyes[0].height_mv - eyes[1].height_mv) < 2
    assert abs(eyes[0].eye_1e12_mv - eyes[1].eye_1e12_mv) < 2
    assert abs(whole[0] - whole[1]) > 10


def test_synthetic_eyes_rise_with_boost_on_the_long_channel():
    characterisation = synthetic_characterisation()
    low = pda.characterised_eye(characterisation, "long", 0)
    high = pda.characterised_eye(characterisation, "long", 7)
    assert low.height_mv < 0 < high.height_mv
    assert high.width_ui > 0.31


# PRBS7 eye of given bits

@pytest.mark.parametrize("invert", [False, True])
def test_prbs_eye_of_a_box_with_a_post_cursor(invert):
    bits = prbs.prbs7(200)
    if invert:
        bits = 1 - bits
    eye = pda.prbs_eye(box_pulse(0.2, 0.05), bits, (10, 200), UNIT_INTERVAL / 2)
    assert eye == pytest.approx(2 * (0.2 - 0.05), abs=1e-9)


def test_prbs_eye_counts_the_idle_line_before_the_first_bit():
    bits = np.array([1, 0, 1, 1, 0])
    response = box_pulse(0.2, 0.1)
    assert pda.prbs_eye(response, bits, (0, 5), UNIT_INTERVAL / 2) == pytest.approx(0.2, abs=1e-9)


@pytest.mark.parametrize("bits, window", [
    ([0, 1, 2, 1], (0, 4)),
    ([0, 1, 0, 1], (0, 5)),
    ([0, 1, 0, 1], (3, 3)),
    ([1, 1, 1, 1], (0, 4)),
    ([], (0, 0)),
])
def test_prbs_eye_garbled_input_fails(bits, window):
    with pytest.raises(ValueError):
        pda.prbs_eye(box_pulse(0.2), np.array(bits), window, UNIT_INTERVAL / 2)


# Noise in the voltage budget

def test_budget_noise_is_the_characterised_one():
    characterisation = synthetic_characterisation()
    response = pda.dc_response(characterisation, "long", 7)
    quiet = pda.budgets(characterisation, response)[0]
    characterisation["sampler"]["noise_mv_rms"] = 4.0
    noisy = pda.budgets(characterisation, response)[0]
    assert quiet.noise_mv_rms == pytest.approx(2.0) and noisy.noise_mv_rms == pytest.approx(4.0)
    assert noisy.total_mv - quiet.total_mv == pytest.approx(2 * pda.SIGMA_1E12 * 2.0)


def test_budget_without_a_noise_figure_fails():
    characterisation = synthetic_characterisation()
    del characterisation["sampler"]["noise_mv_rms"]
    with pytest.raises(pulse.CharacterisationError):
        pda.budgets(characterisation, pda.dc_response(characterisation, "long", 7))
