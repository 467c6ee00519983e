import numpy as np
import pytest

from gustrel import laneeval
from gustrel.lanedeck import BLOCKS, SAMPLER_PHASES, SAMPLERS, TX_START, UI
from gustrel.measure import MeasurementError
from gustrel.prbs import prbs7

VDD = 1.2
STEP = 1e-12
PERIOD = 4 * UI


def clock(time, first_rise, period, edge=40e-12):
    """Square clock with linear edges, crossing mid-rail rising at first_rise + n * period."""
    phase = (time - first_rise + edge / 2) % period
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return VDD * (rise - fall)


def held(time, instants, values, before=0):
    """Piecewise-constant signal taking values[i] from instants[i] on, `before` until the first."""
    index = np.searchsorted(instants, time, side="right") - 1
    return np.where(index >= 0, np.asarray(values, dtype=float)[np.clip(index, 0, None)], before)


def triangle_wave(time, bits, peak_times, amplitude):
    """Reaches +-amplitude at each bit's peak time and moves linearly between neighbours."""
    return np.interp(time, peak_times, amplitude * (2.0 * bits - 1.0))


# eye at the sampling instant

def eye_case(aperture, delay_bits=7, clock_lead=100e-12):
    bits = prbs7(160)
    peaks = TX_START + (np.arange(len(bits)) + delay_bits) * UI + 40e-12
    time = np.arange(0, peaks[-1] + 2 * UI, STEP)
    differential = triangle_wave(time, bits, peaks, 0.2)
    first = peaks[0] - clock_lead
    clocks = [clock(time, first + k * UI, PERIOD) for k in range(4)]
    instants = laneeval.sampling_instants(time, clocks, VDD / 2, aperture, peaks[10], peaks[-10])
    return laneeval.sampling_eye(time, differential, instants, bits, TX_START)


def test_eye_is_read_at_the_aperture_after_the_clock():
    eye, samples, _, _ = eye_case(100e-12)
    assert eye == pytest.approx(0.4, rel=0.01)
    assert samples > 130


def test_sampling_delay_and_window_name_the_bits_read():
    # peaks lie 7 UI and 40 ps after each bit's start; the instants sit on the peaks
    _, samples, delay, window = eye_case(100e-12)
    assert delay == pytest.approx(7 * UI + 40e-12, abs=1e-12)
    assert window[1] - window[0] == samples
    assert 9 <= window[0] <= 11
    _, _, later, _ = eye_case(100e-12, delay_bits=20)
    assert later - delay == pytest.approx(13 * UI, abs=1e-12)


def test_eye_at_the_clock_edge_is_smaller():
    # 100 ps before the peak a transition has covered 212.5 of 312.5 ps
    assert eye_case(0.0)[0] == pytest.approx(0.4 * (2 * 212.5 / 312.5 - 1), rel=0.02)
    # 200 ps before it the sample is nearer the bit before, and the eye is read on that bit
    assert eye_case(-100e-12)[0] == pytest.approx(0.4 * (2 * 200 / 312.5 - 1), rel=0.02)
    assert eye_case(200e-12)[0] == pytest.approx(eye_case(0.0)[0], rel=0.02)


def test_eye_finds_the_delay_in_whole_bits():
    assert eye_case(100e-12, delay_bits=20)[0] == pytest.approx(0.4, rel=0.01)


def test_aperture_outside_one_ui_fails():
    with pytest.raises(MeasurementError):
        eye_case(UI)
    with pytest.raises(MeasurementError):
        eye_case(float("nan"))


def test_eye_without_instants_fails():
    time = np.arange(0, 2e-9, STEP)
    with pytest.raises(MeasurementError):
        laneeval.sampling_eye(time, np.zeros_like(time), np.array([]), prbs7(10), TX_START)

# sampling phase against the model

def phase_case(lane_phase, model, aperture=35e-12, skews=(0, 0, 0, 0), start=3e-9, stop=3e-9 + 20 * PERIOD):
    """Four data clocks whose instants lie lane_phase after a far-end bit's start, plus the skews.

    The window holds 20 instants of each clock.
    """
    time = np.arange(0, 32e-9, STEP)
    first = TX_START + 8 * UI + lane_phase - aperture
    clocks = [clock(time, first + k * UI + skews[k], PERIOD) for k in range(4)]
    return laneeval.phase_error(time, clocks, VDD / 2, aperture, start, stop, model)


@pytest.mark.parametrize("lane_phase, model, error", [
    (140e-12, 100e-12, 40e-12),
    (100e-12, 140e-12, -40e-12),
    (250e-12, 100e-12, 150e-12),
    (100e-12, 250e-12, -150e-12),
    (300e-12, 20e-12, -32.5e-12),
    (20e-12, 300e-12, 32.5e-12),
    (20e-12, 300e-12 + 5 * UI, 32.5e-12),
])
def test_phase_error_of_clocks_against_the_model(lane_phase, model, error):
    mean, spread = phase_case(lane_phase, model)
    assert mean == pytest.approx(error, abs=1e-15)
    assert spread == pytest.approx(0, abs=1e-15)


@pytest.mark.parametrize("skews", [(0, 9e-12, -6e-12, 0), (-6e-12, 0, 0, 9e-12)])
def test_phase_error_spread_of_the_data_clocks(skews):
    mean, spread = phase_case(100e-12, 100e-12, skews=skews)
    assert spread == pytest.approx(15e-12, abs=1e-15)
    assert mean == pytest.approx(0.75e-12, abs=0.01e-12)


def test_phase_error_refuses_an_empty_window_or_a_flat_clock():
    with pytest.raises(MeasurementError):
        phase_case(100e-12, 100e-12, start=33e-9, stop=40e-9)
    time = np.arange(0, 32e-9, STEP)
    clocks = [clock(time, 2e-9 + k * UI, PERIOD) for k in range(3)] + [np.zeros_like(time)]
    with pytest.raises(MeasurementError):
        laneeval.phase_error(time, clocks, VDD / 2, 35e-12, 3e-9, 30e-9, 0.0)


def test_phase_error_refuses_phases_a_third_of_a_ui_apart():
    with pytest.raises(MeasurementError):
        phase_case(100e-12, 100e-12, skews=(0, 0, UI / 3, 0))
    assert phase_case(100e-12, 100e-12, skews=(0, 0, UI / 5, 0))[1] == pytest.approx(UI / 5, abs=1e-15)


# a whole synthetic lane

LATENCY_BITS = 3
CHANNEL_DELAY = 2.0e-9
AFE_DELAY = 0.3e-9
APERTURE = 40e-12
INPUT_EDGE = 50e-12
LANE_DATA = (CHANNEL_DELAY + AFE_DELAY + UI / 2) % UI


def synthetic_lane(bits, edge_offset, flip=None, skews=None):
    """An ideal lane: a delayed copy of the transmitter, ideal samplers and a demux that groups their bits.

    The data samplers decide in the middle of each bit, the edge samplers edge_offset after
    its end. `skews` moves data clocks by phase number.
    """
    skews = skews or {}
    stop = TX_START + len(bits) * UI + 12e-9
    time = np.arange(0, stop, 2e-12)
    levels = 2.0 * bits - 1.0
    starts = TX_START + np.arange(len(bits)) * UI
    tx = held(time, starts, 0.4 * levels)
    pad = held(time, starts + CHANNEL_DELAY, 0.2 * levels)

    # sampler input with linear edges centred on the bit boundaries
    boundaries = starts + CHANNEL_DELAY + AFE_DELAY
    corners = np.concatenate([[0.0], np.ravel(np.column_stack([boundaries - INPUT_EDGE / 2,
                                                               boundaries + INPUT_EDGE / 2]))])
    values = np.concatenate([[0.0], np.ravel(np.column_stack([np.concatenate([[0.0], levels[:-1]]), levels]))])
    sampler_input = np.interp(time, corners, 0.15 * values)
    table = {"time": time,
             "v(txp_src)": 0.6 + tx, "v(txn_src)": 0.6 - tx,
             "v(padp)": 0.6 + pad / 2, "v(padn)": 0.6 - pad / 2,
             "v(xlane.smp_p)": 0.6 + sampler_input / 2, "v(xlane.smp_n)": 0.6 - sampler_input / 2}

    # samplers decide an aperture after their clocks
    middle = TX_START + CHANNEL_DELAY + AFE_DELAY + UI / 2
    for name in SAMPLERS:
        k = SAMPLER_PHASES[name]
        if k % 2 == 0:
            first = middle + k * UI / 2 + skews.get(k, 0.0)
        else:
            first = middle + UI / 2 + edge_offset + (k - 1) * UI / 2
        first -= 4 * PERIOD + APERTURE
        table[f"v(xlane.ph{k})"] = clock(time, first, PERIOD)
        rises = first + np.arange(int((stop - first) / PERIOD) + 1) * PERIOD
        rises = rises[rises > 0]
        decided = np.interp(rises + APERTURE, time, sampler_input) > 0
        table[f"v(xlane.q{name})"] = held(time, rises + 60e-12, VDD * decided)

    # demux words read on both clk100 edges, every 16 UI
    table["v(clk100)"] = np.where(time < 4e-9, 0.0, clock(time, 5e-9, 10e-9))
    word_edges = 5e-9 + np.arange(int(stop / 5e-9)) * 5e-9
    received = np.concatenate([np.zeros(40 + LATENCY_BITS, dtype=np.uint8), bits,
                               np.zeros(16 * len(word_edges), dtype=np.uint8)])
    if flip is not None:
        received[40 + LATENCY_BITS + flip] ^= 1
    for i in range(16):
        values = VDD * received[np.arange(len(word_edges)) * 16 + i]
        table[f"v(dout{i})"] = held(time, word_edges - 2.5e-9, values)
    table["v(clk200)"] = clock(time, 2.5e-9, 5e-9)
    for node in BLOCKS.values():
        table[f"i(v{node})"] = np.full_like(time, -1e-3)
    table["v(xlane.afe_vafe)"] = 1.02 + 0.003 * (time > 40e-9)
    return table, time[-1]


def expected_latency(bits):
    """Word w holds received bits 16w..16w+15, read at 5 + 5w ns; odd words wait for the next rising edge."""
    latest = 0.0
    for n in range(24, len(bits)):
        word = (40 + LATENCY_BITS + n) // 16
        register = 5e-9 + 5e-9 * word + (5e-9 if word % 2 else 0.0)
        latest = max(latest, register - (TX_START + n * UI + CHANNEL_DELAY))
    return latest


@pytest.fixture(scope="module")
def bits():
    return prbs7(200)


def lane_figures(table, bits, stop, model_data=LANE_DATA):
    return laneeval.evaluate(table, bits, VDD, stop, APERTURE, model_data=model_data, model_edge=model_data + UI / 2)


def test_synthetic_lane_figures(bits):
    table, stop = synthetic_lane(bits, -30e-12)
    figures = lane_figures(table, bits, stop)
    assert figures["errors"] == 0
    assert figures["bits"] > 127
    assert figures["eye_mv"] == pytest.approx(300, rel=1e-6)
    assert figures["channel_delay_ns"] == pytest.approx(2.0, abs=0.004)
    assert figures["latency_ns"] == pytest.approx(expected_latency(bits) * 1e9, abs=0.004)
    assert figures["early_votes"] > 5 and figures["late_votes"] == 0
    assert figures["edge_balance_ps"] == pytest.approx(-30, abs=1e-3)
    assert figures["edge_balance_transitions"] == figures["early_votes"]
    assert figures["phase_error_ps"] == pytest.approx(0, abs=1e-3)
    assert figures["edge_phase_error_ps"] == pytest.approx(-30, abs=1e-3)
    assert figures["phase_error_spread_ps"] == pytest.approx(0, abs=1e-3)
    assert figures["power_afe_mw"] == pytest.approx(1.2, rel=1e-6)
    assert figures["power_mw"] == pytest.approx(1.2 * (len(BLOCKS) + 1), rel=1e-6)
    assert figures["afe_rail_settle_mv"] == pytest.approx(3.0, abs=1e-6)
    assert figures["afe_rail_ripple_mv"] == pytest.approx(3.0, abs=1e-6)


def test_synthetic_lane_late_clock_votes_down(bits):
    table, stop = synthetic_lane(bits, +30e-12)
    figures = lane_figures(table, bits, stop)
    assert figures["late_votes"] > 5 and figures["early_votes"] == 0
    assert figures["edge_balance_ps"] == pytest.approx(30, abs=1e-3)
    assert figures["edge_balance_transitions"] == figures["late_votes"]


def test_synthetic_lane_phase_against_a_model(bits):
    # the model samples 20 ps before the lane, and d2, with near a quarter of the instants, is 12 ps late
    table, stop = synthetic_lane(bits, +30e-12, skews={4: 12e-12})
    figures = lane_figures(table, bits, stop, model_data=LANE_DATA - 20e-12)
    assert figures["phase_error_ps"] == pytest.approx(23, abs=0.1)
    assert figures["edge_phase_error_ps"] == pytest.approx(50, abs=1e-3)
    assert figures["phase_error_spread_ps"] == pytest.approx(12, abs=1e-3)
    assert figures["edge_balance_ps"] == pytest.approx(30, abs=1e-3)


def test_synthetic_lane_counts_a_flipped_bit(bits):
    table, stop = synthetic_lane(bits, -30e-12, flip=150)
    assert lane_figures(table, bits, stop)["errors"] == 1


@pytest.mark.parametrize("vector", ["v(xlane.ph4)", "v(xlane.ph5)", "v(xlane.smp_n)", "v(xlane.afe_vafe)"])
def test_synthetic_lane_without_a_vector_fails(bits, vector):
    table, stop = synthetic_lane(bits, -30e-12)
    del table[vector]
    with pytest.raises(KeyError):
        lane_figures(table, bits, stop)


def test_synthetic_lane_without_a_symmetric_transition_fails():
    bits = np.tile(np.array([0, 1, 0, 0, 1], dtype=np.uint8), 40)
    table, stop = synthetic_lane(bits, -30e-12)
    with pytest.raises(MeasurementError):
        lane_figures(table, bits, stop)


def test_decisions_are_the_demux_words(bits):
    table, stop = synthetic_lane(bits, -30e-12)
    received = laneeval.decisions(table, VDD, stop)
    start = 40 + LATENCY_BITS
    count = len(received) - start
    assert count > 180
    assert np.array_equal(received[start:], bits[:count])
    assert not received[:start].any()
