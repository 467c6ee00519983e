"""Peak-distortion eye with the voltage and timing budgets, and the PRBS7 eye for the agreement row."""

from dataclasses import dataclass, field

import numpy as np

from gustrel import prbs, pulse
from gustrel.frontend import NOISE_BUDGET_MV_RMS, PhaseTable, sampler_noise_mv
from gustrel.pulse import UNIT_INTERVAL

PI_STEP = 1250e-12 / 64
SIGMA_1E12 = 7.0  # each side of the eye, so 14 sigma across it
SCAN_STEP = 1e-12
# Post-cursors summed as peak distortion: one PRBS7 period. The response beyond it
# goes through the settled pattern into the wander term.
SPAN_UI = prbs.PERIOD
GRID_UI = pulse.DC_GRID_UI


@dataclass(frozen=True)
class VoltageBudget:
    """Closure of the eye height at an estimated 1e-12, in mV.

    The residual offset counts twice because the worse side of a centred threshold
    sets the margin. Wander is the peak-to-peak swing over a settled PRBS7 pattern of
    the coupling's baseline shift and the response beyond the peak-distortion span
    together (`prbs_wander_mv`).
    """

    offset_mv: float = 12.0
    sensitivity_mv: float = 5.0
    wander_mv: float = 6.0
    noise_mv_rms: float = NOISE_BUDGET_MV_RMS

    @property
    def total_mv(self):
        return 2 * self.offset_mv + self.sensitivity_mv + self.wander_mv + 2 * SIGMA_1E12 * self.noise_mv_rms


@dataclass(frozen=True)
class TimingBudget:
    """Static sampling error and dither between data and edge samplers, in ps.

    Random jitter closes the width by 14 sigma. The interpolator term is the part of
    its INL that the data and edge phases do not share.
    """

    inl_not_common_ps: float = 6.0
    phase_spacing_ps: float = 6.0
    aperture_mismatch_ps: float = 3.0
    random_jitter_ps_rms: float = 1.0
    dither_ps: float = PI_STEP * 1e12

    @property
    def static_error_ps(self):
        return self.inl_not_common_ps + self.phase_spacing_ps + self.aperture_mismatch_ps


@dataclass(frozen=True)
class Eye:
    height_mv: float
    sampling_time: float
    centre_time: float
    eye_1e12_mv: float
    width_ui: float
    voltage: VoltageBudget
    timing: TimingBudget
    scan_time: np.ndarray = field(repr=False)
    scan_height_mv: np.ndarray = field(repr=False)

    @property
    def jtol_hf_uipp(self):
        """A = W - 2e - d at an estimated 1e-12."""
        return self.width_ui - (2 * self.timing.static_error_ps + self.timing.dither_ps) * 1e-12 / UNIT_INTERVAL


# Peak distortion

def peak_distortion_height(response, sampling_times, span_ui=SPAN_UI):
    """Worst-case eye height in volts at each sampling time, symbols +-1.

    The sum takes every pre-cursor from the start of the response and the post-cursors
    up to span_ui; the rest of the response belongs to the wander term.
    """
    sampling_times = np.atleast_1d(np.asarray(sampling_times, dtype=float))
    if response.coupling_tau is not None:
        raise ValueError("peak distortion needs the response with the coupling pole taken out")
    before = int(np.ceil(sampling_times.max() / UNIT_INTERVAL))
    after = int(np.ceil((response.duration - sampling_times.min()) / UNIT_INTERVAL))
    offsets = np.arange(-before, min(after, span_ui) + 1)
    values = response(sampling_times[:, None] + offsets[None, :] * UNIT_INTERVAL)
    main = values[:, offsets == 0][:, 0]
    isi = np.abs(values[:, offsets != 0]).sum(axis=1)
    return 2 * (main - isi)


def eye_scan(response, step=SCAN_STEP, span_ui=SPAN_UI):
    """Peak-distortion height over one UI either side of the pulse peak."""
    count = int(np.ceil(UNIT_INTERVAL / step))
    times = response.peak_time + np.arange(-count, count + 1) * step
    times = times[times >= 0]
    return times, peak_distortion_height(response, times, span_ui)


def coupling_shift(response_dc, tau, bits=None):
    """Baseline shift that the coupling takes out, per bit of a settled periodic pattern
    (PRBS7 by default), aligned as the front end aligns it: the sample of bit n, taken at
    the pulse peak, sees the shift of the latest bit started less the peak's lag in bits."""
    bits = prbs.prbs7(prbs.PERIOD) if bits is None else np.asarray(bits)
    period = bits.size
    shift = pulse.settled_wander(bits, tau, response_dc.dc_level)
    latest = int(np.floor(response_dc.peak_time / UNIT_INTERVAL))
    lag = int(round(response_dc.peak_time / UNIT_INTERVAL))
    return shift[(np.arange(period) + latest - lag) % period]


def tail_levels(response_dc, span_ui=SPAN_UI, bits=None):
    """What the response beyond the span adds to the sample of each bit of a settled
    periodic pattern (PRBS7 by default), sampled at the pulse peak.

    Bit n's sample holds sum over k > span_ui of a(n - k) p(peak + k UI). The tail
    changes by far less than its own size over the UI each side that the eye scans
    (at most 0.015 mV against 0.95 mV peak to peak, recorded tt, long channel, code 2),
    so the peak stands for every sampling time.
    """
    bits = prbs.prbs7(prbs.PERIOD) if bits is None else np.asarray(bits)
    period = bits.size
    after = int(np.floor((response_dc.duration - response_dc.peak_time) / UNIT_INTERVAL))
    offsets = np.arange(span_ui + 1, after + 1)
    if offsets.size == 0:
        return np.zeros(period)
    # fold the tail onto the pattern's period, then circulate the symbols over it
    folded = np.bincount(offsets % period, weights=response_dc(response_dc.peak_time + offsets * UNIT_INTERVAL),
                         minlength=period)
    index = (np.arange(period)[:, None] - np.arange(period)[None, :]) % period
    return pulse.symbols(bits)[index] @ folded


def prbs_wander(response_dc, tau, span_ui=SPAN_UI):
    """Per bit of a settled PRBS7 pattern, in volts: the response beyond the span less
    the coupling's baseline shift."""
    return tail_levels(response_dc, span_ui) - coupling_shift(response_dc, tau)


def prbs_wander_mv(response_dc, tau, span_ui=SPAN_UI):
    """Peak-to-peak wander term over a settled PRBS7 pattern: the coupling's baseline
    shift and the response beyond the peak-distortion span, added bit by bit."""
    return float(np.ptp(prbs_wander(response_dc, tau, span_ui)) * 1e3)


def interpolator_inl_not_common_ps(characterisation):
    """Largest half difference of INL between codes a quarter turn apart.

    The edge phase is a blend of two data phases a quarter period apart, so its
    INL is the mean of theirs and only half their difference is not shared.
    """
    table = PhaseTable(characterisation)
    codes = np.arange(64)
    phase_ps = table.phase(codes) * 1e12
    fit = np.polyfit(codes, phase_ps, 1)
    inl = phase_ps - np.polyval(fit, codes)
    return float(np.max(np.abs(np.roll(inl, -16) - inl)) / 2)


def budgets(characterisation, response_dc, noise_mv_rms=None, random_jitter_ps_rms=1.0):
    """Voltage and timing budgets at this characterisation; the noise is the sampler's measured one
    unless given."""
    if noise_mv_rms is None:
        noise_mv_rms = sampler_noise_mv(characterisation)
    sampler = characterisation.get("sampler", {})
    pi_table = characterisation.get("pi", {})
    if "phase_spacing_ps" not in pi_table:
        raise pulse.CharacterisationError("the interpolator entry has no phase_spacing_ps from its settled holds")
    voltage = VoltageBudget(
        sensitivity_mv=float(sampler.get("sensitivity_mv", VoltageBudget.sensitivity_mv)),
        wander_mv=prbs_wander_mv(response_dc, pulse.coupling_tau(characterisation)),
        noise_mv_rms=noise_mv_rms,
    )
    timing = TimingBudget(
        inl_not_common_ps=interpolator_inl_not_common_ps(characterisation),
        phase_spacing_ps=float(pi_table["phase_spacing_ps"]),
        aperture_mismatch_ps=float(sampler.get("aperture_mismatch_ps", TimingBudget.aperture_mismatch_ps)),
        random_jitter_ps_rms=random_jitter_ps_rms,
    )
    return voltage, timing


def eye(response_dc, voltage=VoltageBudget(), timing=TimingBudget()):
    """Best sampling time, eye height there and the width that clears the voltage budget."""
    times, heights = eye_scan(response_dc)
    heights_mv = heights * 1e3
    best = int(np.argmax(heights_mv))
    clear = heights_mv - voltage.total_mv > 0
    width = 0.0
    centre = times[best]
    if clear[best]:
        low, high = best, best
        while low > 0 and clear[low - 1]:
            low -= 1
        while high < clear.size - 1 and clear[high + 1]:
            high += 1
        centre = (times[low] + times[high]) / 2
        width = (times[high] - times[low] + SCAN_STEP) - 2 * SIGMA_1E12 * timing.random_jitter_ps_rms * 1e-12
    return Eye(
        height_mv=float(heights_mv[best]),
        sampling_time=float(times[best]),
        centre_time=float(centre),
        eye_1e12_mv=float(heights_mv[best] - voltage.total_mv),
        width_ui=float(max(0.0, width) / UNIT_INTERVAL),
        voltage=voltage,
        timing=timing,
        scan_time=times,
        scan_height_mv=heights_mv,
    )


def dc_response(characterisation, channel, eq_code):
    """The response with the coupling pole divided out, on the peak-distortion grid."""
    return pulse.pulse_response(characterisation, channel, eq_code, coupling=False, window_ui=GRID_UI)


def characterised_eye(characterisation, channel, eq_code, noise_mv_rms=None, random_jitter_ps_rms=1.0):
    response = dc_response(characterisation, channel, eq_code)
    voltage, timing = budgets(characterisation, response, noise_mv_rms, random_jitter_ps_rms)
    return eye(response, voltage, timing)


# Agreement with the transistor lane

def prbs_eye(response, bits, window, sampling_phase):
    """Eye height in volts of exactly these bits, sampled at bit n's start plus sampling_phase.

    The far end idles at 0 V differential before bit 0, as in the lane. window is
    (first, stop) of the bits compared; the coupling is in when the response has it.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a sequence of zeros and ones")
    first, stop = window
    if not 0 <= first < stop <= bits.size:
        raise ValueError(f"window {window} does not lie within {bits.size} bits")
    indices = np.arange(first, stop)
    times = indices * UNIT_INTERVAL + sampling_phase
    sent = np.arange(bits.size)
    values = response(times[:, None] - sent[None, :] * UNIT_INTERVAL) @ pulse.symbols(bits)
    chosen = bits[indices]
    if chosen.all() or not chosen.any():
        raise ValueError("the window needs both ones and zeros")
    return float(values[chosen == 1].min() - values[chosen == 0].max())

