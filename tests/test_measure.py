import numpy as np
import pytest

from gustrel import measure
from gustrel.measure import MeasurementError
from gustrel.prbs import prbs7

UI = 312.5e-12


# waveform table

def write_table(path, text):
    path.write_text(text)
    return path


def test_table_reads_named_columns(tmp_path):
    path = write_table(tmp_path / "w.txt", " time v(a) v(b)\n 0 0.1 0.2\n 1e-9 0.3 0.4\n")
    table = measure.read_table(path, ["v(b)", "v(a)"])
    assert table["v(a)"] == pytest.approx([0.1, 0.3])
    assert table["v(b)"] == pytest.approx([0.2, 0.4])


@pytest.mark.parametrize("text", [
    " time v(a)\n 0 0.1\n 1e-9 nope\n",
    " time v(a)\n 0 0.1\n 1e-9\n",
    " v(a)\n 0.1\n",
    " time v(a)\n",
    " time v(a)\n 1e-9 0.1\n 0 0.2\n",
])
def test_table_refuses_garbled_files(tmp_path, text):
    with pytest.raises(MeasurementError):
        measure.read_table(write_table(tmp_path / "w.txt", text), ["v(a)"])


def test_table_refuses_missing_file_and_vector(tmp_path):
    with pytest.raises(MeasurementError):
        measure.read_table(tmp_path / "absent.txt", ["v(a)"])
    path = write_table(tmp_path / "w.txt", " time v(a)\n 0 0.1\n 1e-9 0.2\n")
    with pytest.raises(MeasurementError):
        measure.read_table(path, ["v(c)"])


# edges

def test_crossings_of_a_square_wave():
    time = np.linspace(0, 4e-9, 4001)
    clock = np.where((time % 2e-9) < 1e-9, 0.0, 1.2)
    rising = measure.crossings(time, clock, 0.6, rising=True)
    falling = measure.crossings(time, clock, 0.6, rising=False)
    assert rising == pytest.approx([1e-9, 3e-9], abs=2e-12)
    assert falling == pytest.approx([2e-9, 4e-9], abs=1e-12)


def test_crossing_of_a_ramp_is_interpolated():
    time = np.array([0.0, 1e-9])
    ramp = np.array([0.0, 1.2])
    assert measure.crossings(time, ramp, 0.3)[0] == pytest.approx(0.25e-9)
    assert len(measure.crossings(time, ramp, 0.3, rising=False)) == 0


# bit compare

def test_alignment_after_idle_and_clean_compare():
    sent = prbs7(300)
    received = np.concatenate([np.zeros(45, dtype=np.uint8), sent])
    start = measure.align_prbs(received, prbs7(127))
    assert start == 45
    assert measure.compare_bits(received, sent, start, first=100) == (0, len(received) - 100)


def test_alignment_when_the_data_started_before_the_demux():
    sent = prbs7(400)
    received = sent[50:]
    start = measure.align_prbs(received, prbs7(127))
    assert start == -50
    assert measure.compare_bits(received, sent, start, first=0)[0] == 0


def test_compare_counts_each_flipped_bit():
    sent = prbs7(300)
    received = np.concatenate([np.ones(30, dtype=np.uint8), sent]).copy()
    for index in (120, 121, 200):
        received[index] ^= 1
    start = measure.align_prbs(received, prbs7(127))
    assert start == 30
    assert measure.compare_bits(received, sent, start, first=60)[0] == 3


def test_an_inverted_or_silent_stream_does_not_align():
    with pytest.raises(MeasurementError):
        measure.align_prbs(1 - prbs7(300), prbs7(127))
    with pytest.raises(MeasurementError):
        measure.align_prbs(np.zeros(300, dtype=np.uint8), prbs7(127))
    with pytest.raises(MeasurementError):
        measure.align_prbs(prbs7(100), prbs7(127))


# eye

def test_eye_height_is_the_inner_opening():
    values = np.array([0.10, 0.12, -0.09, -0.11, 0.2])
    bits = np.array([1, 1, 0, 0, 1])
    assert measure.eye_height(values, bits) == pytest.approx(0.19)
    assert measure.eye_height(values, 1 - bits) < 0


def test_eye_height_needs_both_levels():
    with pytest.raises(MeasurementError):
        measure.eye_height([0.1, 0.2], [1, 1])


def test_bit_shift_finds_the_delay():
    sent = prbs7(300)
    shift = 7
    slots = np.arange(20, 280)
    instants = 1e-9 + slots * UI + 0.4 * UI
    values = 0.1 * (2.0 * sent[slots - shift] - 1.0)
    assert measure.bit_shift(instants, values, sent, 1e-9, UI, 40) == shift


def test_periodic_eye_of_a_delayed_pattern():
    pattern = prbs7(127)
    wave = 0.2 * np.roll(np.repeat(2.0 * pattern - 1.0, 16), 40)
    height, offset = measure.periodic_eye(wave, pattern, 16)
    assert height == pytest.approx(0.4)
    assert offset == 40
    assert measure.periodic_eye(-wave, pattern, 16)[0] < 0


def test_periodic_eye_refuses_a_short_wave():
    with pytest.raises(MeasurementError):
        measure.periodic_eye(np.zeros(100), prbs7(127), 16)


# latency

def test_register_times_follow_the_gearbox():
    falling = np.array([5e-9, 15e-9])
    rising = np.array([10e-9, 20e-9])
    times = measure.register_times(falling, rising, [5e-9, 10e-9, 15e-9, 20e-9])
    assert times == pytest.approx([10e-9, 10e-9, 20e-9, 20e-9])
    with pytest.raises(MeasurementError):
        measure.register_times(falling, rising, [7e-9])


def test_channel_delay_of_a_shifted_pulse():
    time = np.linspace(0, 20e-9, 20001)
    source = np.where((time > 2e-9) & (time < 2.3125e-9), 1.0, 0.0)
    received = 0.5 * np.interp(time - 1.3e-9, time, source)
    assert measure.channel_delay(time, source, received, 5e-9, 1e-12) == pytest.approx(1.3e-9, abs=2e-12)
    with pytest.raises(MeasurementError):
        measure.channel_delay(time, received, source, 5e-9, 1e-12)


# edge votes

def test_early_and_late_votes_are_not_swapped():
    data = np.array([0, 0, 1, 1, 0, 0, 1, 1, 0, 0])
    early_edges = data.copy()
    late_edges = np.roll(data, -1)
    assert measure.early_late(data, early_edges) == (4, 0)
    assert measure.early_late(data, late_edges) == (0, 4)


def test_sampler_decisions_take_the_latched_value():
    time = np.linspace(0, 5e-9, 5001)
    clock = np.where((time % 1.25e-9) < 0.625e-9, 0.0, 1.2)
    output = np.where(time < 2.2e-9, 0.0, 1.2)
    edges, levels = measure.sampler_decisions(time, clock, output, 0.6)
    assert edges == pytest.approx([0.625e-9, 1.875e-9, 3.125e-9], abs=2e-12)
    assert list(levels) == [0, 1, 1]


def test_interleave_pairs_each_edge_with_the_data_before_it():
    data_times = np.array([0.0, 2.0, 1.0, 3.0])
    data_bits = np.array([0, 0, 1, 1])
    edge_times = np.array([2.5, 0.5, 1.5])
    edge_bits = np.array([7, 5, 6])
    data, edges = measure.interleave(data_times, data_bits, edge_times, edge_bits)
    assert list(data) == [0, 1, 0]
    assert list(edges) == [5, 6, 7]


def test_interleave_refuses_a_missing_edge():
    with pytest.raises(MeasurementError):
        measure.interleave(np.array([0.0, 1.0, 2.0]), np.array([0, 1, 0]), np.array([1.5, 1.7]), np.array([1, 1]))

# sampling phase

def phase_instants(offsets, model, count=40):
    """Instants of one clock a whole number of UIs after the origin plus the model's instant and the offsets."""
    return 3e-9 + model + np.arange(count) * 4 * UI + np.resize(offsets, count)


@pytest.mark.parametrize("offset", [23e-12, -23e-12, 150e-12, -150e-12])
def test_phase_error_keeps_its_sign_near_half_a_ui(offset):
    instants = [phase_instants(offset, 100e-12) for _ in range(4)]
    mean, spread = measure.phase_error(instants, 3e-9, 100e-12, UI, UI / 4)
    assert mean == pytest.approx(offset, abs=1e-15)
    assert spread == pytest.approx(0, abs=1e-15)


@pytest.mark.parametrize("sign", [1, -1])
def test_phase_error_straddling_half_a_ui_is_a_circular_mean(sign):
    # 150 and 160 ps fold to 150 and -152.5 ps, whose plain mean is near zero
    instants = [phase_instants(sign * np.array([150e-12, 160e-12]), 0.0) for _ in range(4)]
    mean, _ = measure.phase_error(instants, 3e-9, 0.0, UI, UI / 4)
    assert mean == pytest.approx(sign * 155e-12, abs=1e-15)


def test_phase_error_across_the_ui_boundary():
    lane = [phase_instants(0.0, 305e-12) for _ in range(4)]
    assert measure.phase_error(lane, 3e-9, 8e-12, UI, UI / 4)[0] == pytest.approx(-15.5e-12, abs=1e-15)
    lane = [phase_instants(0.0, 8e-12) for _ in range(4)]
    assert measure.phase_error(lane, 3e-9, 305e-12, UI, UI / 4)[0] == pytest.approx(15.5e-12, abs=1e-15)
    assert measure.phase_error(lane, 3e-9, 305e-12 - 3 * UI, UI, UI / 4)[0] == pytest.approx(15.5e-12, abs=1e-15)


@pytest.mark.parametrize("skews", [(0, 12e-12, -4e-12, 6e-12), (6e-12, -4e-12, 12e-12, 0)])
def test_phase_error_spread_of_unequal_phases(skews):
    instants = [phase_instants(skew, 50e-12) for skew in skews]
    mean, spread = measure.phase_error(instants, 3e-9, 50e-12, UI, UI / 4)
    # the circular mean of unequal offsets lies within a few femtoseconds of their plain mean
    assert mean == pytest.approx(3.5e-12, abs=1e-14)
    assert spread == pytest.approx(16e-12, abs=1e-15)


def test_phase_error_refuses_scattered_or_missing_instants():
    scattered = [phase_instants(np.array([0.0, 0.3 * UI]), 0.0) for _ in range(4)]
    with pytest.raises(MeasurementError):
        measure.phase_error(scattered, 3e-9, 0.0, UI, UI / 4)
    spread_out = [phase_instants(np.linspace(0, UI, 7), 0.0) for _ in range(4)]
    with pytest.raises(MeasurementError):
        measure.phase_error(spread_out, 3e-9, 0.0, UI, UI / 4)
    with pytest.raises(MeasurementError):
        measure.phase_error([], 3e-9, 0.0, UI, UI / 4)
    with pytest.raises(MeasurementError):
        measure.phase_error([phase_instants(0.0, 0.0), np.array([])], 3e-9, 0.0, UI, UI / 4)


# edge balance

FIRST_PEAK = 1e-9


def smooth_wave(bits, time):
    """Raised-cosine bits peaking at FIRST_PEAK + n * UI; a transition crosses zero halfway between two peaks."""
    levels = 0.1 * (2.0 * np.asarray(bits, dtype=float) - 1.0)
    position = np.clip((time - FIRST_PEAK) / UI, 0, len(bits) - 1 - 1e-9)
    index = np.floor(position).astype(int)
    weight = 0.5 * (1 - np.cos(np.pi * (position - index)))
    return levels[index] * (1 - weight) + levels[index + 1] * weight


def symmetric(bits, r):
    return bits[r - 1] == bits[r] != bits[r + 1] == bits[r + 2]


def balance_case(bits, sign, wave_sign=1):
    """Edge instants a known time after each midpoint: 5, 12 or 40 ps on symmetric transitions, 100 ps elsewhere."""
    time = np.arange(0, FIRST_PEAK + (len(bits) + 1) * UI, 1e-12)
    peaks = FIRST_PEAK + np.arange(len(bits)) * UI
    offsets = np.full(len(bits) - 1, 100e-12)
    chosen = [r for r in range(1, len(bits) - 3) if symmetric(bits, r)]
    offsets[chosen] = np.resize([5e-12, 12e-12, 40e-12], len(chosen))
    edges = peaks[:-1] + UI / 2 + sign * offsets
    # four data phases, concatenated as the lane's samplers give them
    order = np.concatenate([np.arange(k, len(bits), 4) for k in range(4)])
    result = measure.edge_balance(time, wave_sign * smooth_wave(bits, time), peaks[order], bits[order], edges[::-1])
    return result, len(chosen)


@pytest.mark.parametrize("sign", [1, -1])
def test_edge_balance_is_the_median_over_symmetric_transitions(sign):
    bits = prbs7(160)
    (balance, count), expected = balance_case(bits, sign)
    assert balance == pytest.approx(sign * 12e-12, abs=1e-16)
    assert count == expected
    assert count > 10


def test_edge_balance_refuses_bad_inputs():
    with pytest.raises(MeasurementError):
        balance_case(np.tile(np.array([0, 1], dtype=np.uint8), 40), 1)
    with pytest.raises(MeasurementError):
        balance_case(prbs7(160), 1, wave_sign=-1)
    with pytest.raises(MeasurementError):
        balance_case(prbs7(160), 1, wave_sign=0)
    with pytest.raises(MeasurementError):
        measure.edge_balance(np.arange(10) * 1e-12, np.zeros(10), np.array([]), np.array([]), np.array([]))


# power

def test_supply_power_sign_and_scale():
    time = np.linspace(0, 10e-9, 101)
    current = np.full_like(time, -1e-3)
    assert measure.supply_power(time, current, 1.2, 0, 10e-9) == pytest.approx(1.2e-3)
    assert measure.supply_power(time, 2 * current, 1.2, 0, 10e-9) == pytest.approx(2.4e-3)
    with pytest.raises(MeasurementError):
        measure.supply_power(time, current, 1.2, 20e-9, 30e-9)


# rail settling

def test_rail_settling_reads_a_step_and_a_ripple():
    time = np.linspace(0, 100e-9, 10001)
    rail = 1.0 + 0.004 * (time > 50e-9) + 0.001 * np.sin(2 * np.pi * time / 1e-9)
    settle, ripple = measure.rail_settling(time, rail, 10e-9, 90e-9, 10e-9)
    assert settle == pytest.approx(0.004, abs=2e-4)
    assert ripple == pytest.approx(0.006, abs=3e-4)


def test_rail_settling_is_a_magnitude_either_way():
    time = np.linspace(0, 100e-9, 10001)
    rising = measure.rail_settling(time, 1.0 + 0.01 * time / 100e-9, 10e-9, 90e-9, 10e-9)[0]
    falling = measure.rail_settling(time, 1.0 - 0.01 * time / 100e-9, 10e-9, 90e-9, 10e-9)[0]
    assert rising == pytest.approx(falling) and rising == pytest.approx(0.007, rel=0.02)


@pytest.mark.parametrize("first, stop", [(10e-9, 25e-9), (-5e-9, 90e-9), (10e-9, 120e-9)])
def test_rail_settling_fails_on_a_short_or_uncovered_window(first, stop):
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(measure.MeasurementError):
        measure.rail_settling(time, np.ones_like(time), first, stop, 10e-9)


def test_rail_settling_fails_on_a_garbled_sample():
    time = np.linspace(0, 100e-9, 1001)
    rail = np.ones_like(time)
    rail[500] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.rail_settling(time, rail, 10e-9, 90e-9, 10e-9)
