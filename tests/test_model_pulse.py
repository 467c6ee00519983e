import copy

import numpy as np
import pytest

from gustrel import channel, pulse
from gustrel.pulse import UNIT_INTERVAL, CharacterisationError

SWEEP_BASE = 1 / (127 * UNIT_INTERVAL)
SWEEP_POINTS = 400


def transfer_pairs(values):
    return np.column_stack([values.real, values.imag]).tolist()


def synthetic_characterisation(afe=None, pi_codes=range(0, 64, 4), tau=150e-9, cal=None):
    """Characterisation in the JSON form, from a CTLE-like AFE with one zero and three poles.

    The zero falls from 4 GHz at code 0 to 200 MHz at code 7, which gives about 0 dB
    and 17 dB of boost at 1.6 GHz. The calibration path leaks code 0's response at -60 dB
    unless cal(frequency) gives it.
    """
    frequency = SWEEP_BASE * np.arange(1, SWEEP_POINTS + 1)
    s = 1j * frequency
    transfer = {}
    for code in range(8):
        if afe is None:
            zero = 4e9 * 0.05 ** (code / 7)
            values = (1 + s / zero) / (1 + s / 4e9) / (1 + s / 6e9) ** 2 * np.exp(-2j * np.pi * frequency * 150e-12)
        else:
            values = afe(frequency, code)
        transfer[str(code)] = transfer_pairs(values * pulse.coupling_highpass(frequency, tau))
    if cal is None:
        leak = 1e-3 * (np.asarray(transfer["0"])[:, 0] + 1j * np.asarray(transfer["0"])[:, 1])
    else:
        leak = cal(frequency) * pulse.coupling_highpass(frequency, tau)
    codes = np.asarray(list(pi_codes))
    return {
        "corner": "tt", "vdd": 1.2, "temp": 27,
        "frequency_hz": frequency,
        "afe_transfer": transfer,
        "afe_cal_transfer": transfer_pairs(leak),
        "afe_coupling_tau_s": tau,
        "afe_large_signal": {"codes": [0, 7], "excess_delay_ps": {"0": 20.0, "7": 40.0},
                             "compression": {"tanh_level_mv": {"0": 500.0, "7": 600.0}}},
        "sampler": {"aperture_ps": 100.0, "aperture_width_ps": 20.0, "sensitivity_mv": 5.0,
                    "trim_step_mv": 2.33, "trim_mv": (2.33 * np.arange(-63, 64)).tolist(),
                    "offset_mv": 0.0, "clk_to_q_ps": 418.0, "noise_mv_rms": 2.0},
        "pi": {"code": codes, "phase_ps": (100.0 + 19.53125 * codes) % 1250.0, "latency_ps": 3000.0,
               "odd_phase_ps": (256.25 + 19.53125 * codes) % 1250.0, "phase_spacing_ps": 6.0},
    }


def flat_afe(gain=0.5, delay=0.0):
    return lambda frequency, code: gain * np.exp(-2j * np.pi * frequency * delay) * np.ones_like(frequency)


# Known answers

def test_flat_afe_settles_at_source_level_times_dc_loss():
    characterisation = synthetic_characterisation(flat_afe(0.5))
    response = pulse.pulse_response(characterisation, "short", 0, large_swing=False)
    dc_loss = abs(channel.s21(channel.channel("short"), 1e6)[0])
    assert response.dc_level == pytest.approx(0.8 * 0.5 * dc_loss, rel=0.01)


def test_afe_delay_moves_the_peak_later():
    early = pulse.pulse_response(synthetic_characterisation(flat_afe(0.5, 0.0)), "long", 0)
    late = pulse.pulse_response(synthetic_characterisation(flat_afe(0.5, 100e-12)), "long", 0)
    assert late.peak_time - early.peak_time == pytest.approx(100e-12, abs=3e-12)
    assert late.voltage.max() == pytest.approx(early.voltage.max(), rel=0.01)


def test_peak_lies_one_channel_delay_after_the_pulse_centre():
    response = pulse.pulse_response(synthetic_characterisation(flat_afe(0.5)), "short", 0, large_swing=False)
    centre = (UNIT_INTERVAL + pulse.TX_EDGE) / 2
    delay = channel.channel("short").delay
    assert response.peak_time == pytest.approx(centre + delay, abs=80e-12)


def test_coupling_takes_out_the_area_and_keeps_the_peak():
    characterisation = synthetic_characterisation()
    direct = pulse.pulse_response(characterisation, "long", 7)
    coupled = pulse.pulse_response(characterisation, "long", 7, coupling=True, samples_per_ui=32, window_ui=2048)
    assert abs(coupled.dc_level) < 1e-3 * direct.dc_level
    assert coupled.voltage.max() == pytest.approx(direct.voltage.max(), rel=0.02)
    assert coupled.coupling_tau == 150e-9 and direct.coupling_tau is None


def test_large_swing_delays_on_the_short_channel_only():
    characterisation = synthetic_characterisation(flat_afe(0.5))
    small = pulse.pulse_response(characterisation, "short", 2, large_swing=False)
    large = pulse.pulse_response(characterisation, "short", 2)
    assert large.voltage.max() == pytest.approx(small.voltage.max(), rel=0.005)
    # 20 ps at code 0 and 40 ps at code 7, taken linearly between them
    assert large.peak_time - small.peak_time == pytest.approx(20e-12 + 20e-12 * 2 / 7, abs=3e-12)

    long_default = pulse.pulse_response(characterisation, "long", 2)
    long_small = pulse.pulse_response(characterisation, "long", 2, large_swing=False)
    assert np.array_equal(long_default.voltage, long_small.voltage)


def test_large_signal_level_and_delay_between_measured_codes():
    characterisation = synthetic_characterisation()
    assert pulse.large_signal(characterisation, 0) == pytest.approx((0.5, 20e-12))
    assert pulse.large_signal(characterisation, 7) == pytest.approx((0.6, 40e-12))
    level, delay = pulse.large_signal(characterisation, 5)
    inverse = 1 / 0.5 + (1 / 0.6 - 1 / 0.5) * 5 / 7
    assert level == pytest.approx(1 / inverse) and delay == pytest.approx(20e-12 + 20e-12 * 5 / 7)


def test_a_code_without_compression_is_linear_and_its_neighbours_compress_less():
    characterisation = synthetic_characterisation()
    characterisation["afe_large_signal"]["compression"]["tanh_level_mv"]["0"] = None
    assert pulse.large_signal(characterisation, 0)[0] == np.inf
    assert pulse.large_signal(characterisation, 7)[0] == pytest.approx(0.6)
    assert pulse.large_signal(characterisation, 5)[0] == pytest.approx(0.6 * 7 / 5)


@pytest.mark.parametrize("level_mv", [-500.0, 0.0, 20.0])
def test_a_level_that_is_no_swing_fails(level_mv):
    characterisation = synthetic_characterisation()
    characterisation["afe_large_signal"]["compression"]["tanh_level_mv"]["7"] = level_mv
    with pytest.raises(CharacterisationError):
        pulse.large_signal(characterisation, 7)


def test_more_boost_opens_the_long_channel_eye():
    characterisation = synthetic_characterisation()
    heights = []
    for code in (0, 7):
        response = pulse.pulse_response(characterisation, "long", code)
        offsets, values = response.cursors(response.peak_time)
        heights.append(values[offsets == 0][0] - np.abs(values[offsets != 0]).sum())
    assert heights[0] < 0 < heights[1]


def test_wander_settles_at_the_dc_level():
    shift = pulse.wander(np.ones(20000), 150e-9, 0.3)
    assert shift[-1] == pytest.approx(0.3, rel=1e-6)
    assert shift[479] == pytest.approx(0.3 * (1 - np.exp(-480 * UNIT_INTERVAL / 150e-9)), rel=1e-3)


# Garbled characterisations

def garbled(change):
    characterisation = copy.deepcopy(synthetic_characterisation())
    change(characterisation)
    return characterisation


@pytest.mark.parametrize("change", [
    lambda c: c.pop("afe_transfer"),
    lambda c: c["afe_transfer"].pop("3"),
    lambda c: c["afe_transfer"].__setitem__("3", c["afe_transfer"]["3"][:-1]),
    lambda c: c["afe_transfer"].__setitem__("3", [[1.0, 0.0, 0.0]] * SWEEP_POINTS),
    lambda c: c["afe_transfer"].__setitem__("3", [[float("nan"), 0.0]] * SWEEP_POINTS),
    lambda c: c.__setitem__("frequency_hz", c["frequency_hz"][::-1]),
    lambda c: c.__setitem__("afe_coupling_tau_s", -1.0),
    lambda c: c.pop("afe_coupling_tau_s"),
    lambda c: c["afe_large_signal"].pop("compression"),
    lambda c: c["afe_large_signal"]["compression"]["tanh_level_mv"].pop("7"),
    lambda c: c["afe_large_signal"]["compression"]["tanh_level_mv"].__setitem__("0", "wide"),
    lambda c: c["afe_large_signal"]["excess_delay_ps"].__setitem__("0", 5000.0),
    lambda c: c["afe_large_signal"].__setitem__("codes", [0, 9]),
])
def test_garbled_characterisation_fails(change):
    with pytest.raises(CharacterisationError):
        pulse.pulse_response(garbled(change), "short", 3)


@pytest.mark.parametrize("change", [
    lambda c: c.pop("afe_cal_transfer"),
    lambda c: c.__setitem__("afe_cal_transfer", c["afe_cal_transfer"][:-1]),
    lambda c: c.__setitem__("afe_cal_transfer", [[1.0, 0.0, 0.0]] * SWEEP_POINTS),
    lambda c: c.__setitem__("afe_cal_transfer", [[float("nan"), 0.0]] * SWEEP_POINTS),
    lambda c: c.__setitem__("afe_cal_transfer", "open"),
    lambda c: c.__setitem__("afe_cal_transfer", {"0": c["afe_cal_transfer"]}),
])
def test_garbled_calibration_path_fails(change):
    with pytest.raises(CharacterisationError):
        pulse.pulse_response(garbled(change), "long", pulse.CAL)


def test_code_outside_range_fails():
    with pytest.raises(CharacterisationError):
        pulse.pulse_response(synthetic_characterisation(), "long", 8)
    with pytest.raises(CharacterisationError):
        pulse.pulse_response(synthetic_characterisation(), "long", "3")


# Calibration path

def test_calibration_path_scales_the_code_response():
    """A flat 0.1 against a flat 1.0 at every code, on both channels. The short one's extra delay is for codes only."""
    characterisation = synthetic_characterisation(flat_afe(1.0), cal=lambda frequency: 0.1 * np.ones_like(frequency))
    for channel_name in ("long", "short"):
        code = pulse.pulse_response(characterisation, channel_name, 0, large_swing=False)
        cal = pulse.pulse_response(characterisation, channel_name, pulse.CAL)
        assert cal.eq_code == pulse.CAL
        assert np.allclose(cal.voltage, 0.1 * code.voltage, rtol=0, atol=1e-6 * np.abs(code.voltage).max())

    with pytest.raises(ValueError):
        pulse.pulse_response(characterisation, "short", pulse.CAL, large_swing=True)


def test_calibration_path_of_zeros_gives_no_response():
    characterisation = synthetic_characterisation(cal=np.zeros_like)
    response = pulse.pulse_response(characterisation, "long", pulse.CAL, coupling=True)
    assert not response.voltage.any() and response.dc_level == 0
    assert not response.truncated(3e-4).voltage.any()


# Coupling time constant and grid

def test_coupling_tau_has_no_default():
    """A characterisation made by the characteriser measures tau; one without it fails."""
    characterisation = synthetic_characterisation(tau=220e-9)
    assert pulse.coupling_tau(characterisation) == 220e-9
    made = dict(characterisation, generator="gustrel/characterise.py")
    made.pop("afe_coupling_tau_s")
    with pytest.raises(CharacterisationError, match="afe_coupling_tau_s"):
        pulse.coupling_tau(made)
    with pytest.raises(CharacterisationError):
        pulse.pulse_response(made, "long", 3, coupling=True)


def test_window_is_the_start_of_the_grid():
    characterisation = synthetic_characterisation()
    whole = pulse.pulse_response(characterisation, "long", 5, window_ui=1024, samples_per_ui=32)
    cut = pulse.pulse_response(characterisation, "long", 5, window_ui=256, grid_ui=1024, samples_per_ui=32)
    assert cut.duration == pytest.approx(256 * UNIT_INTERVAL)
    assert np.array_equal(cut.voltage, whole.voltage[:cut.voltage.size])
    with pytest.raises(ValueError):
        pulse.pulse_response(characterisation, "long", 5, window_ui=256, grid_ui=128)
