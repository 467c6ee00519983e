import copy

import numpy as np
import pytest

from gustrel import measure, prbs, pulse
from gustrel.frontend import FrontEnd, PhaseTable
from gustrel.pulse import UNIT_INTERVAL, CharacterisationError, PulseResponse
from gustrel.timebase import CLOCK_ORIGIN
from test_model_pulse import synthetic_characterisation

STEP = 1250e-12 / 64
ZERO_TRIMS = np.zeros(8, dtype=int)


def ideal_characterisation(trim_step_mv=2.33, **synthetic):
    """Interpolator code 0 plus the aperture puts data samples mid-bit, edge samples half a UI later."""
    characterisation = synthetic_characterisation(**synthetic)
    codes = np.arange(0, 64, 8)
    origin_ps = CLOCK_ORIGIN * 1e12
    characterisation["pi"] = {"code": codes, "phase_ps": (56.25 - origin_ps + 19.53125 * codes) % 1250,
                              "odd_phase_ps": (212.5 - origin_ps + 19.53125 * codes) % 1250,
                              "latency_ps": 3000.0}
    characterisation["sampler"]["trim_mv"] = None
    characterisation["sampler"]["trim_step_mv"] = trim_step_mv
    return characterisation


def box_pulse(height=0.2):
    """One UI of constant height with no delay: the sampled bit is the bit sent."""
    samples = 128
    return PulseResponse(UNIT_INTERVAL / samples, np.full(samples, height), None, 0)


def ramp_pulse(height=0.2):
    samples = 128
    return PulseResponse(UNIT_INTERVAL / samples, height * np.arange(samples) / samples, None, 0)


def run(front_end, calls, eq_code=0, pi_code=0, trims=ZERO_TRIMS, cal=False):
    words = [front_end.half_word(eq_code, pi_code, trims, cal) for _ in range(calls)]
    return np.concatenate([w[0] for w in words]), np.concatenate([w[1] for w in words])


# Known answers

def test_ideal_pulse_gives_back_the_bits_sent():
    front_end = FrontEnd(ideal_characterisation(), noise_mv_rms=0, pulses={0: box_pulse()})
    data, _ = run(front_end, 20)
    sent = front_end.sent_bits
    assert data.size == 320 and np.array_equal(data, sent[:320])
    assert np.array_equal(sent[:127], prbs.prbs7(127))


def test_inverted_and_zeros_patterns():
    inverted = FrontEnd(ideal_characterisation(), noise_mv_rms=0, pulses={0: box_pulse()}, pattern="inverted")
    data, _ = run(inverted, 8)
    assert np.array_equal(data, 1 - prbs.prbs7(128)[:128])

    # a coupled line that has carried zeros for long sits at 0 V, so only the offset decides
    zeros = FrontEnd(ideal_characterisation(), noise_mv_rms=0, pulses={0: box_pulse()}, pattern="zeros",
                     sampler_offset_mv=np.full(8, -1.0))
    data, _ = run(zeros, 4)
    assert not data.any()
    assert not zeros.sent_bits.any()


def test_one_code_higher_samples_one_step_later():
    # zeros through a rising ramp: the sampler input falls 0.2 V per UI as the sample moves later
    def threshold_crossing(pi_code):
        front_end = FrontEnd(ideal_characterisation(trim_step_mv=0.5), noise_mv_rms=0, pattern="zeros",
                             pulses={0: ramp_pulse()})
        ones = [run(front_end, 1, pi_code=pi_code, trims=np.full(8, trim))[0][0] for trim in range(-63, 64)]
        return -63 + int(np.sum(ones))

    per_step_mv = 200 * STEP / UNIT_INTERVAL
    crossings = [threshold_crossing(code) for code in (62, 63, 0, 1, 2)]
    assert np.diff(crossings) * 0.5 == pytest.approx(np.full(4, -per_step_mv), abs=1.0)


def test_code_wrap_is_one_step_later_not_a_period_back():
    front_end = FrontEnd(ideal_characterisation(), noise_mv_rms=0, pulses={0: box_pulse()})
    run(front_end, 1, pi_code=63)
    data, _ = run(front_end, 1, pi_code=0)
    # the code 63 phase plus one step is one clock period on from code 0: bits 16..31 shift by 4
    assert np.array_equal(data, front_end.sent_bits[20:36])


@pytest.mark.parametrize("ppm, late_expected", [(500.0, True), (-500.0, False)])
def test_frequency_offset_drifts_the_sampling_phase(ppm, late_expected):
    front_end = FrontEnd(ideal_characterisation(), ppm=ppm, noise_mv_rms=0, pulses={0: box_pulse()})
    data, edges = run(front_end, 30)
    early, late = measure.early_late(data[16:], edges[16:])
    if late_expected:
        assert late > 10 and early == 0
    else:
        assert early > 10 and late == 0


@pytest.mark.parametrize("offset_mv, expected", [(8.0, 1), (-8.0, 0)])
def test_calibration_decisions_follow_the_offset(offset_mv, expected):
    offsets = np.full(8, offset_mv)
    offsets[3] = -offset_mv
    front_end = FrontEnd(ideal_characterisation(), noise_mv_rms=2.0, sampler_offset_mv=offsets)
    data, edges = run(front_end, 8, cal=True)
    by_sampler = data.reshape(-1, 4)
    assert np.all(by_sampler[:, :3] == expected) and np.all(by_sampler[:, 3] == 1 - expected)
    assert np.all(edges == expected)


def test_positive_trim_makes_ones_rarer():
    front_end = FrontEnd(ideal_characterisation(), noise_mv_rms=0.5, sampler_offset_mv=np.full(8, 8.0))
    data, _ = run(front_end, 4, trims=np.full(8, 5), cal=True)
    assert not data.any()
    data, _ = run(front_end, 4, trims=np.full(8, 2), cal=True)
    assert data.all()


@pytest.mark.parametrize("sees, expected", [(True, 1), (False, 0)])
def test_afe_offset_in_calibration(sees, expected):
    front_end = FrontEnd(ideal_characterisation(), noise_mv_rms=0.5, sampler_offset_mv=np.full(8, -10.0),
                         afe_offset_mv=20.0, cal_sees_afe_offset=sees)
    data, _ = run(front_end, 4, cal=True)
    assert np.all(data == expected)


def test_seeds_repeat():
    outputs = []
    for seed in (5, 5, 6):
        front_end = FrontEnd(ideal_characterisation(), seed=seed, noise_mv_rms=5.0)
        outputs.append(np.concatenate(run(front_end, 10, cal=True)))
    assert np.array_equal(outputs[0], outputs[1])
    assert not np.array_equal(outputs[0], outputs[2])


# Calibration path

def flat(gain):
    return lambda frequency, *code: gain * np.ones_like(frequency)


@pytest.mark.parametrize("gain", [0.1, -0.1])
def test_calibration_sees_the_bits_through_its_path(gain):
    """A flat cal path of 0.1 (or -0.1) against 1.0 at every code: at a trim of k mV in
    calibration a sampler decides as it does at 10 k mV (or at -10 k mV, inverted) on data."""
    characterisation = ideal_characterisation(trim_step_mv=1.0, afe=flat(1.0), cal=flat(gain))
    times = 3e-9 + np.arange(600) * 0.37 * UNIT_INTERVAL
    reference = FrontEnd(characterisation, "long", noise_mv_rms=0)
    code = reference.signal(times, 0)
    cal = reference.signal(times, pulse.CAL)
    assert np.allclose(cal, gain * code, rtol=0, atol=1e-6 * np.abs(code).max())

    sign = 1 if gain > 0 else -1
    for trim in range(-6, 7):
        calibrating = FrontEnd(characterisation, "long", noise_mv_rms=0)
        receiving = FrontEnd(characterisation, "long", noise_mv_rms=0)
        seen = np.concatenate(run(calibrating, 8, trims=np.full(8, trim), cal=True))
        sent = np.concatenate(run(receiving, 8, trims=np.full(8, sign * 10 * trim)))
        assert 0 < np.count_nonzero(sent) < sent.size
        assert np.array_equal(seen, sent if gain > 0 else 1 - sent)


def test_calibration_path_stays_linear_on_the_short_channel():
    """The short channel's codes compress and take the extra delay; the cal path does neither."""
    characterisation = ideal_characterisation(afe=flat(1.0), cal=flat(0.1))
    linear = pulse.pulse_response(characterisation, "short", 0, large_swing=False, window_ui=pulse.DC_GRID_UI)
    reference = FrontEnd(characterisation, "short", noise_mv_rms=0, pulses={0: linear.truncated(3e-4)})
    reference.large_swing = False
    front_end = FrontEnd(characterisation, "short", noise_mv_rms=0)
    times = 3e-9 + np.arange(600) * 0.37 * UNIT_INTERVAL
    code = reference.signal(times, 0)
    level, _ = pulse.large_signal(characterisation, 0)
    assert np.abs(0.1 * code).max() > 0.05 * level
    assert np.allclose(front_end.signal(times, pulse.CAL), 0.1 * code, rtol=0, atol=1e-6 * np.abs(code).max())


@pytest.mark.parametrize("offset_mv, expected", [(0.01, 1), (-0.01, 0)])
def test_calibration_path_of_zeros_leaves_the_offset_alone(offset_mv, expected):
    characterisation = ideal_characterisation(cal=np.zeros_like)
    front_end = FrontEnd(characterisation, noise_mv_rms=0, sampler_offset_mv=np.full(8, offset_mv))
    times = 3e-9 + np.arange(200) * 0.37 * UNIT_INTERVAL
    assert not front_end.signal(times, pulse.CAL).any()
    data, edges = run(front_end, 8, cal=True)
    assert np.all(data == expected) and np.all(edges == expected)


@pytest.mark.parametrize("change", [
    lambda c: c.pop("afe_cal_transfer"),
    lambda c: c.__setitem__("afe_cal_transfer", c["afe_cal_transfer"][:-1]),
    lambda c: c.__setitem__("afe_cal_transfer", [[float("nan"), 0.0]] * len(c["frequency_hz"])),
    lambda c: c.__setitem__("afe_cal_transfer", "open"),
])
def test_calibration_without_its_path_fails(change):
    characterisation = copy.deepcopy(ideal_characterisation())
    change(characterisation)
    front_end = FrontEnd(characterisation, noise_mv_rms=0)
    with pytest.raises(CharacterisationError):
        front_end.half_word(0, 0, ZERO_TRIMS, cal=True)


@pytest.mark.parametrize("side", ["upper", "lower"])
def test_open_side_passes_the_dac_end(side):
    front_end = FrontEnd(ideal_characterisation(), noise_mv_rms=0, pulses={0: box_pulse(0.1)}, pad_open=(1, side))
    trim = 63 if side == "upper" else -63
    data, _ = run(front_end, 16, trims=np.full(8, trim))
    sent = front_end.sent_bits[:data.size].reshape(-1, 4)
    by_sampler = data.reshape(-1, 4)
    assert np.array_equal(by_sampler[:, 1], sent[:, 1])
    assert np.all(by_sampler[:, 0] == (0 if side == "upper" else 1))


def test_coupled_line_matches_the_coupled_pulse():
    characterisation = synthetic_characterisation()
    front_end = FrontEnd(characterisation, "long", noise_mv_rms=0)
    coupled = pulse.pulse_response(characterisation, "long", 7, coupling=True, samples_per_ui=32, window_ui=2048)
    times = 1000 * UNIT_INTERVAL + np.arange(40) * 0.37 * UNIT_INTERVAL
    back = np.arange(int(coupled.duration / UNIT_INTERVAL))
    latest = np.floor(times / UNIT_INTERVAL).astype(int)
    indices = latest[:, None] - back[None, :]
    direct = np.sum(pulse.symbols(front_end.bits(indices)) * coupled(times[:, None] - indices * UNIT_INTERVAL), axis=1)
    assert np.max(np.abs(front_end.signal(times, 7) - direct)) < 5e-3


def test_synthetic_long_channel_is_error_free_at_high_boost():
    front_end = FrontEnd(synthetic_characterisation(), "long", noise_mv_rms=2.0)
    data, _ = run(front_end, 40, eq_code=7, pi_code=8)
    sent = front_end.sent_bits
    lag = measure.align_prbs(data, prbs.prbs7(127))
    assert lag is not None
    shift = [np.count_nonzero(data[100:] != sent[100 - k:data.size - k]) for k in range(16, 40)]
    assert min(shift) == 0


@pytest.mark.parametrize("late_ps", [30.0, -30.0])
def test_samples_sit_on_the_lane_clock_origin_and_the_odd_phases(monkeypatch, late_ps):
    characterisation = ideal_characterisation()
    characterisation["pi"]["odd_phase_ps"] = (characterisation["pi"]["odd_phase_ps"] + late_ps) % 1250
    front_end = FrontEnd(characterisation, pulses={0: box_pulse()}, noise_mv_rms=0.0)
    seen = []
    monkeypatch.setattr(front_end, "signal", lambda times, eq_code: seen.append(np.array(times)) or np.zeros(len(times)))
    front_end.half_word(0, 8, ZERO_TRIMS)
    front_end.half_word(0, 8, ZERO_TRIMS)

    phase = characterisation["pi"]["phase_ps"][1] * 1e-12
    aperture = characterisation["sampler"]["aperture_ps"] * 1e-12
    first, second = seen
    assert first[0] == pytest.approx(CLOCK_ORIGIN + phase + aperture, abs=1e-15)
    assert second[0] - first[0] == pytest.approx(16 * UNIT_INTERVAL, abs=1e-15)
    assert np.allclose(np.diff(first[:16]), UNIT_INTERVAL)
    assert np.allclose(first[16:] - first[:16], UNIT_INTERVAL / 2 + late_ps * 1e-12)


@pytest.mark.parametrize("latency_ps, late_bits", [(0.0, 0), (3000.0, 10), (6000.0, 20)])
def test_a_new_code_reaches_the_bits_after_the_interpolator_latency(monkeypatch, latency_ps, late_bits):
    characterisation = ideal_characterisation()
    characterisation["pi"]["latency_ps"] = latency_ps
    front_end = FrontEnd(characterisation, pulses={0: box_pulse()}, noise_mv_rms=0.0)
    seen = []
    monkeypatch.setattr(front_end, "signal", lambda times, eq_code: seen.append(np.array(times)) or np.zeros(len(times)))
    for code in (0, 0, 8, 8, 8):
        front_end.half_word(0, code, ZERO_TRIMS)

    data = np.concatenate([times[:16] for times in seen])
    slots = data - CLOCK_ORIGIN - np.arange(data.size) * UNIT_INTERVAL
    moved = np.flatnonzero(~np.isclose(slots, slots[0], atol=1e-15))
    assert moved[0] == 32 + late_bits
    assert slots[moved[0]] - slots[0] == pytest.approx(8 * STEP, abs=1e-15)
    assert np.allclose(slots[moved[0]:], slots[moved[0]])


def test_a_code_held_for_one_half_word_reaches_sixteen_bits_later(monkeypatch):
    front_end = FrontEnd(ideal_characterisation(), pulses={0: box_pulse()}, noise_mv_rms=0.0)
    seen = []
    monkeypatch.setattr(front_end, "signal", lambda times, eq_code: seen.append(np.array(times)) or np.zeros(len(times)))
    for code in (0, 0, 8, 0, 0, 0):
        front_end.half_word(0, code, ZERO_TRIMS)

    data = np.concatenate([times[:16] for times in seen])
    slots = data - CLOCK_ORIGIN - np.arange(data.size) * UNIT_INTERVAL
    assert np.count_nonzero(~np.isclose(slots, slots[0], atol=1e-15)) == 16


# Garbled input

@pytest.mark.parametrize("change", [
    lambda c: c.pop("pi"),
    lambda c: c["pi"].__setitem__("phase_ps", c["pi"]["phase_ps"][::-1]),
    lambda c: c["pi"].__setitem__("code", c["pi"]["code"][:-1]),
    lambda c: c["pi"].__setitem__("code", c["pi"]["code"] + 40),
    lambda c: c["sampler"].__setitem__("trim_mv", [1.0] * 126),
    lambda c: c["sampler"].pop("aperture_ps"),
    lambda c: c["sampler"].pop("noise_mv_rms"),
    lambda c: c["sampler"].__setitem__("noise_mv_rms", -1.0),
    lambda c: c["sampler"].__setitem__("noise_mv_rms", "2"),
    lambda c: c["pi"].pop("odd_phase_ps"),
    lambda c: c["pi"].pop("latency_ps"),
    lambda c: c["pi"].__setitem__("latency_ps", -1.0),
    lambda c: c["pi"].__setitem__("latency_ps", "3000"),
    lambda c: c["pi"].__setitem__("odd_phase_ps", c["pi"]["phase_ps"]),
    lambda c: c["pi"].__setitem__("odd_phase_ps", (c["pi"]["phase_ps"] + 400.0) % 1250),
])
def test_garbled_characterisation_fails(change):
    characterisation = copy.deepcopy(ideal_characterisation())
    characterisation["sampler"]["trim_mv"] = (2.33 * np.arange(-63, 64)).tolist()
    change(characterisation)
    with pytest.raises(CharacterisationError):
        FrontEnd(characterisation, pulses={0: box_pulse()})


@pytest.mark.parametrize("call", [
    lambda fe: fe.half_word(0, 64, ZERO_TRIMS),
    lambda fe: fe.half_word(0, 0, np.full(8, 64)),
    lambda fe: fe.half_word(0, 0, np.zeros(7, dtype=int)),
])
def test_bad_codes_fail(call):
    front_end = FrontEnd(ideal_characterisation(), pulses={0: box_pulse()})
    with pytest.raises(ValueError):
        call(front_end)


def test_unknown_pattern_fails():
    with pytest.raises(ValueError):
        FrontEnd(ideal_characterisation(), pattern="prbs31")


def test_phase_table_interpolates_between_measured_codes():
    table = PhaseTable({"pi": {"code": [0, 32], "phase_ps": [1200.0, 575.0]}})
    assert table.phase(16) * 1e12 == pytest.approx(1200 + 312.5)
    assert table.phase(48) * 1e12 == pytest.approx(1200 + 937.5)
    assert table.phase(64) - table.phase(0) == pytest.approx(1250e-12)


def test_short_channel_saturates_at_the_fitted_level():
    characterisation = synthetic_characterisation()
    times = np.arange(200) * UNIT_INTERVAL + 3e-9
    short = FrontEnd(characterisation, "short", noise_mv_rms=0)
    long = FrontEnd(characterisation, "long", noise_mv_rms=0)
    level, _ = pulse.large_signal(characterisation, 7)
    assert np.abs(short.signal(times, 7)).max() < level
    linear = FrontEnd(characterisation, "short", noise_mv_rms=0)
    linear.large_swing = False
    assert np.abs(linear.signal(times, 7)).max() > level
    assert np.allclose(short.signal(times, 7), level * np.tanh(linear.signal(times, 7) / level))
    assert not long.large_swing


def test_reversed_trim_table_lowers_the_threshold():
    characterisation = ideal_characterisation()
    characterisation["sampler"]["trim_mv"] = (-2.33 * np.arange(-63, 64)).tolist()
    front_end = FrontEnd(characterisation, "long", noise_mv_rms=0)
    assert front_end.threshold(np.array([10] * 8)) == pytest.approx([-23.3] * 8)
    assert front_end.threshold.reach_mv == pytest.approx(2.33 * 63)


def test_trim_table_that_turns_back_fails():
    characterisation = ideal_characterisation()
    table = 2.33 * np.arange(-63, 64)
    table[100] = table[98]
    characterisation["sampler"]["trim_mv"] = table.tolist()
    with pytest.raises(CharacterisationError):
        FrontEnd(characterisation, "long")


# Noise from the characterisation

def test_noise_is_the_characterised_one_unless_given():
    characterisation = ideal_characterisation()
    characterisation["sampler"]["noise_mv_rms"] = 3.7
    assert FrontEnd(characterisation, pulses={0: box_pulse()}).noise_mv_rms == pytest.approx(3.7)
    assert FrontEnd(characterisation, pulses={0: box_pulse()}, noise_mv_rms=0.0).noise_mv_rms == 0.0
