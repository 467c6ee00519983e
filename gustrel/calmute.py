"""Calibration with the far end sending: the muted front end's deck and the sequencer's trim search on it."""

from pathlib import Path

import numpy as np

from gustrel import characterise, measure
from gustrel.frontend import ThresholdTable
from gustrel.lanedeck import (SAMPLER_PHASES, SAMPLERS, TRIM_LIMIT, afe_nodeset, equaliser_sources, transient_lines,
                              transmitter_lines, trim_nodes)
from gustrel.measure import MeasurementError
from gustrel.prbs import PERIOD, prbs7
from gustrel.spice import header_lines
from gustrel.timebase import CLOCK_EDGE, CLOCK_PERIOD, CLOCK_START, TX_START, UI

CAL_CODE = 0              # the equaliser code that the sequencer applies while calibrating
PATTERN_PERIOD = PERIOD * UI
PHASES = 64               # the interpolator's codes over one clock period
MAX_STEP = 16e-12         # on the short channel at tt the figures at 8, 12, 16 and 20 ps agreed

# quiet line
# At trim 0 with no input a sampler's decisions alternate, and its kick with them, so the
# quiet line repeats every two clock periods.
QUIET_CYCLES = (2, 6)     # clock periods read as the quiet line, after the samplers' first kicks
QUIET_PERIOD = 2 * CLOCK_PERIOD
QUIET_DRIFT_MV = 1.0      # its two periods agree this well, or the line has not settled
ARRIVAL_MARGIN = 0.5e-9   # the first bit reaches the pads this long after the quiet line

# sending line
SETTLE_UI = 48            # after the first bit reaches the pads
CHECK_UI = 8              # read again one pattern period later
# The sampler input must repeat over one pattern period within this, or within this share
# of its swing, or it has not settled.
PERIOD_ERROR_MV = 2.0
PERIOD_ERROR_SHARE = 0.01

# the sequencer's search, as rtl/gustrel_seq.sv runs it in Calibrate
PROBES = 7
DISCARD_WORDS = 6
COUNTED_WORDS = 8
WORD = 10e-9
DECISIONS = COUNTED_WORDS * WORD / CLOCK_PERIOD     # 64 a sampler
MAJORITY = 32             # a trim goes up on more ones than this


def sequencer_trim(ones):
    """Trim code that the sequencer's successive approximation ends on.

    ones(trim, probe) gives a sampler's ones out of 64 at that trim in that probe. The
    search starts at trim 0 (register 64) and decides one bit a probe from the top: more
    than 32 ones keep the bit, and the next one down is set. Returns (trim, failed), where
    failed marks a search that ended at a DAC end.
    """
    register = 1 << (PROBES - 1)
    for probe, bit in enumerate(range(PROBES - 1, -1, -1)):
        trim = -TRIM_LIMIT if register == 0 else register - 64
        count = ones(trim, probe)
        if not 0 <= count <= DECISIONS:
            raise MeasurementError(f"{count} ones out of {DECISIONS:.0f} decisions")
        if count <= MAJORITY:
            register &= ~(1 << bit)
        if bit > 0:
            register |= 1 << (bit - 1)
    trim = -TRIM_LIMIT if register == 0 else register - 64
    return trim, register in (0, 2 * TRIM_LIMIT + 1)


def probe_times(start, probe):
    """Decision instants of one sampler's counted words in a probe, from the search's start."""
    first = start + probe * (DISCARD_WORDS + COUNTED_WORDS) * WORD + DISCARD_WORDS * WORD
    return first + np.arange(int(DECISIONS)) * CLOCK_PERIOD


def periodic_wave(time, wave, start, period):
    """The wave over [start, start + period), read at any instant by folding it into that span."""
    inside = (time >= start) & (time <= start + period)
    if np.count_nonzero(inside) < 2 or time[-1] < start + period:
        raise MeasurementError(f"no waveform over the span from {start * 1e9:.3f} ns")
    span_time, span_wave = time[inside], wave[inside]

    def read(instants):
        return np.interp(start + np.mod(np.asarray(instants) - start, period), span_time, span_wave)
    return read


def calibrated_trim(read_mv, threshold, offset_mv, phase):
    """The sequencer's trim for one sampler whose decision instants sit at phase after the
    search's time origin, on a sampler input read_mv(instants)."""
    def ones(trim, probe):
        value = read_mv(phase + probe_times(0.0, probe)) + offset_mv - threshold(np.array([trim]))[0]
        return int(np.count_nonzero(value > 0))
    return sequencer_trim(ones)


def calibration_shift(sending_mv, quiet_mv, threshold, offset_mv, phases):
    """Each phase's calibrated threshold on the sending line less its threshold on the quiet line, in mV.

    Returns (shifts in mV, sending trims, quiet trims); a search that ends at a DAC end fails.
    """
    shifts, sending_trims, quiet_trims = [], [], []
    for phase in phases:
        sending, failed_sending = calibrated_trim(sending_mv, threshold, offset_mv, phase)
        quiet, failed_quiet = calibrated_trim(quiet_mv, threshold, offset_mv, phase)
        if failed_sending or failed_quiet:
            raise MeasurementError(f"the calibration at {phase * 1e12:.1f} ps ended at a DAC end")
        shifts.append(float(threshold(np.array([sending]))[0] - threshold(np.array([quiet]))[0]))
        sending_trims.append(sending)
        quiet_trims.append(quiet)
    return np.array(shifts), np.array(sending_trims), np.array(quiet_trims)


# deck

def timeline(channel_delay):
    """Far-end start, quiet span and the start of the settled pattern period for a channel's delay."""
    quiet_start = CLOCK_START + QUIET_CYCLES[0] * CLOCK_PERIOD
    quiet_stop = CLOCK_START + QUIET_CYCLES[1] * CLOCK_PERIOD
    tx_start = max(TX_START, quiet_stop + ARRIVAL_MARGIN - channel_delay)
    settled = tx_start + channel_delay + SETTLE_UI * UI
    stop = settled + PATTERN_PERIOD + (CHECK_UI + 4) * UI
    return {"tx_start": tx_start, "quiet_start": quiet_start, "quiet_stop": quiet_stop,
            "settled": settled, "stop": stop}


def sampler_clock_lines(vdd):
    """Eight 800 MHz phases at 45 degrees through 50 ohm, each with the lane's wire to its sampler."""
    lines = []
    for phase in range(8):
        start = CLOCK_START + phase * CLOCK_PERIOD / 8
        width = CLOCK_PERIOD / 2 - CLOCK_EDGE
        lines += [f"Vph{phase} ph{phase}_src 0 pulse(0 {vdd} {start:.6e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} "
                  f"{width:.6e} {CLOCK_PERIOD:.6e})",
                  f"Rph{phase} ph{phase}_src ph{phase} 50",
                  f"XCw_ph{phase} ph{phase} 0 cparasitic c=10f"]
    return "\n".join(lines)


def sampler_lines():
    """The lane's eight samplers at trim 0 on the AFE output, with their output loads."""
    lines = []
    for index, name in enumerate(SAMPLERS):
        trims = " ".join(trim_nodes(f"t{name}"))
        lines += [f"X{name} smp_p smp_n ph{SAMPLER_PHASES[name]} {trims} ib{index} q{name} qb{name} vdd 0 sampler"]
        lines += [f"V{node} {node} 0 0" for node in trim_nodes(f"t{name}")]
        load = 5 if name.startswith("d") else 8      # data demux input, or edge demux input and wire
        lines += [f"XCw_q{name} q{name} 0 cparasitic c={load}f", f"XCw_qb{name} qb{name} 0 cparasitic c=8f"]
    return "\n".join(lines)


def probes():
    names = ["v(smp_p)", "v(smp_n)"] + [f"v(ph{phase})" for phase in range(8)]
    return names + [f"v(q{name})" for name in SAMPLERS]


def deck(channel_file, channel_name, channel_delay, vdd, max_step=MAX_STEP):
    """The front end with cal asserted at the calibration code, the far end idle and then sending PRBS7."""
    times = timeline(channel_delay)
    bits = prbs7(int(np.ceil((times["stop"] - times["tx_start"]) / UI)) + 1)
    names = probes()
    lines = [
        "* Gustrel calibration with the far end sending",
        header_lines(),
        f".include {channel_file}",
        transmitter_lines(bits, start=times["tx_start"]),
        f"Xch txp txn padp padn {channel_name}",
        f"Vdd vdd 0 {vdd}",
        f"Vcal cal 0 {vdd}",
        equaliser_sources(CAL_CODE, vdd),
        "Xterm padp padn vdd 0 rx_term",
        "Xafe padp padn smp_p smp_n eq1 eq2 eq3 eq4 eq5 eq6 eq7 cal afe_ctl afe_ctl afe_vafe afe_vnw afe_vbias vdd 0 afe",
        "XCw_smp_p smp_p 0 cparasitic c=30f",
        "XCw_smp_n smp_n 0 cparasitic c=30f",
        "Xbias vdd 0 ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 bias",
        sampler_lines(),
        sampler_clock_lines(vdd),
        afe_nodeset(vdd),
        ".option klu",
        *transient_lines(names, max_step, times["stop"], "calmute.txt"),
    ]
    return "\n".join(lines), names, times


# evaluation

def clock_crossings(table, vdd):
    """Rising mid-rail crossings of ph0..ph7."""
    return [measure.crossings(table["time"], table[f"v(ph{phase})"], vdd / 2, True) for phase in range(8)]


def sampler_ones(table, vdd, crossings, start, stop):
    """Each real sampler's share of ones over its decisions in [start, stop), q read 1.0 ns after its clock."""
    shares = {}
    for name in SAMPLERS:
        edges = crossings[SAMPLER_PHASES[name]]
        edges = edges[(edges >= start) & (edges < stop)]
        if edges.size == 0:
            raise MeasurementError(f"sampler {name} has no clock edge in the settled period")
        levels = measure.logic_levels(table["time"], [table[f"v(q{name})"]], edges + 1.0e-9, vdd / 2)[:, 0]
        shares[name] = float(levels.mean())
    return shares


def evaluate(table, vdd, times, characterisation):
    """Figures of the calibration on the quiet and the sending line, from the deck's waveforms."""
    sampler = characterisation["sampler"]
    threshold = ThresholdTable(sampler)
    offset_mv = float(sampler.get("offset_mv", 0.0))
    aperture = float(sampler["aperture_ps"]) * 1e-12
    time = table["time"]
    differential_mv = (table["v(smp_p)"] - table["v(smp_n)"]) * 1e3
    crossings = clock_crossings(table, vdd)
    ph0 = crossings[0]

    # quiet line, periodic in two clock periods once the samplers have settled
    quiet_edges = ph0[(ph0 >= times["quiet_start"] - CLOCK_EDGE)
                      & (ph0 + QUIET_PERIOD <= times["quiet_stop"] + CLOCK_EDGE)]
    if quiet_edges.size < 3:
        raise MeasurementError("the quiet line holds fewer than two of its periods")
    first, last = quiet_edges[-3], quiet_edges[-1]
    grid = np.linspace(0.0, QUIET_PERIOD, 128, endpoint=False)
    drift = np.max(np.abs(np.interp(first + grid, time, differential_mv) - np.interp(last + grid, time, differential_mv)))
    if drift > QUIET_DRIFT_MV:
        raise MeasurementError(f"the quiet line moved {drift:.2f} mV over two clock periods, so it has not settled")
    quiet_mv = periodic_wave(time, differential_mv, last, QUIET_PERIOD)

    # sending line, periodic in one pattern period after the channel and the front end settled
    settled_edges = ph0[ph0 >= times["settled"]]
    if settled_edges.size == 0:
        raise MeasurementError("no clock edge after the sending line settled")
    origin = settled_edges[0]
    check = origin + np.arange(0.0, CHECK_UI * UI, 2e-12)
    if time[-1] < check[-1] + PATTERN_PERIOD:
        raise MeasurementError("the run stops before the settled period and its check")
    period_error = float(np.max(np.abs(np.interp(check, time, differential_mv)
                                       - np.interp(check + PATTERN_PERIOD, time, differential_mv))))
    span = (time >= origin) & (time < origin + PATTERN_PERIOD)
    swing = float(np.ptp(differential_mv[span]))
    if period_error > max(PERIOD_ERROR_MV, PERIOD_ERROR_SHARE * swing):
        raise MeasurementError(f"the sampler input differs by {period_error:.2f} mV one pattern period later, "
                               "so the sending line has not settled")
    sending_mv = periodic_wave(time, differential_mv, origin, PATTERN_PERIOD)

    phases = origin + aperture + np.arange(PHASES) * CLOCK_PERIOD / PHASES
    shifts, sending, quiet = calibration_shift(sending_mv, quiet_mv, threshold, offset_mv, phases)
    worst = int(np.argmax(np.abs(shifts)))
    shares = sampler_ones(table, vdd, crossings, origin, origin + PATTERN_PERIOD)
    return {
        "cal_shift_mv": float(np.abs(shifts[worst])),
        "cal_shift_signed_mv": float(shifts[worst]),
        "cal_shift_codes": int(np.max(np.abs(sending - quiet))),
        "cal_shift_worst_phase": worst,
        "phases_shifted": int(np.count_nonzero(sending != quiet)),
        "quiet_trim_min": int(quiet.min()),
        "quiet_trim_max": int(quiet.max()),
        "sending_trim_min": int(sending.min()),
        "sending_trim_max": int(sending.max()),
        "leak_mvpp": swing,
        "quiet_mvpp": float(np.ptp(quiet_mv(last + grid))),
        "ones_pct_min": 100 * min(shares.values()),
        "ones_pct_max": 100 * max(shares.values()),
        "period_error_mv": period_error,
        "quiet_drift_mv": float(drift),
    }


def recorded_characterisation(corner, root=Path(__file__).resolve().parent.parent):
    """The recorded characterisation of a sign-off corner, for the sampler's threshold table and aperture."""
    path = root / "tests" / "cases" / f"characterisation_{corner}.json"
    if not path.exists():
        raise MeasurementError(f"no recorded characterisation of corner {corner} ({path})")
    return characterise.load(path)
