"""Figures of a transistor lane run: bit compare, latency, eye, sampling phase, edge votes and power."""

import numpy as np

from gustrel import measure
from gustrel.lanedeck import BLOCKS, SAMPLER_PHASES, SAMPLERS, SETTLE_BITS, TX_START, UI
from gustrel.measure import MeasurementError
from gustrel.prbs import prbs7

PHASE_SPREAD_LIMIT = UI / 4
RAIL_SPAN = 20 * UI       # the rail is averaged over 20 bits at each end of the compared window


def word_times(time, clk100, threshold, stop):
    """Both clk100 edges, at which the demux words are read, and the falling and rising edges themselves."""
    falling = measure.crossings(time, clk100, threshold, rising=False)
    rising = measure.crossings(time, clk100, threshold, rising=True)
    times = np.sort(np.concatenate([falling, rising]))
    times = times[times < stop - 1e-9]
    if len(times) < 10:
        raise MeasurementError(f"clk100 gave only {len(times)} edges")
    return times, falling, rising


def sampling_instants(time, clocks, threshold, aperture, start, stop):
    """Decision instants of the data samplers: each clock's mid-rail rising crossing plus the aperture delay."""
    if not np.isfinite(aperture) or abs(aperture) >= UI:
        raise MeasurementError(f"sampler aperture {aperture * 1e12:.1f} ps is not inside one UI")
    instants = np.sort(np.concatenate([measure.crossings(time, clock, threshold, rising=True)
                                       for clock in clocks])) + aperture
    return instants[(instants > start) & (instants < stop)]


def sampling_eye(time, differential, instants, bits, start_time):
    """Eye height of the differential input read at the instants, the number of samples it holds,
    the mean delay from a bit's start at the far end to its sampling instant, and the
    (first, stop) window of the bits read, for the model's eye over the same bits."""
    if len(instants) == 0:
        raise MeasurementError("no sampling instant lies in the eye window")
    values = np.interp(instants, time, differential)

    # Count whole UIs from the instants' own mean phase, so that jitter never splits them across a rounding boundary.
    angle = 2 * np.pi * (instants - start_time) / UI
    phase = np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi)
    reference = start_time + phase * UI
    shift = measure.bit_shift(instants, values, bits, reference, UI, 64)
    index = np.round((instants - reference) / UI).astype(int) - shift
    valid = (index >= 0) & (index < len(bits))
    if not np.any(valid):
        raise MeasurementError("no sampling instant falls on a bit sent")
    delay = float(np.mean(instants[valid] - (start_time + index[valid] * UI)))
    window = (int(index[valid].min()), int(index[valid].max()) + 1)
    return measure.eye_height(values[valid], bits[index[valid]]), int(np.count_nonzero(valid)), delay, window


def phase_error(time, clocks, threshold, aperture, start, stop, model):
    """Sampling phase of the clocks less the model's, as the mean and the spread of each clock's own mean.

    `model` is the model's instant after the start of a far-end bit, which for bit 0 is TX_START.
    """
    instants = [sampling_instants(time, [clock], threshold, aperture, start, stop) for clock in clocks]
    return measure.phase_error(instants, TX_START, model, UI, PHASE_SPREAD_LIMIT)


def evaluate(table, bits, vdd, stop, aperture, *, model_data, model_edge):
    """Every lane figure from the run's table.

    `aperture` is the sampler's decision delay after its clock edge. `model_data` and
    `model_edge` are the model's data and edge sampling instants after the start of a
    far-end bit, modulo one UI.
    """
    time = table["time"]
    threshold = vdd / 2
    words, falling, rising = word_times(time, table["v(clk100)"], threshold, stop)
    data_words = measure.logic_levels(time, [table[f"v(dout{i})"] for i in range(16)], words, threshold)
    received = data_words.reshape(-1)

    # bit compare
    start = measure.align_prbs(received, prbs7(127))
    first = max(0, start + SETTLE_BITS)
    errors, compared = measure.compare_bits(received, bits, start, first)
    figures = {"errors": errors, "bits": compared}

    # latency from the pad to the register
    tx = table["v(txp_src)"] - table["v(txn_src)"]
    pad = table["v(padp)"] - table["v(padn)"]
    delay = measure.channel_delay(time, tx, pad, 10e-9, 2e-12)
    registered = measure.register_times(falling, rising, words)
    rows = np.arange(first, len(received))
    sent_index = rows - start
    rows = rows[(sent_index >= 0) & (sent_index < len(bits))]
    register = registered[rows // 16]
    keep = np.isfinite(register)
    pad_time = TX_START + (rows - start) * UI + delay
    latency = register[keep] - pad_time[keep]
    figures["latency_ns"] = float(latency.max() * 1e9)
    figures["channel_delay_ns"] = delay * 1e9

    # eye at the sampling instant
    differential = table["v(xlane.smp_p)"] - table["v(xlane.smp_n)"]
    settled_time = TX_START + delay + SETTLE_BITS * UI
    eye_stop = TX_START + delay + len(bits) * UI
    clocks = [table[f"v(xlane.ph{SAMPLER_PHASES[name]})"] for name in SAMPLERS[:4]]
    instants = sampling_instants(time, clocks, threshold, aperture, settled_time, eye_stop)
    eye, samples, sampling_delay, window = sampling_eye(time, differential, instants, bits, TX_START)
    figures["eye_mv"] = eye * 1e3
    figures["eye_samples"] = samples
    figures["sampling_delay_ns"] = sampling_delay * 1e9
    figures["eye_first_bit"], figures["eye_stop_bit"] = window
    figures["aperture_ps"] = aperture * 1e12

    # sampling phase against the model
    edge_clocks = [table[f"v(xlane.ph{SAMPLER_PHASES[name]})"] for name in SAMPLERS[4:]]
    error, spread = phase_error(time, clocks, threshold, aperture, settled_time, eye_stop, model_data)
    edge_error, _ = phase_error(time, edge_clocks, threshold, aperture, settled_time, eye_stop, model_edge)
    figures["phase_error_ps"] = error * 1e12
    figures["edge_phase_error_ps"] = edge_error * 1e12
    figures["phase_error_spread_ps"] = spread * 1e12

    # edge votes at the held code
    decided = {name: measure.sampler_decisions(time, table[f"v(xlane.ph{SAMPLER_PHASES[name]})"],
                                               table[f"v(xlane.q{name})"], threshold)
               for name in SAMPLERS}
    data_times = np.concatenate([decided[name][0] for name in SAMPLERS[:4]])
    data_bits = np.concatenate([decided[name][1] for name in SAMPLERS[:4]])
    edge_times = np.concatenate([decided[name][0] for name in SAMPLERS[4:]])
    edge_bits = np.concatenate([decided[name][1] for name in SAMPLERS[4:]])
    settled = data_times > settled_time
    data, edges = measure.interleave(data_times[settled], data_bits[settled], edge_times, edge_bits)
    early, late = measure.early_late(data, edges)
    figures["early_votes"] = early
    figures["late_votes"] = late
    balance, transitions = measure.edge_balance(time, differential, data_times[settled] + aperture,
                                                data_bits[settled], edge_times + aperture)
    figures["edge_balance_ps"] = balance * 1e12
    figures["edge_balance_transitions"] = transitions

    # the AFE's held rail once bits are compared
    settle, ripple = measure.rail_settling(time, table["v(xlane.afe_vafe)"], settled_time, min(eye_stop, time[-1]),
                                           RAIL_SPAN)
    figures["afe_rail_settle_mv"] = settle * 1e3
    figures["afe_rail_ripple_mv"] = ripple * 1e3

    # power by block
    for block, node in BLOCKS.items():
        figures[f"power_{block}_mw"] = measure.supply_power(time, table[f"i(v{node})"], vdd, settled_time, stop) * 1e3
    # the edge demux is not simulated in the lane, so it is counted as a copy of the data demux
    figures["power_edge_demux_mw"] = figures["power_demux_mw"]
    figures["power_mw"] = sum(value for name, value in figures.items() if name.startswith("power_"))
    return figures


def decisions(table, vdd, stop):
    """Every demux word bit of a run, in time order, for comparing two runs of the same deck."""
    words, _, _ = word_times(table["time"], table["v(clk100)"], vdd / 2, stop)
    return measure.logic_levels(table["time"], [table[f"v(dout{i})"] for i in range(16)], words, vdd / 2).reshape(-1)
