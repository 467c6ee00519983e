"""Linearised CDR phase model: bang-bang gain from the edge samples, loop, jitter transfer and tolerance."""

from dataclasses import dataclass

import numpy as np
import scipy.special

from gustrel import pda, prbs, pulse
from gustrel.frontend import NOISE_BUDGET_MV_RMS, sampler_noise_mv
from gustrel.pulse import UNIT_INTERVAL

CYCLE = 32 * UNIT_INTERVAL  # one clk100 period, 32 data and 32 edge samples
PI_STEP = pda.PI_STEP
# clk100 cycles from a word's samples to the code register that they first move, through the
# demux model and the RTL (tests/test_loop_latency.py measures it on the logic)
LATENCY_CYCLES = 4
RANDOM_JITTER_PS_RMS = 1.0
SCAN_STEP = 0.5e-12


def symmetric_transitions(bits):
    """Indices k of a periodic pattern with 0011 or 1100 around the edge between k and k+1."""
    bits = np.asarray(bits)
    before, now, after, later = (np.roll(bits, -shift) for shift in (-1, 0, 1, 2))
    return np.flatnonzero((before == now) & (now != after) & (after == later))


@dataclass(frozen=True)
class PhaseDetector:
    """Zero crossings of the symmetric transitions in a settled PRBS7 pattern.

    Times are relative to the nominal edge instant, half a UI after the data sample.
    """

    crossings: np.ndarray
    slopes: np.ndarray
    votes_per_cycle: float

    @property
    def lock_offset(self):
        """Where the loop settles: the median crossing, so early and late votes balance."""
        return float(np.median(self.crossings))

    @property
    def dead_zone_interval(self):
        """Start and end, in seconds from the sampling time, of the empty interval of crossings
        that holds or borders the lock point, where the loop has no gain and can sit anywhere.

        With the N crossings sorted, the gap between the i-th and the (i+1)-th leaves i
        crossings on one side and N - i on the other, so the mean vote across it is
        (N - 2i) / N whatever the phase within it. The gaps where that imbalance is at most
        one vote are the one that holds the median (N even) and the two that border it (N
        odd, the median is a crossing), and the widest of these is the dead zone. A cluster
        larger than the other by two or more crossings holds the median inside itself,
        where the votes pull back, so the gap beside it is not a dead zone. The crossings'
        Gaussian spread is not taken off, because a gap of a few sigma still has almost no
        gain.
        """
        ordered = np.sort(self.crossings)
        count = ordered.size
        if count < 2:
            median = float(np.median(ordered)) if count else 0.0
            return median, median
        before = np.arange(1, count)  # crossings before each gap
        near = np.flatnonzero(np.abs(count - 2 * before) <= 1)
        widest = near[np.argmax(np.diff(ordered)[near])]
        return float(ordered[widest]), float(ordered[widest + 1])

    @property
    def dead_zone(self):
        start, end = self.dead_zone_interval
        return end - start

    def timing_spread(self, noise_mv_rms, random_jitter_ps_rms):
        """Gaussian spread of each crossing from noise over the edge slope and from jitter."""
        slope = np.mean(np.abs(self.slopes))
        return float(np.hypot(noise_mv_rms * 1e-3 / slope, random_jitter_ps_rms * 1e-12))

    def mean_vote(self, early, noise_mv_rms=NOISE_BUDGET_MV_RMS, random_jitter_ps_rms=RANDOM_JITTER_PS_RMS):
        """Mean vote per transition with the clock early by `early` seconds from lock; +1 is early."""
        early = np.atleast_1d(np.asarray(early, dtype=float))
        spread = max(self.timing_spread(noise_mv_rms, random_jitter_ps_rms), 1e-15)
        sample = self.lock_offset - early
        after = 0.5 * (1 + scipy.special.erf((self.crossings[None, :] - sample[:, None]) / (np.sqrt(2) * spread)))
        return 2 * after.mean(axis=1) - 1

    def gain(self, noise_mv_rms=NOISE_BUDGET_MV_RMS, random_jitter_ps_rms=RANDOM_JITTER_PS_RMS):
        """Slope of the mean vote at lock, per second of phase error.

        It is twice the density of crossings at the lock point, so it falls as ISI
        spreads the crossings.
        """
        spread = max(self.timing_spread(noise_mv_rms, random_jitter_ps_rms), 1e-15)
        distance = (self.crossings - self.lock_offset) / spread
        return float(2 * np.mean(np.exp(-distance ** 2 / 2)) / (np.sqrt(2 * np.pi) * spread))


def periodic_wave(response, bits):
    """One period of the settled waveform of a periodic pattern through the response,
    on the response's own time grid from the start of bit 0.

    The response is folded onto the pattern's period and circulated with the symbols,
    which is the sum over every bit sent, however long the response.
    """
    per_ui = UNIT_INTERVAL / response.time_step
    if abs(per_ui - round(per_ui)) > 1e-6:
        raise ValueError("the response's time step must divide the unit interval")
    per_ui = int(round(per_ui))
    length = bits.size * per_ui
    padded = np.zeros(-(-response.voltage.size // length) * length)
    padded[:response.voltage.size] = response.voltage
    folded = padded.reshape(-1, length).sum(axis=0)
    train = np.zeros(length)
    train[::per_ui] = pulse.symbols(bits)
    return np.fft.irfft(np.fft.rfft(train) * np.fft.rfft(folded), length)


def phase_detector(response, sampling_time, bits=None):
    """Edge crossings of a periodic pattern (PRBS7 by default) through a pulse response.

    sampling_time is the data sample's time after its bit's far-end start.
    """
    bits = prbs.prbs7(prbs.PERIOD) if bits is None else np.asarray(bits)
    transitions = symmetric_transitions(bits)
    if transitions.size == 0:
        raise ValueError("the pattern has no symmetric transitions")
    wave = periodic_wave(response, bits)
    grid = np.arange(wave.size) * response.time_step
    offsets = np.arange(-UNIT_INTERVAL / 2, UNIT_INTERVAL / 2 + SCAN_STEP / 2, SCAN_STEP)
    crossings, slopes = [], []
    for k in transitions:
        times = k * UNIT_INTERVAL + sampling_time + UNIT_INTERVAL / 2 + offsets
        values = np.interp(times, grid, wave, period=bits.size * UNIT_INTERVAL)
        rising = bits[(k + 1) % bits.size] == 1
        change = np.flatnonzero((values[:-1] < 0) & (values[1:] >= 0) if rising
                                else (values[:-1] >= 0) & (values[1:] < 0))
        if change.size == 0:
            continue
        index = change[np.argmin(np.abs(offsets[change]))]
        fraction = values[index] / (values[index] - values[index + 1])
        crossings.append(offsets[index] + fraction * SCAN_STEP)
        slopes.append((values[index + 1] - values[index]) / SCAN_STEP)
    if not crossings:
        raise ValueError("no edge crosses zero within half a UI of the edge samples")
    votes = 32 * transitions.size / bits.size
    return PhaseDetector(np.array(crossings), np.array(slopes), votes)


# Loop

@dataclass(frozen=True)
class Loop:
    """Votes per cycle into a proportional-integral filter, then the interpolator code.

    Each clk100 cycle the vote sum V (early minus late) moves the code by
    V / 2**kp_shift plus the integral of V over 2**ki_shift, latency cycles later.
    """

    detector_gain: float
    votes_per_cycle: float
    kp_shift: int
    ki_shift: int
    latency: int = LATENCY_CYCLES

    def open_loop(self, frequency):
        z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) * CYCLE)
        filter_gain = 2.0 ** -self.kp_shift + 2.0 ** -self.ki_shift / (1 - 1 / z)
        detector = self.votes_per_cycle * self.detector_gain * PI_STEP
        return detector * filter_gain * z ** -self.latency / (1 - 1 / z)

    def jitter_transfer(self, frequency):
        loop = self.open_loop(frequency)
        return loop / (1 + loop)

    def error_transfer(self, frequency):
        return 1 / (1 + self.open_loop(frequency))

    def bandwidth(self):
        frequency = np.logspace(3, np.log10(0.5 / CYCLE), 2000)
        below = np.flatnonzero(np.abs(self.jitter_transfer(frequency)) < 1 / np.sqrt(2))
        return float(frequency[below[0]]) if below.size else float(frequency[-1])

    def peaking_db(self):
        frequency = np.logspace(3, np.log10(0.5 / CYCLE), 2000)
        return float(20 * np.log10(np.abs(self.jitter_transfer(frequency)).max()))

    def dither_steps(self):
        """Peak-to-peak limit cycle in steps: the code keeps moving for latency + 1 cycles."""
        per_cycle = min(1.0, self.votes_per_cycle * 2.0 ** -self.kp_shift)
        return (self.latency + 1) * per_cycle

    def jitter_tolerance(self, frequency, high_frequency_uipp):
        """Sinusoidal jitter in UIpp that leaves the high-frequency margin, also held to one step a cycle."""
        frequency = np.asarray(frequency, dtype=float)
        linear = high_frequency_uipp / np.abs(self.error_transfer(frequency))
        slew = high_frequency_uipp + PI_STEP / (np.pi * frequency * CYCLE) / UNIT_INTERVAL
        return np.minimum(linear, slew)


def kp_shift_for_dither(votes_per_cycle, latency=LATENCY_CYCLES):
    """Smallest proportional gain shift whose limit cycle stays within one step."""
    return int(np.ceil(np.log2(votes_per_cycle * (latency + 1))))


# High-frequency jitter tolerance

@dataclass(frozen=True)
class JitterTolerance:
    jtol_hf_uipp: float
    width_ui: float
    static_error_ps: float
    lock_error_ps: float
    dead_zone_ps: float
    dither_ps: float
    noise_mv_rms: float
    random_jitter_ps_rms: float
    eye_1e12_mv: float
    detector_gain_per_ui: float


def tolerance_of(eye_result, detector, noise_mv_rms=NOISE_BUDGET_MV_RMS, random_jitter_ps_rms=RANDOM_JITTER_PS_RMS):
    """A = W - 2e - d of a peak-distortion eye and the phase detector at its sampling time.

    e is the timing budget's static error plus the distance from the lock point to the
    centre of the open window. With a dead zone the loop may sit anywhere across it, so
    the lock point is the dead zone's middle and half its width is added, and two
    clusters a gap apart lower A by that gap against one cluster at the same middle.
    """
    timing = eye_result.timing
    start, end = detector.dead_zone_interval
    dead_zone = end - start
    lock_point = (start + end) / 2 if dead_zone > 0 else detector.lock_offset
    lock_error = abs(eye_result.sampling_time + lock_point - eye_result.centre_time)
    error = timing.static_error_ps * 1e-12 + lock_error + dead_zone / 2
    value = eye_result.width_ui - (2 * error + timing.dither_ps * 1e-12) / UNIT_INTERVAL
    return JitterTolerance(
        jtol_hf_uipp=float(value),
        width_ui=eye_result.width_ui,
        static_error_ps=timing.static_error_ps,
        lock_error_ps=lock_error * 1e12,
        dead_zone_ps=dead_zone * 1e12,
        dither_ps=timing.dither_ps,
        noise_mv_rms=noise_mv_rms,
        random_jitter_ps_rms=random_jitter_ps_rms,
        eye_1e12_mv=eye_result.eye_1e12_mv,
        detector_gain_per_ui=detector.gain(noise_mv_rms, random_jitter_ps_rms) * UNIT_INTERVAL,
    )


def jtol_hf_uipp(characterisation, channel, eq_code, noise_mv_rms=None,
                 random_jitter_ps_rms=RANDOM_JITTER_PS_RMS):
    """A = W - 2e - d at an estimated 1e-12, with the noise and jitter it assumes.

    The loop settles where early and late votes balance, not at the centre of the
    open window, so that distance is added to the static error e, and so is the phase
    detector's dead zone (PhaseDetector.dead_zone). The dither d is one step, as for a
    loop whose Kp is sized with kp_shift_for_dither.
    """
    if noise_mv_rms is None:
        noise_mv_rms = sampler_noise_mv(characterisation)
    response = pda.dc_response(characterisation, channel, eq_code)
    voltage, timing = pda.budgets(characterisation, response, noise_mv_rms, random_jitter_ps_rms)
    eye_result = pda.eye(response, voltage, timing)
    detector = phase_detector(response, eye_result.sampling_time)
    return tolerance_of(eye_result, detector, noise_mv_rms, random_jitter_ps_rms)
