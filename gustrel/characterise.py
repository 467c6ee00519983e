"""Block characterisation for the model: AFE response per code, sampler and interpolator, at one corner."""

import json
import os
import re
import sys
import time
from pathlib import Path

import numpy as np
from scipy import optimize

from gustrel import measure
from gustrel.lanedeck import transmitter_pwl
from gustrel.measure import MeasurementError
from gustrel.spice import (BenchError, child_cpu_seconds, header_lines, netlist_source, run_ngspice, setting,
                           write_spiceinit)

UI = 312.5e-12
CLOCK_PERIOD = 4 * UI
CLOCK_EDGE = 60e-12
PI_STEPS = 64
HARMONICS = 400
BASE_FREQUENCY = 1.0 / (127 * UI)
SAMPLERS = 8
CODES = range(8)
SAMPLER_INPUT_CAPACITANCE = 11.5e-15   # a side, eight samplers measured 88 to 97 fF

TX_SWING = 0.4            # per side, open circuit: 800 mVppd into 100 ohm
TX_COMMON = 0.6
TX_EDGE = 80e-12
TX_START = 0.6e-9
IDLE_AFTER = 0.4e-9       # the far end returns to idle after the pattern, so the pattern carries no DC
LARGE_SIGNAL_BITS = [1] * 5 + [0] * 5 + [1, 0, 1, 1, 0, 0]
LARGE_SIGNAL_CODES = (0, 7)
LARGE_SIGNAL_MAX_STEP = 10e-12

APERTURE_POSITIONS = np.arange(-140e-12, 260e-12 + 1e-15, 20e-12)   # the slow corner reads about 70 ps later than tt
APERTURE_PULSE_MV = 300.0
APERTURE_PULSE_EDGE = 5e-12
APERTURE_PULSE_FLAT = 10e-12
SAMPLER_CLOCK_START = 0.3e-9
SAMPLER_MAX_STEP = 10e-12
READ_DROP = 0.05          # V below vdd on the StrongARM's common mode, early in regeneration
TRIM_CODES = (0, 1, 4, 16, 32, 63, -1, -4, -16, -32, -63)
TRIM_GUESS_MV = 2.0       # mV a code, the centre of each search
TRIM_SPAN = 50e-3        # either side of the guess, covers 3 mV a code at the slow corner
TRIM_STEPS = 7
WIDE_SPAN = 0.4           # either side of zero, the retry for a DAC far from its expected law
WIDE_STEPS = 10           # the same 0.78 mV resolution over the wide span
CLOCK_TO_Q_MV = (5.0, 10.0, 40.0, 80.0)
CLOCK_TO_Q_PRESET = 0.1   # V, sets q opposite the next decision
RESET_READ = 0.9          # of vdd on the falling clock, before the reset devices conduct

PI_CODES = (0, 8)
PI_PREROLL_PERIODS = 1
PI_LATENCY_PERIODS = 1.75   # the first new ph0 edge came 1.94 periods after the pins at slow, 2.7 at tt
PI_MAX_STEP = 10e-12      # 20 ps moved edges by up to 3.5 ps, a sixth of a code step
PI_CLOCK_START = 0.2e-9   # at most a fifth of a period, so both clock pairs are flat at time zero
# Periods of the clocked path's settling run and of each later code, per corner. The slow
# corner carries about a quarter of each edge into the next period, so it gets the most,
# and a corner not named here gets the slow counts.
PI_SETTLE_PERIODS = {"tt": 3, "fast": 3}
PI_HOLD_PERIODS = {"tt": 5, "fast": 5}
PI_SLOW_SETTLE_PERIODS = 7
PI_SLOW_HOLD_PERIODS = 6
PI_WEIGHT_BITS = 16

PERIOD_TOLERANCE = 1e-12
PI_FOLLOW_STEPS = 4
BIAS_TOLERANCE = 1e-3


class CharacterisationError(RuntimeError):
    pass


def bits_of(code, count):
    return [(code >> bit) & 1 for bit in range(count)]


def gray(code):
    return code ^ (code >> 1)


def equaliser_levels(code, vdd):
    return {"ctle1": ((code >> 2) & 1) * vdd, "ctle0": ((code >> 1) & 1) * vdd, "vga0": (code & 1) * vdd}


def operating_value(log_text, name):
    """A value that a deck printed with `print`, from its log."""
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE | re.IGNORECASE)
    found = pattern.findall(log_text)
    if not found:
        raise CharacterisationError(f"the log holds no value of {name}")
    return float(found[-1])


# front end deck

def sampler_loads(positive, negative, vdd, instances=SAMPLERS):
    lines = [f"Vdd_load vdd_load 0 {vdd}", "Vload_off load_off 0 0"]
    for index in range(instances):
        trims = " ".join(["load_off"] * 7)
        lines += [
            f"Iload_ib{index} vdd_load load_ib{index} 10u",
            f"Xload{index} {positive} {negative} load_off {trims} load_ib{index} "
            f"load_q{index} load_qb{index} vdd_load 0 sampler",
            f"Cload_q{index} load_q{index} 0 8f",
            f"Cload_qb{index} load_qb{index} 0 8f",
        ]
    if instances < SAMPLERS:
        others = (SAMPLERS - instances) * SAMPLER_INPUT_CAPACITANCE
        lines += [f"XCload_p {positive} 0 cparasitic c={others:.4e}", f"XCload_n {negative} 0 cparasitic c={others:.4e}"]
    return lines


def front_end_lines(vdd, code, sources, lumped=False):
    levels = equaliser_levels(code, vdd)
    loads = sampler_loads("smp_p", "smp_n", vdd, 1) if lumped else sampler_loads("smp_p", "smp_n", vdd)
    return sources + [
        "Rsp src_p padp 50",
        "Rsn src_n padn 50",
        f"Vdd vdd 0 {vdd}",
        "Xterm padp padn vdd 0 rx_term",
        "Xafe padp padn smp_p smp_n ctle0 ctle1 vga0 0 vdd 0 afe",
        "XCw_smp_p smp_p 0 cparasitic c=30f",
        "XCw_smp_n smp_n 0 cparasitic c=30f",
        *loads,
        *(f"V{name} {name} 0 {level}" for name, level in levels.items()),
    ]


# AFE small signal

def afe_transfer(folder, vdd):
    """Sampler-input response per 1 V differential open-circuit source, one AC sweep per code."""
    deck = ["* Gustrel AFE response per equaliser code", header_lines()]
    deck += front_end_lines(vdd, 0, ["Vsp src_p 0 dc 0.6 ac 0.5", "Vsn src_n 0 dc 0.6 ac -0.5"])
    deck += [".control", "set wr_singlescale", "set wr_vecnames", "op",
             "let common_mode = (v(smp_p) + v(smp_n)) / 2", "let output_offset = v(smp_p) - v(smp_n)",
             "print common_mode output_offset"]
    for code in CODES:
        for name, level in equaliser_levels(code, vdd).items():
            deck.append(f"alter v{name} dc = {level}")
        deck += [
            f"ac lin {HARMONICS} {BASE_FREQUENCY:.9e} {HARMONICS * BASE_FREQUENCY:.9e}",
            "let hr = real(v(smp_p) - v(smp_n))",
            "let hi = imag(v(smp_p) - v(smp_n))",
            f"wrdata afe_code{code}.txt hr hi",
        ]
    deck += [".endc", ".end", ""]
    log = run_ngspice(folder, "afe_ac.sp", "\n".join(deck))
    text = log.read_text()
    frequency = BASE_FREQUENCY * np.arange(1, HARMONICS + 1)
    transfer = {code: read_sweep(folder / f"afe_code{code}.txt", frequency) for code in CODES}
    return frequency, transfer, operating_value(text, "common_mode")


def read_sweep(path, frequency):
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise CharacterisationError(f"{path}: no AC sweep: {error}") from error
    if table.shape != (len(frequency), 3) or not np.allclose(table[:, 0], frequency, rtol=1e-6):
        raise CharacterisationError(f"{path}: not a complete sweep of {len(frequency)} points")
    if not np.all(np.isfinite(table)):
        raise CharacterisationError(f"{path}: a point is not a finite number")
    return table[:, 1] + 1j * table[:, 2]


def gain_db(frequency, transfer, at):
    return float(20 * np.log10(np.abs(np.interp(at, frequency, transfer.real) + 1j * np.interp(at, frequency, transfer.imag))))


# AFE large signal

def source_wave(bits, times, swing=2 * TX_SWING):
    """Differential open-circuit source: 0 V until TX_START, then NRZ bits with linear edges."""
    level = np.zeros_like(times)
    previous = 0.0
    for index, bit in enumerate(bits):
        target = swing * (1 if bit else -1)
        start = TX_START + index * UI
        ramp = np.clip((times - start) / TX_EDGE, 0.0, 1.0)
        level = np.where(times >= start, previous + (target - previous) * ramp, level)
        previous = target
    end = TX_START + len(bits) * UI + IDLE_AFTER
    ramp = np.clip((times - end) / TX_EDGE, 0.0, 1.0)
    return np.where(times >= end, previous * (1 - ramp), level)


def linear_response(frequency, transfer, bits, times):
    """The AC sweep's prediction of the output for the source wave, on a periodic grid of one 1/f0."""
    period = 1.0 / frequency[0]
    if times[-1] >= period:
        raise CharacterisationError("the transient is longer than the AC grid's period")
    points = 16 * len(frequency)
    grid = np.arange(points) * period / points
    spectrum = np.fft.rfft(source_wave(bits, grid))
    response = np.zeros(len(spectrum), dtype=complex)
    response[1:len(frequency) + 1] = transfer
    wave = np.fft.irfft(spectrum * response, points)
    return np.interp(times, grid, wave)


def transition_delay(times, reference, delayed, start, level=0.0, expected=0.0):
    """Mean delay of each reference crossing to the delayed wave's nearest crossing the same
    way, within half a UI of the expected delay."""
    differences = []
    for rising in (True, False):
        first = measure.crossings(times, reference, level, rising)
        second = measure.crossings(times, delayed, level, rising)
        first = first[(first > start) & (first < times[-1] - UI)]
        for moment in first:
            near = second[np.abs(second - moment - expected) < UI / 2]
            if len(near) == 0:
                raise CharacterisationError(f"no crossing near the reference crossing at {moment * 1e9:.3f} ns")
            differences.append(near[np.argmin(np.abs(near - moment))] - moment)
    if not differences:
        raise CharacterisationError("the reference wave has no crossing to match")
    return float(np.mean(differences))


def correlation_lag(times, reference, delayed, window, span=100e-12, resolution=0.5e-12, centre=0.0):
    """Lag of the delayed wave behind the reference that best matches their shapes in the
    window, searched over centre +- span."""
    lags = centre + np.arange(-span, span + resolution / 2, resolution)
    grid = np.arange(times[window][0], times[window][-1], resolution)
    target = np.interp(grid, times, delayed)
    scores = []
    for lag in lags:
        shifted = np.interp(grid - lag, times, reference)
        norm = np.linalg.norm(shifted)
        if norm <= 0:
            raise CharacterisationError("the reference wave is flat in the window")
        scores.append(np.dot(shifted, target) / norm)     # normalised: no pull towards more energy
    best = int(np.argmax(scores))
    if best in (0, len(lags) - 1):
        raise CharacterisationError("the best lag lies at the end of the search span")
    return float(lags[best])


def tanh_level(linear, actual):
    """Saturation level A of actual = A tanh(linear / A), by least squares."""
    peak = np.max(np.abs(actual))
    if peak <= 0 or np.max(np.abs(linear)) <= 0:
        raise CharacterisationError("a flat waveform has no compression level")

    def error(level):
        return np.sum((level * np.tanh(linear / level) - actual) ** 2)

    fit = optimize.minimize_scalar(error, bounds=(0.5 * peak, 50 * peak), method="bounded")
    return float(fit.x)


def afe_large_signal(folder, vdd, frequency, transfer):
    """Delay and compression of the AFE driven at full swing, one transient per code from its operating point.

    One real sampler loads the AFE here and the other seven are their input capacitance, which
    cuts the transient's CPU by about four.
    """
    stop = TX_START + len(LARGE_SIGNAL_BITS) * UI + 0.3e-9
    sources = [f"Vsp src_p 0 pwl({transmitter_pwl(LARGE_SIGNAL_BITS, +1, IDLE_AFTER)})",
               f"Vsn src_n 0 pwl({transmitter_pwl(LARGE_SIGNAL_BITS, -1, IDLE_AFTER)})"]
    deck = ["* Gustrel AFE at full swing", header_lines()] + front_end_lines(vdd, 0, sources, lumped=True)
    probes = ["v(smp_p)", "v(smp_n)", "v(xafe.vbias)"]
    deck += [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(probes)]
    for code in LARGE_SIGNAL_CODES:
        for name, level in equaliser_levels(code, vdd).items():
            deck.append(f"alter v{name} dc = {level}")
        deck += [f"tran 2p {stop:.6e} 0 {LARGE_SIGNAL_MAX_STEP:.3e}", f"wrdata afe_swing{code}.txt " + " ".join(probes)]
    deck += [".endc", ".end", ""]
    run_ngspice(folder, "afe_swing.sp", "\n".join(deck))

    result = {"codes": list(LARGE_SIGNAL_CODES), "delay_ps": {}, "small_signal_delay_ps": {}, "excess_delay_ps": {},
              "compression": {"tanh_level_mv": {}, "fit_rms_mv": {}, "peak_mv": {}, "linear_peak_mv": {}}}
    for code in LARGE_SIGNAL_CODES:
        table = measure.read_table(folder / f"afe_swing{code}.txt", probes)
        times = table["time"]
        output = table["v(smp_p)"] - table["v(smp_n)"]
        check_idle(times, {"output": output, "common mode": (table["v(smp_p)"] + table["v(smp_n)"]) / 2,
                           "vbias": table["v(xafe.vbias)"]}, 0.1e-9, TX_START, f"AFE at code {code}")
        source = source_wave(LARGE_SIGNAL_BITS, times)
        linear = linear_response(frequency, transfer[code], LARGE_SIGNAL_BITS, times)
        window = times > TX_START + 2 * UI
        # The AFE's delay may pass half a UI at the slow corner, so each crossing is matched
        # around the delay that best aligns the output with the source (0 to 1 UI).
        coarse = correlation_lag(times, source, output, window, span=UI / 2, resolution=1e-12, centre=UI / 2)
        large = transition_delay(times, source, output, TX_START, expected=coarse)
        # The excess delay is the lag of the actual output behind the AC sweep's prediction
        # that best matches their shapes. Matching the prediction's own crossings to the
        # source's does not serve at the highest code: the extracted AFE peaks enough there
        # (18.5 dB at tt) to move a crossing of the prediction by more than half a UI.
        excess = correlation_lag(times, linear, output, window)
        aligned = np.interp(times - excess, times, linear)
        key = str(code)
        result["delay_ps"][key] = large * 1e12
        result["small_signal_delay_ps"][key] = (large - excess) * 1e12
        result["excess_delay_ps"][key] = excess * 1e12
        level = tanh_level(aligned[window], output[window])
        result["compression"]["tanh_level_mv"][key] = level * 1e3
        fit_error = level * np.tanh(aligned[window] / level) - output[window]
        result["compression"]["fit_rms_mv"][key] = float(np.sqrt(np.mean(fit_error ** 2))) * 1e3
        result["compression"]["peak_mv"][key] = float(np.max(np.abs(output[window]))) * 1e3
        result["compression"]["linear_peak_mv"][key] = float(np.max(np.abs(linear[window]))) * 1e3
    return result


def check_idle(times, signals, start, stop, what):
    """Fail unless every signal stays within BIAS_TOLERANCE between start and stop."""
    window = (times >= start) & (times <= stop)
    if np.count_nonzero(window) < 2:
        raise CharacterisationError(f"{what}: no samples in the idle window")
    for name, wave in signals.items():
        spread = float(np.ptp(wave[window]))
        if spread > BIAS_TOLERANCE:
            raise CharacterisationError(f"{what}: {name} moved {spread * 1e3:.2f} mV while idle")


# sampler

def sampler_deck(title, vdd, common_mode, differential_pwl, trim, cycles, extra=()):
    magnitude, sign = abs(trim), 1 if trim > 0 else 0
    stop = SAMPLER_CLOCK_START + cycles * CLOCK_PERIOD
    width = CLOCK_PERIOD / 2 - CLOCK_EDGE
    lines = [
        title,
        header_lines(),
        f"Vdd vdd 0 {vdd}",
        f"Vclk clk_src 0 pulse(0 {vdd} {SAMPLER_CLOCK_START:.6e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {width:.6e} {CLOCK_PERIOD:.6e})",
        "Rclk clk_src clk 50",
        f"Vcm cm 0 {common_mode:.6f}",
        f"Bdp inp_src cm v = 0.5 * v(diff)",
        f"Bdn inn_src cm v = -0.5 * v(diff)",
        f"Vdiff diff 0 pwl({differential_pwl})",
        "Rinp inp_src inp 50",
        "Rinn inn_src inn 50",
        "Iib vdd ib 10u",
    ]
    lines += [f"Vt{bit} t{bit} 0 {level * vdd}" for bit, level in enumerate(bits_of(magnitude, 6))]
    lines += [
        f"Vts ts 0 {sign * vdd}",
        "X1 inp inn clk t0 t1 t2 t3 t4 t5 ts ib q qb vdd 0 sampler",
        "Cq q 0 8f", "Cqb qb 0 8f",
    ]
    lines += list(extra)
    return lines, stop


SAMPLER_PROBES = ["v(clk)", "v(x1.xm)", "v(x1.xp)", "v(q)", "v(x1.xtrim.vcas)", "v(ib)"]


def read_instants(times, clock, minus, plus, vdd, level):
    """Clock mid-rail rising crossings, and the first time after each that the StrongARM's common mode falls to level."""
    edges = measure.crossings(times, clock, vdd / 2, rising=True)
    common = (minus + plus) / 2
    falls = measure.crossings(times, common, level, rising=False)
    delays = []
    for edge in edges:
        after = falls[(falls > edge) & (falls < edge + CLOCK_PERIOD / 2)]
        if len(after) == 0:
            raise CharacterisationError(f"the StrongARM did not evaluate after the clock edge at {edge * 1e9:.3f} ns")
        delays.append(after[0] - edge)
    return edges, np.array(delays)


def impulse_centroid(positions, response):
    """Centroid and equivalent width of a sampled impulse sensitivity (positive lobe)."""
    positions = np.asarray(positions, dtype=float)
    response = np.asarray(response, dtype=float)
    if len(positions) != len(response) or len(positions) < 3:
        raise CharacterisationError("the impulse sensitivity needs matching positions and responses")
    if not np.all(np.isfinite(response)):
        raise CharacterisationError("the impulse sensitivity holds a non-finite value")
    weight = np.clip(response, 0.0, None)
    if weight.max() <= 0:
        raise CharacterisationError("no pulse position moved the decision the right way")
    weight[weight < 0.15 * weight.max()] = 0.0
    if weight[0] > 0.2 * weight.max() or weight[-1] > 0.2 * weight.max():
        raise CharacterisationError("the pulse positions do not cover the sampler's aperture")
    step = np.gradient(positions)
    centroid = float(np.sum(positions * weight * step) / np.sum(weight * step))
    width = float(np.sum(weight * step) / weight.max())
    return centroid, width


def aperture_pwl(positions, clock_times):
    """A differential pulse at each position after its own clock edge, one per cycle."""
    amplitude = APERTURE_PULSE_MV * 1e-3
    points = [(0.0, 0.0)]
    for position, clock in zip(positions, clock_times):
        start = clock + position - APERTURE_PULSE_FLAT / 2 - APERTURE_PULSE_EDGE
        points += [(start, 0.0), (start + APERTURE_PULSE_EDGE, amplitude),
                   (start + APERTURE_PULSE_EDGE + APERTURE_PULSE_FLAT, amplitude),
                   (start + 2 * APERTURE_PULSE_EDGE + APERTURE_PULSE_FLAT, 0.0)]
    return " ".join(f"{moment:.6e} {value:.6f}" for moment, value in points)


def sampler_aperture(folder, vdd, common_mode):
    """Impulse sensitivity: one narrow pulse a cycle, stepped across the clock edge, read on the StrongARM's outputs."""
    quiet = 2
    cycles = quiet + len(APERTURE_POSITIONS) + quiet
    # the clock source's mid-rail time; the measured crossing at the pin is used for the result
    nominal = SAMPLER_CLOCK_START + CLOCK_EDGE / 2 + np.arange(cycles) * CLOCK_PERIOD
    pulsed = nominal[quiet:quiet + len(APERTURE_POSITIONS)]
    lines, stop = sampler_deck("* Gustrel sampler impulse sensitivity", vdd, common_mode,
                               aperture_pwl(APERTURE_POSITIONS, pulsed), 0, cycles)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(SAMPLER_PROBES),
              f"tran 1p {stop:.6e} 0 {SAMPLER_MAX_STEP:.3e}", "wrdata aperture.txt " + " ".join(SAMPLER_PROBES), ".endc", ".end", ""]
    run_ngspice(folder, "aperture.sp", "\n".join(lines))
    table = measure.read_table(folder / "aperture.txt", SAMPLER_PROBES)
    times = table["time"]
    check_idle(times, {"vcas": table["v(x1.xtrim.vcas)"], "ib": table["v(ib)"]}, 0.1e-9, SAMPLER_CLOCK_START, "aperture bench")
    check_bias_drift(table, SAMPLER_CLOCK_START - 0.1e-9, stop - 0.05e-9, "aperture bench")

    level = vdd - READ_DROP
    edges, delays = read_instants(times, table["v(clk)"], table["v(x1.xm)"], table["v(x1.xp)"], vdd, level)
    if len(edges) != cycles:
        raise CharacterisationError(f"aperture bench: {len(edges)} clock edges, expected {cycles}")
    read_delay = float(np.median(delays[:quiet]))
    differential = table["v(x1.xp)"] - table["v(x1.xm)"]
    reads = np.interp(edges + read_delay, times, differential)
    # The StrongARM remembers its last decision by a few mV at the read, so the quiet cycles
    # alternate. The pulse is made large enough that this memory stays small against it.
    baseline = np.concatenate([reads[:quiet], reads[-quiet:]])
    response = reads[quiet:quiet + len(APERTURE_POSITIONS)] - baseline.mean()
    if np.ptp(baseline) > 0.35 * response.max():
        raise CharacterisationError(f"aperture bench: the quiet cycles read {np.ptp(baseline) * 1e3:.2f} mV apart, "
                                    f"against a peak response of {response.max() * 1e3:.2f} mV")
    positions = pulsed + APERTURE_POSITIONS - edges[quiet:quiet + len(APERTURE_POSITIONS)]
    centroid, width = impulse_centroid(positions, response)
    return {"aperture_ps": centroid * 1e12, "aperture_width_ps": width * 1e12, "read_delay_ps": read_delay * 1e12,
            "positions_ps": (positions * 1e12).tolist(), "response_mv": (response * 1e3).tolist()}


def check_bias_drift(table, start, stop, what):
    times = table["time"]
    for name in ("v(x1.xtrim.vcas)", "v(ib)"):
        values = np.interp([start, stop], times, table[name])
        # the clock kicks these nodes; compare the same point in the cycle
        if abs(values[1] - values[0]) > BIAS_TOLERANCE:
            raise CharacterisationError(f"{what}: {name} drifted {abs(values[1] - values[0]) * 1e3:.2f} mV")


def decision_before_reset(times, clock, minus, plus, vdd):
    """Sign of the StrongARM's xp - xm just before reset in the one cycle of a decision run, and its size.

    q is not used, because near the threshold the StrongARM may not have resolved when
    the clock falls, and q then still moves or holds the previous bit.
    """
    rising = measure.crossings(times, clock, vdd / 2, rising=True)
    if len(rising) != 1:
        raise CharacterisationError(f"{len(rising)} rising clock edges, expected 1")
    falling = measure.crossings(times, clock, RESET_READ * vdd, rising=False)
    falling = falling[falling > rising[0]]
    if len(falling) == 0:
        raise CharacterisationError("the clock did not fall after its rising edge")
    read = falling[0]
    window = (times > rising[0]) & (times < read)
    common = (minus + plus) / 2
    if np.count_nonzero(window) == 0 or common[window].min() > vdd - READ_DROP:
        raise CharacterisationError("the StrongARM did not evaluate before the read")
    differential = float(np.interp(read, times, plus - minus))
    if not np.isfinite(differential):
        raise CharacterisationError("xp - xm is not a finite number at the read")
    return differential > 0, differential


def threshold_decisions(folder, vdd, common_mode, inputs, tag):
    """Decision of the first cycle after the operating point, for each (trim code, input) pair.

    Every pair gets its own operating point (alter and a fresh tran), so the DAC reference
    starts settled and no earlier decision is remembered.
    """
    lines, stop = sampler_deck("* Gustrel sampler decision per trim code", vdd, common_mode, "0 0", 0, 0.6,
                               extra=["Vguess guess 0 0", "Bdiff_total diff_total 0 v = v(diff) + v(guess)"])
    lines = [line.replace("v(diff)", "v(diff_total)") if line.startswith(("Bdp", "Bdn")) else line for line in lines]
    probes = ["v(clk)", "v(x1.xm)", "v(x1.xp)", "v(x1.xtrim.vcas)", "v(ib)"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(probes)]
    for index, (code, level) in enumerate(inputs):
        magnitude, sign = abs(code), 1 if code > 0 else 0
        lines += [f"alter vt{bit} dc = {value * vdd}" for bit, value in enumerate(bits_of(magnitude, 6))]
        lines += [f"alter vts dc = {sign * vdd}", f"alter vguess dc = {level:.6e}",
                  f"tran 2p {stop:.6e} 0 {SAMPLER_MAX_STEP:.3e}", f"wrdata decision_{tag}_{index}.txt " + " ".join(probes)]
    lines += [".endc", ".end", ""]
    run_ngspice(folder, f"decision_{tag}.sp", "\n".join(lines))

    decisions = []
    for index, (code, level) in enumerate(inputs):
        table = measure.read_table(folder / f"decision_{tag}_{index}.txt", probes)
        times = table["time"]
        check_idle(times, {"vcas": table["v(x1.xtrim.vcas)"], "ib": table["v(ib)"]}, 0.1e-9, SAMPLER_CLOCK_START,
                   f"trim {code}")
        try:
            one, _ = decision_before_reset(times, table["v(clk)"], table["v(x1.xm)"], table["v(x1.xp)"], vdd)
        except CharacterisationError as error:
            raise CharacterisationError(f"trim {code} at {level * 1e3:.2f} mV: {error}") from error
        decisions.append(one)
    return decisions


def bisect_thresholds(decide, guesses, span, steps):
    """Threshold per code by bisection, all codes together: decide(list of (code, input)) gives one decision each."""
    low = {code: guess - span for code, guess in guesses.items()}
    high = {code: guess + span for code, guess in guesses.items()}
    for _ in range(steps):
        middle = {code: (low[code] + high[code]) / 2 for code in guesses}
        for code, one in zip(guesses, decide([(code, middle[code]) for code in guesses])):
            if one:
                high[code] = middle[code]
            else:
                low[code] = middle[code]
    resolution = 2 * span / 2 ** steps
    for code, guess in guesses.items():
        # a search that never turned back ran into the end of its span
        if low[code] - (guess - span) < resolution or (guess + span) - high[code] < resolution:
            raise CharacterisationError(f"trim {code}: the threshold lies outside {guess * 1e3:.1f} +- {span * 1e3:.1f} mV")
    return {code: (low[code] + high[code]) / 2 for code in guesses}


def trim_thresholds(folder, vdd, common_mode):
    """Threshold at each trim code: a one above it, a zero below it."""
    guesses = {code: code * TRIM_GUESS_MV * 1e-3 for code in TRIM_CODES}
    calls = iter(range(100))

    def decide(inputs):
        return threshold_decisions(folder, vdd, common_mode, inputs, f"pass{next(calls)}")

    return search_thresholds(decide, guesses)


def search_thresholds(decide, guesses):
    """Bisection about the expected law, then once over the whole reach if a code fell outside it.

    The retry measures a DAC whose sign or offset is far from the expected one as it is,
    so that the model and the logic meet it as the lane would.
    """
    try:
        return bisect_thresholds(decide, guesses, TRIM_SPAN, TRIM_STEPS)
    except CharacterisationError:
        return bisect_thresholds(decide, {code: 0.0 for code in guesses}, WIDE_SPAN, WIDE_STEPS)


def trim_table(thresholds):
    """Threshold at every trim -63..63, linear between the measured codes."""
    codes = np.array(sorted(thresholds))
    if codes[0] != -63 or codes[-1] != 63:
        raise CharacterisationError("the trim table needs both ends measured")
    values = np.array([thresholds[code] for code in codes])
    steps = np.diff(values)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise CharacterisationError("the threshold is not monotonic in the trim code")
    return np.interp(np.arange(-63, 64), codes, values)


def threshold_pwl(levels):
    """One input level a cycle, switched while the clock is low."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        moment = SAMPLER_CLOCK_START + index * CLOCK_PERIOD - 0.25 * CLOCK_PERIOD
        points += [(moment, levels[index - 1]), (moment + 20e-12, levels[index])]
    return " ".join(f"{moment:.6e} {value:.6f}" for moment, value in points)


def clock_to_q_levels(offset):
    """Per amplitude: a large zero, the small one, a large one, the small zero."""
    levels = []
    for amplitude in CLOCK_TO_Q_MV:
        small = amplitude * 1e-3
        levels += [offset - CLOCK_TO_Q_PRESET, offset + small, offset + CLOCK_TO_Q_PRESET, offset - small]
    return levels


def clock_to_q(folder, vdd, common_mode, offset):
    """Clock-to-q at a few input levels about the offset."""
    levels = clock_to_q_levels(offset)
    lines, stop = sampler_deck("* Gustrel sampler clock to q", vdd, common_mode, threshold_pwl(levels), 0, len(levels))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(SAMPLER_PROBES),
              f"tran 1p {stop:.6e} 0 {SAMPLER_MAX_STEP:.3e}", "wrdata clock_to_q.txt " + " ".join(SAMPLER_PROBES), ".endc", ".end", ""]
    run_ngspice(folder, "clock_to_q.sp", "\n".join(lines))
    table = measure.read_table(folder / "clock_to_q.txt", SAMPLER_PROBES)
    return clock_to_q_delays(table["time"], table["v(clk)"], table["v(q)"], vdd)


def clock_to_q_delays(times, clock, q, vdd):
    """Mean clock-to-q per amplitude for both signs, or None where a small input left q unmoved for a whole cycle.

    Each small input follows a large one of the other sign, so q starts opposite the
    decision and a missed decision cannot pass as a quick one. At the slow corner the
    smallest inputs do not resolve before reset, which is a result, not a bench fault.
    """
    edges = measure.crossings(times, clock, vdd / 2, rising=True)
    cycles = 4 * len(CLOCK_TO_Q_MV)
    if len(edges) != cycles:
        raise CharacterisationError(f"clock-to-q bench: {len(edges)} clock edges, expected {cycles}")
    delays = {}
    for group, amplitude in enumerate(CLOCK_TO_Q_MV):
        both = []
        for cycle, rising in ((4 * group + 1, True), (4 * group + 3, False)):
            edge = edges[cycle]
            if (np.interp(edge, times, q) > vdd / 2) == rising:
                raise CharacterisationError(f"clock-to-q bench: the large input before {edge * 1e9:.3f} ns did not set q")
            moved = measure.crossings(times, q, vdd / 2, rising=rising)
            moved = moved[(moved > edge) & (moved < edge + CLOCK_PERIOD)]
            both.append(moved[0] - edge if len(moved) else None)
        if (both[0] is None) != (both[1] is None):
            raise CharacterisationError(f"clock-to-q bench: only one sign of {amplitude:g} mV resolved")
        delays[amplitude] = None if both[0] is None else float(np.mean(both))
    resolved = [amplitude for amplitude in CLOCK_TO_Q_MV if delays[amplitude] is not None]
    if len(resolved) < 2 or any(delays[amplitude] is None for amplitude in CLOCK_TO_Q_MV if amplitude > min(resolved)):
        raise CharacterisationError("clock-to-q bench: the resolved inputs are not the largest two or more")
    return delays


def regeneration(delays):
    """Time constant and intercept of clock-to-q = t0 + tau ln(1 mV / input), by least squares."""
    amplitudes = np.array(sorted(delays))
    values = np.array([delays[amplitude] for amplitude in amplitudes])
    if len(amplitudes) < 2:
        raise CharacterisationError("the regeneration fit needs two input levels")
    slope, intercept = np.polyfit(-np.log(amplitudes), values, 1)
    if slope <= 0:
        raise CharacterisationError("clock-to-q does not grow as the input falls")
    return float(slope), float(intercept)


def sensitivity_mv(delays):
    """Smallest input that still resolves before the clock falls and resets the StrongARM.

    The fit takes only the inputs whose q moved before the falling edge, because a
    decision that finishes in the latch after reset no longer follows the StrongARM's
    regeneration. An input that left q unmoved must lie below the result.
    """
    deadline = CLOCK_PERIOD / 2
    early = {amplitude: delay for amplitude, delay in delays.items() if delay is not None and delay < deadline}
    if len(early) < 2:
        raise CharacterisationError("fewer than two inputs resolved before the clock fell")
    tau, intercept = regeneration(early)
    sensitivity = float(np.exp(-(deadline - intercept) / tau))
    for amplitude, delay in delays.items():
        if delay is None and amplitude >= sensitivity:
            raise CharacterisationError(f"the regeneration fit puts the sensitivity at {sensitivity:.2f} mV, "
                                        f"but {amplitude:g} mV did not resolve")
    return sensitivity, tau


def sampler(folder, vdd, common_mode):
    result = sampler_aperture(folder, vdd, common_mode)
    thresholds = trim_thresholds(folder, vdd, common_mode)
    table = trim_table(thresholds)
    delays = clock_to_q(folder, vdd, common_mode, thresholds[0])
    sensitivity, tau = sensitivity_mv(delays)
    result.update({
        "sensitivity_mv": float(sensitivity),
        "regeneration_tau_ps": tau * 1e12,
        "clk_to_q_ps": float(delays[max(CLOCK_TO_Q_MV)] * 1e12),
        "clk_to_q_by_input_ps": {f"{amplitude:g}": None if delay is None else delay * 1e12
                                 for amplitude, delay in delays.items()},
        "offset_mv": float(thresholds[0] * 1e3),
        "trim_step_mv": float((table[-1] - table[0]) / 126 * 1e3),
        "trim_mv": (table * 1e3).tolist(),
        "trim_measured": {str(code): thresholds[code] * 1e3 for code in sorted(thresholds)},
        "trim_table_note": "linear between the measured codes",
    })
    return result


# interpolator

def pi_counts(corner):
    """Periods of the settling run and of each held code at the corner."""
    return PI_SETTLE_PERIODS.get(corner, PI_SLOW_SETTLE_PERIODS), PI_HOLD_PERIODS.get(corner, PI_SLOW_HOLD_PERIODS)


def pi_schedule(hold=PI_SLOW_HOLD_PERIODS):
    """Code on the Gray pins per clock period: the first code for PI_PREROLL_PERIODS, then each code in turn."""
    periods = [PI_CODES[0]] * PI_PREROLL_PERIODS
    for code in PI_CODES[1:]:
        periods += [code] * hold
    return periods


def gray_pwl(schedule, bit, vdd):
    """One Gray pin, switched a quarter period after each I clock rising edge with 60 ps edges."""
    values = [((gray(code) >> bit) & 1) * vdd for code in schedule]
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            moment = change_time(index)
            points += [(moment, values[index - 1]), (moment + CLOCK_EDGE, values[index])]
    return " ".join(f"{moment:.6e} {value:.3f}" for moment, value in points)


def change_time(index):
    return PI_CLOCK_START + index * CLOCK_PERIOD + CLOCK_PERIOD / 4


def pi_stop(schedule):
    return change_time(len(schedule)) + CLOCK_PERIOD / 4


PI_OUTPUTS = {"ph0": 0, "ph2": 16, "ph4": 32, "ph6": 48}


def decoder_levels(folder, vdd, code):
    """The decoder's sixteen weight outputs for one code, and every node of it as it stands inside the pi, from its own operating point with ideal Gray inputs."""
    lines = ["* Gustrel interpolator decoder at one code", header_lines(), f"Vdd vdd 0 {vdd}"]
    pins = []
    for bit, level in enumerate(bits_of(gray(code), 6)):
        lines += [f"Vg{bit} g{bit} 0 {level * vdd}", f"Vgb{bit} gb{bit} 0 {(1 - level) * vdd}"]
        pins += [f"g{bit}", f"gb{bit}"]
    weights = [f"wb{index}" for index in range(PI_WEIGHT_BITS)]
    lines.append("XD " + " ".join(pins + weights) + " vdd 0 pi_decode")
    lines += [".control", "set filetype=ascii", "op", "print " + " ".join(f"v({name})" for name in weights),
              f"write pi_decode{code}.raw", ".endc", ".end", ""]
    log = run_ngspice(folder, f"pi_decode{code}.sp", "\n".join(lines))
    text = log.read_text()
    levels = []
    for name in weights:
        value = operating_value(text, f"v({name})")
        if min(value, vdd - value) > 0.1 * vdd:
            raise CharacterisationError(f"decoder at code {code}: {name} sits at {value:.3f} V, not a logic level")
        levels.append(int(value > vdd / 2))
    state = {}
    for node, value in read_state(folder / f"pi_decode{code}.raw").items():
        if node.startswith(("xd.", "wb")):
            state["xpi." + node] = value
        elif re.fullmatch(r"gb?\d", node):
            state["xpi.gq" + node[1:]] = value
    return levels, state


def register_conditions(code, weights, vdd):
    """`.ic` lines that hold every register flop of the pi at its settled content for the code.

    A C2MOS flop leaves its master or its slave floating whenever the clock is static, which is
    why the pi finds no operating point. Forcing both nodes to the value the flop holds in a
    settled run gives it one, and the registers then load the same code on every edge.
    """
    gray_bits = bits_of(gray(code), 6)
    contents = {f"xpi.xg{bit}": level for bit, level in enumerate(gray_bits)}
    for register in ("xwi", "xwq"):
        contents.update({f"xpi.{register}.xf{index}": level for index, level in enumerate(weights)})
        contents[f"xpi.{register}.xfa"] = gray_bits[4]
        contents[f"xpi.{register}.xfb"] = gray_bits[5]
    conditions = []
    for flop, level in contents.items():
        conditions += [f"v({flop}.master)={(1 - level) * vdd:.3f}", f"v({flop}.slave)={level * vdd:.3f}"]
    return [".ic " + " ".join(conditions[start:start + 8]) for start in range(0, len(conditions), 8)]


def pi_clock_lines(vdd):
    """The four clock pins through 50 ohm. Both pairs are still flat at time zero, so a settled state read a whole number of periods into one transient is also a settled state at the start of the next."""
    width = CLOCK_PERIOD / 2 - CLOCK_EDGE
    lines = []
    for name, delay, invert in (("ckip", 0, False), ("ckin", 0, True), ("ckqp", UI, False), ("ckqn", UI, True)):
        low, high = (vdd, 0) if invert else (0, vdd)
        lines += [f"V{name} {name}_src 0 pulse({low} {high} {PI_CLOCK_START + delay:.6e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {width:.6e} {CLOCK_PERIOD:.6e})",
                  f"R{name} {name}_src {name} 50"]
    return lines


PI_INSTANCE = ("Xpi ckip ckin ckqp ckqn g0 g1 g2 g3 g4 g5 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 "
               "dk0 dk1 dk2 dk3 dk4 dk5 dk6 dk7 vdd 0 {cell}")


def pi_loads():
    lines = []
    for k in range(8):
        lines += [f"XCw_ph{k} ph{k} 0 cparasitic c=40f", f"XCw_dk{k} dk{k} 0 cparasitic c=60f"]
    return lines


def subcircuit_lines(netlist, name):
    """One subcircuit of a netlist, with continuation lines joined."""
    joined = []
    for line in netlist.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    inside, body = False, []
    for line in joined:
        words = line.lower().split()
        if words[:2] == [".subckt", name]:
            inside = True
        if inside:
            body.append(line)
        if inside and words[:1] == [".ends"]:
            return body
    raise CharacterisationError(f"no subcircuit {name} in the netlist")


PI_REGISTERS = re.compile(r"x(g\d|d|wi|wq)$")


def register_outputs(code, weights, vdd):
    """The weight registers' outputs inside the pi as they stand when the registers hold the code."""
    gray_bits = bits_of(gray(code), 6)
    levels = {}
    for index, level in enumerate(weights):
        levels[f"iwb{index}"] = levels[f"qwb{index}"] = level
        levels[f"iw{index}"] = levels[f"qw{index}"] = 1 - level
    levels.update(isa=gray_bits[4], isab=1 - gray_bits[4], isb=gray_bits[5], isbb=1 - gray_bits[5],
                  qsb=gray_bits[4], qsbb=1 - gray_bits[4], qsab=gray_bits[5], qsa=1 - gray_bits[5])
    return {name: level * vdd for name, level in levels.items()}


def clocked_path(netlist, outputs):
    """The pi without its registers and decoder, the register outputs held by sources at their levels."""
    body = subcircuit_lines(netlist, "pi")
    words = body[0].split()
    lines = [" ".join([words[0], "pi_clocked"] + words[2:])]
    for line in body[1:-1]:
        if line and PI_REGISTERS.match(line.split()[0].lower()):
            continue
        lines.append(line)
    lines += [f"Vhold_{name} {name} vss {level:.4f}" for name, level in outputs.items()]
    return lines + [".ends pi_clocked"]


def read_state(path):
    """Every node voltage at the last point of an ascii raw file, keyed by lower-case node name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CharacterisationError(f"no state file {path}: {error}") from error
    head, _, values = text.partition("Values:")
    names = []
    for line in head.partition("Variables:")[2].splitlines():
        words = line.split()
        if len(words) >= 3 and words[0].isdigit():
            names.append(words[1].lower())
    numbers = values.split()
    if not names or len(numbers) < len(names) + 1 or len(numbers) % (len(names) + 1):
        raise CharacterisationError(f"{path}: no complete point")
    state = {}
    for name, value in zip(names, numbers[-len(names):]):
        match = re.fullmatch(r"v\((.*)\)", name)
        node = match.group(1) if match else name
        if "#" not in node and node != "time" and "(" not in node:
            state[node] = float(value)
    return state


def settle_clocked_path(folder, vdd, code, weights, periods):
    """The clock receivers, mixers, taps and blenders run some periods at the code with the register outputs held, and their node voltages at the end become the start of the pi transient.

    Their line drivers and output stages do not complete a ramp within half a period at
    the slow corner, so an edge carries part of the previous one (about a quarter per
    period there) and a start from rails takes six periods to settle within 1 ps.
    """
    outputs = register_outputs(code, weights, vdd)
    stop = periods * CLOCK_PERIOD
    lines = ["* Gustrel interpolator clocked path settling at one code", header_lines(), f"Vdd vdd 0 {vdd}"]
    lines += clocked_path(Path(setting("SIGNOFF_NETLIST")).read_text(), outputs)
    lines += pi_clock_lines(vdd) + [f"Vg{bit} g{bit} 0 0" for bit in range(6)]
    lines += [PI_INSTANCE.format(cell="pi_clocked")] + pi_loads()
    probes = ["v(ckip)"] + [f"v({name})" for name in PI_OUTPUTS]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set filetype=ascii",
              f"tran {PI_MAX_STEP:.3e} {stop:.6e} 0 {PI_MAX_STEP:.3e}",
              "wrdata pi_settle.txt " + " ".join(probes), "write pi_settle.raw", ".endc", ".end", ""]
    run_ngspice(folder, "pi_settle.sp", "\n".join(lines))
    table = measure.read_table(folder / "pi_settle.txt", probes)
    drift = {}
    for name in PI_OUTPUTS:
        edges = measure.crossings(table["time"], table[f"v({name})"], vdd / 2, rising=True)
        if len(edges) < 2:
            raise CharacterisationError(f"settling the clocked path: {name} has fewer than two rising edges")
        drift[name] = float(edges[-1] - edges[-2] - CLOCK_PERIOD)
    state = read_state(folder / "pi_settle.raw")
    state.update({f"xpi.{name}": level for name, level in outputs.items()})
    return state, drift


def pi_phases(folder, vdd, corner):
    settle, hold = pi_counts(corner)
    schedule = pi_schedule(hold)
    stop = pi_stop(schedule)
    weights, decoder = decoder_levels(folder, vdd, schedule[0])
    state, drift = settle_clocked_path(folder, vdd, schedule[0], weights, settle)
    state.update(decoder)

    # Start from an operating point with every named node held, not from uic. The PSP
    # devices' internal nodes cannot be named in .ic, and at 0 V they moved the first edges
    # by up to 190 ps.
    lines = ["* Gustrel interpolator phase per code", header_lines(), f"Vdd vdd 0 {vdd}"]
    lines += register_conditions(schedule[0], weights, vdd)
    conditions = [f"v({node})={value:.5f}" for node, value in sorted(state.items())
                  if node not in ("vdd", "0") and not node.endswith("_src") and not node.startswith("g")]
    lines += [".ic " + " ".join(conditions[start:start + 8]) for start in range(0, len(conditions), 8)]
    lines += pi_clock_lines(vdd)
    for bit in range(6):
        lines += [f"Vg{bit} g{bit}_src 0 pwl({gray_pwl(schedule, bit, vdd)})", f"Rg{bit} g{bit}_src g{bit} 50"]
    lines += [PI_INSTANCE.format(cell="pi")] + pi_loads()
    probes = ["v(ckip)"] + [f"v({name})" for name in PI_OUTPUTS]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(probes),
              f"tran {PI_MAX_STEP:.3e} {stop:.6e} 0 {PI_MAX_STEP:.3e}",
              "wrdata pi_phase.txt " + " ".join(probes), ".endc", ".end", ""]
    run_ngspice(folder, "pi_phase.sp", "\n".join(lines))
    table = measure.read_table(folder / "pi_phase.txt", probes)
    return reduce_pi(table, schedule, vdd), drift


def reduce_pi(table, schedule, vdd):
    """Phase per code, from the last two edges of each output that still show the code, referred to the I clock.

    ph2, ph4 and ph6 come from the mixers that run 16, 32 and 48 codes ahead of ph0's,
    so each hold gives four codes. Both edges of a hold must be one period apart within
    PERIOD_TOLERANCE, which checks that the code had settled.
    """
    times = table["time"]
    clock = measure.crossings(times, table["v(ckip)"], vdd / 2, rising=True)
    if len(clock) < 2 or abs(np.diff(clock[-2:])[0] - CLOCK_PERIOD) > PERIOD_TOLERANCE:
        raise CharacterisationError("the I clock at the pin is not periodic")
    reference = clock[-1] % CLOCK_PERIOD
    # a code is read up to the moment its successor could first reach an output
    latency = PI_LATENCY_PERIODS * CLOCK_PERIOD
    ends = [change_time(index) + latency for index in range(1, len(schedule)) if schedule[index] != schedule[index - 1]]
    ends.append(pi_stop(schedule))
    holds = [schedule[0]] + [schedule[index] for index in range(1, len(schedule)) if schedule[index] != schedule[index - 1]]

    phases, sources = {}, {}
    step = CLOCK_PERIOD / PI_STEPS
    for name, offset in PI_OUTPUTS.items():
        edges = measure.crossings(times, table[f"v({name})"], vdd / 2, rising=True)
        previous = None
        for code, end in zip(holds, ends):
            before = edges[edges < end]
            if len(before) < 2:
                raise CharacterisationError(f"{name} has no two rising edges before {end * 1e9:.3f} ns")
            period = before[-1] - before[-2]
            if abs(period - CLOCK_PERIOD) > PERIOD_TOLERANCE:
                raise CharacterisationError(f"{name} at code {code}: period {period * 1e12:.2f} ps, not settled")
            target = (code + offset) % PI_STEPS
            phases[target] = (before[-1] - reference) % CLOCK_PERIOD
            sources[target] = name
            # an output still on the old code would pass the period check, so it must also move
            if previous is not None:
                moved = circular(phases[target] - phases[previous[0]])
                expected = (code - previous[1]) * step
                if abs(moved - expected) > PI_FOLLOW_STEPS * step:
                    raise CharacterisationError(f"{name} moved {moved * 1e12:.1f} ps from code {previous[1]} to {code}, "
                                                f"not about {expected * 1e12:.1f} ps")
            previous = (target, code)
    return phases, sources


def circular(difference, period=CLOCK_PERIOD):
    return (difference + period / 2) % period - period / 2


def unwrap_phases(codes, phases):
    """Phases made increasing with code, one turn of 1250 ps per 64 codes."""
    order = np.argsort(codes)
    codes = np.asarray(codes)[order]
    values = np.asarray(phases, dtype=float)[order]
    unwrapped = [values[0]]
    for index in range(1, len(values)):
        expected = unwrapped[-1] + (codes[index] - codes[index - 1]) * CLOCK_PERIOD / PI_STEPS
        unwrapped.append(expected + circular(values[index] - expected))
    return codes, np.array(unwrapped)


def pi_table(phases):
    """Phase at every code by interpolation between the measured codes, wrapping over 63 to 0, and the INL there."""
    codes, unwrapped = unwrap_phases(list(phases), list(phases.values()))
    step = CLOCK_PERIOD / PI_STEPS
    extended_codes = np.concatenate([codes, [codes[0] + PI_STEPS]])
    extended = np.concatenate([unwrapped, [unwrapped[0] + CLOCK_PERIOD]])
    if np.any(np.diff(extended) <= 0):
        raise CharacterisationError("the interpolator phase does not rise with code")
    every = np.arange(PI_STEPS)
    table = np.interp(every, extended_codes, extended)
    fit = np.polyfit(codes, unwrapped - codes * step, 0)[0]
    inl = unwrapped - (fit + codes * step)
    return every, table % CLOCK_PERIOD, codes, inl


# whole corner

def characterise(folder, vdd, corner):
    folder = Path(folder)
    write_spiceinit(folder)
    cpu = {}

    def timed(name, function, *args):
        before = child_cpu_seconds()
        value = function(*args)
        cpu[name] = child_cpu_seconds() - before
        return value

    frequency, transfer, common_mode = timed("afe_ac", afe_transfer, folder, vdd)
    large = timed("afe_swing", afe_large_signal, folder, vdd, frequency, transfer)
    sampled = timed("sampler", sampler, folder, vdd, common_mode)
    (phases, sources), settle_drift = timed("pi", pi_phases, folder, vdd, corner)
    every, table, measured, inl = pi_table(phases)

    return {
        "generator": "gustrel/characterise.py",
        "corner": corner,
        "vdd": vdd,
        "temp": float(os.environ.get("SIGNOFF_TEMP", "nan")),
        "frequency_hz": frequency.tolist(),
        "afe_transfer": {str(code): [[value.real, value.imag] for value in transfer[code]] for code in CODES},
        "afe_common_mode_v": common_mode,
        "afe_large_signal": large,
        "sampler": sampled,
        "pi": {
            "code": every.tolist(),
            "phase_ps": (table * 1e12).tolist(),
            "measured_code": measured.tolist(),
            "measured_phase_ps": [phases[code] * 1e12 for code in measured],
            "measured_output": [sources[code] for code in measured],
            "inl_ps": (inl * 1e12).tolist(),
            "step_ps": float((CLOCK_PERIOD / PI_STEPS) * 1e12),
            "max_step_ps": PI_MAX_STEP * 1e12,
            "settle_periods": pi_counts(corner)[0],
            "hold_periods": pi_counts(corner)[1],
            "settle_drift_ps": {name: value * 1e12 for name, value in settle_drift.items()},
        },
        "cpu_s": cpu,
    }


def save(result, path):
    Path(path).write_text(json.dumps(result, indent=1) + "\n")


ARRAYS = ("frequency_hz",)


def load(path):
    """The characterisation as a dict, with the AFE responses as complex arrays and tables as numpy arrays."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise CharacterisationError(f"{path}: not a characterisation: {error}") from error
    for key in ("corner", "frequency_hz", "afe_transfer", "afe_large_signal", "sampler", "pi"):
        if key not in data:
            raise CharacterisationError(f"{path}: no {key}")
    frequency = np.asarray(data["frequency_hz"], dtype=float)
    transfer = {}
    for code in map(str, CODES):
        values = np.asarray(data["afe_transfer"].get(code, []), dtype=float)
        if values.shape != (len(frequency), 2):
            raise CharacterisationError(f"{path}: AFE response of code {code} does not match the frequency grid")
        transfer[code] = values[:, 0] + 1j * values[:, 1]
    data["frequency_hz"] = frequency
    data["afe_transfer"] = transfer
    data["sampler"]["trim_mv"] = np.asarray(data["sampler"]["trim_mv"], dtype=float)
    if data["sampler"]["trim_mv"].shape != (127,):
        raise CharacterisationError(f"{path}: the trim table does not hold 127 codes")
    for key in ("code", "phase_ps", "measured_code", "measured_phase_ps", "inl_ps"):
        data["pi"][key] = np.asarray(data["pi"][key], dtype=float)
    if data["pi"]["code"].shape != data["pi"]["phase_ps"].shape:
        raise CharacterisationError(f"{path}: interpolator codes and phases differ in length")
    return data


def figures(result):
    frequency = np.asarray(result["frequency_hz"])
    transfer = {int(code): np.asarray(values)[:, 0] + 1j * np.asarray(values)[:, 1]
                for code, values in result["afe_transfer"].items()}
    lines = {
        "aperture_ps": result["sampler"]["aperture_ps"],
        "aperture_width_ps": result["sampler"]["aperture_width_ps"],
        "trim_step_mv": result["sampler"]["trim_step_mv"],
        "trim_63_mv": result["sampler"]["trim_mv"][-1],
        "offset_mv": result["sampler"]["offset_mv"],
        "clk_to_q_ps": result["sampler"]["clk_to_q_ps"],
        "pi_step_ps": float(np.mean(np.diff(np.unwrap(np.asarray(result["pi"]["measured_phase_ps"]) * 2 * np.pi / 1250)))
                            * 1250 / (2 * np.pi) / np.mean(np.diff(result["pi"]["measured_code"]))),
        "pi_inl_ps": float(np.max(np.abs(result["pi"]["inl_ps"]))),
    }
    for code in (0, 7):
        low = gain_db(frequency, transfer[code], frequency[0] * 4)
        lines[f"afe_gain_code{code}_db"] = gain_db(frequency, transfer[code], 1.6e9)
        lines[f"afe_boost_code{code}_db"] = lines[f"afe_gain_code{code}_db"] - low
        lines[f"afe_delay_code{code}_ps"] = result["afe_large_signal"]["delay_ps"].get(str(code), float("nan"))
    lines["char_cpu_s"] = sum(result["cpu_s"].values())
    return lines


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    corner = setting("SIGNOFF_CORNER")
    result = characterise(folder, vdd, corner)
    result["run"] = f"signoff sim signoff/lane.toml characterise --corner {corner}, {netlist_source()}"
    save(result, folder / "characterisation.json")
    for name, value in figures(result).items():
        print(f"{name} = {value:.6g}")
    for name, value in result["cpu_s"].items():
        print(f"cpu_{name}_s = {value:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, CharacterisationError, OSError) as error:
        print(f"characterisation failed: {error}", file=sys.stderr)
        sys.exit(1)
