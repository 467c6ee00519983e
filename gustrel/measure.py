"""Measurements of the transistor lane: waveform table, bit compare, eye, latency and power."""

import numpy as np
from scipy import signal

from gustrel.prbs import PERIOD


class MeasurementError(RuntimeError):
    """A waveform or figure that the lane bench needs is missing or unreadable."""


# waveform table

def read_table(path, names):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames), keyed by vector name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"no waveform file {path}: {error}") from error
    if not header or header[0] != "time":
        raise MeasurementError(f"{path}: no 'time' header line")
    if not rows:
        raise MeasurementError(f"{path}: no samples")
    if any(len(row) != len(header) for row in rows):
        raise MeasurementError(f"{path}: a row has a different number of columns than the header")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path}: unparsed number: {error}") from error
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a sample is not a finite number")
    table = {"time": data[:, 0]}
    lower = [name.lower() for name in header]
    for name in names:
        if name.lower() not in lower:
            raise MeasurementError(f"{path}: vector {name} is missing")
        table[name] = data[:, lower.index(name.lower())]
    if np.any(np.diff(table["time"]) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return table


# edges and sampling

def crossings(time, voltage, level, rising=True):
    """Times where the voltage crosses the level in one direction, by linear interpolation."""
    above = voltage >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = voltage[index], voltage[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def logic_levels(time, signals, instants, threshold):
    """Each signal's logic level at each instant: an array of shape (instants, signals)."""
    values = np.array([np.interp(instants, time, signal) for signal in signals]).T
    return (values > threshold).astype(np.uint8)


# bit compare

def align_prbs(received, pattern, run=20):
    """Offset and start of the sent bits in the received stream.

    Received bit r is compared with sent bit n = r - start. The offset modulo the
    pattern period comes from the fewest errors over the whole stream. The start is
    the offset's copy at or just before the first run of matching bits, so the idle
    time before the data (where the decisions are constant) fixes the whole period.
    """
    received = np.asarray(received, dtype=np.uint8)
    period = len(pattern)
    if len(received) < period + run:
        raise MeasurementError(f"only {len(received)} received bits, too few to align a {period}-bit pattern")
    index = np.arange(len(received))
    errors = [np.count_nonzero(received != pattern[(index - shift) % period]) for shift in range(period)]
    shift = int(np.argmin(errors))
    match = received == pattern[(index - shift) % period]
    first_run = None
    for r in range(len(received) - run + 1):
        if match[r:r + run].all():
            first_run = r
            break
    if first_run is None:
        raise MeasurementError(f"no run of {run} matching bits: the received stream does not carry the pattern")
    # PRBS7's longest run is 7, so constant idle decisions match at most 7 bits before the true start
    start = shift + period * int(np.floor((first_run + 8 - shift) / period))
    return start


def compare_bits(received, sent, start, first):
    """Errors and count of bits compared, from received bit `first` onwards, sent bit n = r - start."""
    received = np.asarray(received, dtype=np.uint8)
    sent = np.asarray(sent, dtype=np.uint8)
    rows = np.arange(first, len(received))
    rows = rows[(rows - start >= 0) & (rows - start < len(sent))]
    if len(rows) == 0:
        raise MeasurementError("no received bit lies inside the sent sequence")
    errors = int(np.count_nonzero(received[rows] != sent[rows - start]))
    return errors, len(rows)


# eye

def bit_shift(instants, values, sent, start_time, unit_interval, max_shift):
    """Whole-UI delay from the transmitter to the sampling instants, by correlation."""
    levels = 2.0 * np.asarray(sent, dtype=float) - 1.0
    slots = np.round((np.asarray(instants) - start_time) / unit_interval).astype(int)
    best, best_score = None, -np.inf
    for shift in range(max_shift):
        index = slots - shift
        valid = (index >= 0) & (index < len(levels))
        if np.count_nonzero(valid) < len(slots) // 2:
            continue
        score = np.mean(values[valid] * levels[index[valid]])
        if score > best_score:
            best, best_score = shift, score
    if best is None:
        raise MeasurementError("the sampling instants do not overlap the sent bits")
    return best


def eye_height(values, bits):
    """Vertical opening: the lowest sample of a one less the highest sample of a zero."""
    values = np.asarray(values, dtype=float)
    bits = np.asarray(bits, dtype=np.uint8)
    ones, zeros = values[bits == 1], values[bits == 0]
    if len(ones) == 0 or len(zeros) == 0:
        raise MeasurementError("the eye needs samples of both ones and zeros")
    return float(ones.min() - zeros.max())


def periodic_eye(wave, pattern, samples_per_ui):
    """Best eye of a periodic pattern's waveform: height, and the samples from a bit's start to its best instant.

    The waveform's delay behind the bits comes from their cross-correlation; the eye is
    then scanned over offsets from half a UI before to half a UI after that delay.
    """
    pattern = np.asarray(pattern, dtype=np.uint8)
    if len(wave) != len(pattern) * samples_per_ui:
        raise MeasurementError(f"a periodic waveform of {len(wave)} samples is not {len(pattern)} bits of {samples_per_ui}")
    bits_wave = np.repeat(2.0 * pattern - 1.0, samples_per_ui)
    correlation = np.fft.irfft(np.conj(np.fft.rfft(bits_wave)) * np.fft.rfft(wave), len(wave))
    delay = int(np.argmax(correlation))
    best = None
    for offset in range(delay - samples_per_ui // 2, delay + samples_per_ui + samples_per_ui // 2):
        values = wave[(np.arange(len(pattern)) * samples_per_ui + offset) % len(wave)]
        height = values[pattern == 1].min() - values[pattern == 0].max()
        if best is None or height > best[0]:
            best = (height, offset)
    return float(best[0]), best[1]


# latency

def register_times(falling_edges, rising_edges, word_times):
    """Time at which each word reaches the 32-bit output register.

    The gearbox keeps the word seen at a clk100 falling edge as the older half and writes
    both halves at the next rising edge; a word seen at a rising edge is written there.
    """
    rising_edges = np.asarray(rising_edges)
    result = []
    for time in word_times:
        if np.any(np.isclose(rising_edges, time, atol=1e-15)):
            result.append(time)
            continue
        if not np.any(np.isclose(falling_edges, time, atol=1e-15)):
            raise MeasurementError(f"word at {time:.4e} s is at no clk100 edge")
        later = rising_edges[rising_edges > time]
        if len(later) == 0:
            result.append(np.nan)
        else:
            result.append(later[0])
    return np.array(result)


def channel_delay(time, source, received, max_delay, step):
    """Delay of the received waveform behind the source, by cross-correlation on a uniform grid."""
    grid = np.arange(time[0], time[-1], step)
    a = np.interp(grid, time, source)
    b = np.interp(grid, time, received)
    a = a - a.mean()
    b = b - b.mean()
    lags = np.arange(int(max_delay / step))
    if len(lags) == 0 or len(grid) <= lags[-1]:
        raise MeasurementError("the record is shorter than the delay search")
    norm = np.linalg.norm(a) * np.linalg.norm(b)
    if norm == 0:
        raise MeasurementError("a waveform of the delay search is flat")
    full = signal.correlate(b, a, mode="full", method="fft")
    scores = full[len(a) - 1 + lags] / norm
    best = int(np.argmax(scores))
    if scores[best] < 0.3:
        raise MeasurementError(f"the received waveform does not follow the source (correlation {scores[best]:.2f})")
    return float(lags[best] * step)


# sampling phase

def wrap(value, period):
    """Value folded into -period/2 .. period/2."""
    return (np.asarray(value, dtype=float) + period / 2) % period - period / 2


def circular_mean(values, period):
    angle = 2 * np.pi * np.asarray(values, dtype=float) / period
    return float(np.angle(np.mean(np.exp(1j * angle))) * period / (2 * np.pi))


def phase_error(instants, origin, model, period, limit):
    """Mean phase of the instants after the origin less the model's, and the spread of each clock's own mean.

    `instants` holds one array per clock. Each difference is folded into +-period/2 and
    the mean is taken on the circle, so that differences near half a period do not
    cancel. Differences that spread more than `limit` peak to peak raise.
    """
    if len(instants) == 0 or any(len(clock) == 0 for clock in instants):
        raise MeasurementError("a clock has no sampling instant in the window")
    offsets = [wrap(np.asarray(clock, dtype=float) - origin - model, period) for clock in instants]
    mean = circular_mean(np.concatenate(offsets), period)
    around = [wrap(offset - mean, period) for offset in offsets]
    spread = np.ptp(np.concatenate(around))
    if spread > limit:
        raise MeasurementError(f"the sampling instants spread {spread * 1e12:.1f} ps peak to peak, "
                               f"more than {limit * 1e12:.1f} ps")
    means = [float(np.mean(offset)) for offset in around]
    return mean, max(means) - min(means)


# edge votes

def sampler_decisions(time, clock, output, threshold):
    """A sampler's decision at each rising clock edge: its latched output just before the next edge."""
    edges = crossings(time, clock, threshold, rising=True)
    if len(edges) < 2:
        raise MeasurementError("the sampler clock has fewer than two rising edges")
    levels = (np.interp(edges[1:] - 10e-12, time, output) > threshold).astype(np.uint8)
    return edges[:-1], levels


def interleave(data_times, data_bits, edge_times, edge_bits):
    """Data decisions in time order, each with the edge decision taken after it and before the next.

    Returns the data bits and, for each, the following edge bit; a data bit with no edge
    sample before the next data bit raises.
    """
    order = np.argsort(data_times)
    data_times, data_bits = np.asarray(data_times)[order], np.asarray(data_bits)[order]
    order = np.argsort(edge_times)
    edge_times, edge_bits = np.asarray(edge_times)[order], np.asarray(edge_bits)[order]
    following = np.searchsorted(edge_times, data_times[:-1], side="right")
    keep = following < len(edge_times)
    following = following[keep]
    if np.any(edge_times[following] >= data_times[1:][keep]):
        raise MeasurementError("an edge sample does not lie between two data samples")
    return data_bits[:-1][keep], edge_bits[following]


def early_late(data, edges, symmetric=True):
    """Bang-bang votes of edge sample r between data bits r and r+1.

    An edge sample equal to the bit before the transition was taken before it, so the
    clock is early; equal to the bit after, late. With `symmetric`, only 0011 and 1100.
    """
    data = np.asarray(data, dtype=np.uint8)
    edges = np.asarray(edges, dtype=np.uint8)
    early = late = 0
    for r in range(1, len(data) - 2):
        if data[r] == data[r + 1]:
            continue
        if symmetric and not (data[r - 1] == data[r] and data[r + 1] == data[r + 2]):
            continue
        if edges[r] == data[r]:
            early += 1
        else:
            late += 1
    return early, late


def edge_balance(time, differential, data_instants, data_bits, edge_instants):
    """Median edge instant less the input's zero crossing, over the transitions that `early_late` counts.

    Each crossing is the one between the two data instants around the edge. Returns the
    median and the count of transitions; positive means the edge samples come after the
    crossing. The data bits are the lane's own decisions, so a transition whose input does
    not cross zero in its direction, or crosses more than once, has no single crossing to
    measure against and raises.
    """
    data_instants = np.asarray(data_instants, dtype=float)
    data_bits = np.asarray(data_bits, dtype=np.uint8)
    edge_instants = np.asarray(edge_instants, dtype=float)
    if len(data_instants) < 4 or len(edge_instants) == 0:
        raise MeasurementError("too few data or edge instants for an edge balance")
    data_index, edge_index = interleave(data_instants, np.arange(len(data_instants)),
                                        edge_instants, np.arange(len(edge_instants)))
    data = data_bits[data_index]
    rising = crossings(time, differential, 0.0, rising=True)
    falling = crossings(time, differential, 0.0, rising=False)

    offsets = []
    for r in range(1, len(data) - 2):
        if data[r] == data[r + 1] or data[r - 1] != data[r] or data[r + 1] != data[r + 2]:
            continue
        before, after = data_instants[data_index[r]], data_instants[data_index[r + 1]]
        zeros = rising if data[r + 1] else falling
        zeros = zeros[(zeros > before) & (zeros < after)]
        if len(zeros) != 1:
            raise MeasurementError(f"the input crosses zero {len(zeros)} times in its transition's direction "
                                   f"between the data instants at {before:.4e} and {after:.4e} s")
        offsets.append(edge_instants[edge_index[r]] - zeros[0])
    if not offsets:
        raise MeasurementError("the data decisions hold no 0011 or 1100 transition")
    return float(np.median(offsets)), len(offsets)


def supply_power(time, current, volts, start, stop):
    """Mean power drawn from a supply over a window, from the source's current (into its + pin)."""
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasurementError("the power window holds no samples")
    energy = -volts * np.trapezoid(current[window], time[window])
    return float(energy / (time[window][-1] - time[window][0]))


def rail_settling(time, rail, first, stop, span):
    """How far a rail still moves once bits are compared: its mean over `span` after `first`
    against its mean over the last `span` before `stop`, and its peak-to-peak in between."""
    if not first + span < stop - span:
        raise MeasurementError(f"rail window {first:.3e}..{stop:.3e} s is shorter than two spans of {span:.3e} s")
    if time[0] > first or time[-1] < stop:
        raise MeasurementError("the rail's waveform does not cover the compared window")
    grid = np.linspace(first, stop, 2001)
    sampled = np.interp(grid, time, rail)
    if not np.all(np.isfinite(sampled)):
        raise MeasurementError("the rail's waveform holds a value that is not a number")
    early = sampled[grid <= first + span].mean()
    late = sampled[grid >= stop - span].mean()
    return float(abs(late - early)), float(sampled.max() - sampled.min())
