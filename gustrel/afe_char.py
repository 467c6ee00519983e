"""AFE characterisation: response per equaliser code and with cal asserted from one AC run, and delay and
compression at full swing."""

import numpy as np
from scipy import optimize

from gustrel import measure
from gustrel.char_common import SAMPLERS, UI, CharacterisationError, check_idle, operating_value
from gustrel.lanedeck import equaliser_lines, transmitter_pwl
from gustrel.spice import header_lines, run_ngspice

HARMONICS = 400
BASE_FREQUENCY = 1.0 / (127 * UI)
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


def equaliser_levels(code, vdd):
    return {name: bit * vdd for name, bit in equaliser_lines(code).items()}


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
        "Vcal cal 0 0",
        "Xafe padp padn smp_p smp_n eq1 eq2 eq3 eq4 eq5 eq6 eq7 cal afe_ctl afe_ctl afe_vafe afe_vnw vbias vdd 0 afe",
        # From all nodes at 0 V the input bias network hangs on a replica with no rail, a
        # floating node for Newton's first step, so the search starts near the held rail.
        f".nodeset v(afe_vafe)={0.85 * vdd:.3f} v(vbias)={0.43 * vdd:.3f}",
        "XCw_smp_p smp_p 0 cparasitic c=30f",
        "XCw_smp_n smp_n 0 cparasitic c=30f",
        *loads,
        *(f"V{name} {name} 0 {level}" for name, level in levels.items()),
    ]


# AFE small signal

def afe_transfer(folder, vdd):
    """Sampler-input response per 1 V differential open-circuit source, one AC sweep per code.

    Returns the frequencies, the responses keyed by code with the calibration path's
    under "cal" (cal asserted at code 0), and the operating point's output common mode.
    """
    deck = ["* Gustrel AFE response per equaliser code and with cal asserted", header_lines()]
    deck += front_end_lines(vdd, 0, ["Vsp src_p 0 dc 0.6 ac 0.5", "Vsn src_n 0 dc 0.6 ac -0.5"])
    deck += [".control", "set wr_singlescale", "set wr_vecnames", "op",
             "let common_mode = (v(smp_p) + v(smp_n)) / 2", "let output_offset = v(smp_p) - v(smp_n)",
             "print common_mode output_offset"]
    sweep = [
        f"ac lin {HARMONICS} {BASE_FREQUENCY:.9e} {HARMONICS * BASE_FREQUENCY:.9e}",
        "let hr = real(v(smp_p) - v(smp_n))",
        "let hi = imag(v(smp_p) - v(smp_n))",
    ]
    for code in CODES:
        for name, level in equaliser_levels(code, vdd).items():
            deck.append(f"alter v{name} dc = {level}")
        deck += sweep + [f"wrdata afe_code{code}.txt hr hi"]

    # calibration path
    for name, level in equaliser_levels(0, vdd).items():
        deck.append(f"alter v{name} dc = {level}")
    deck += [f"alter vcal dc = {vdd}"] + sweep + ["wrdata afe_cal.txt hr hi"]

    deck += [".endc", ".end", ""]
    log = run_ngspice(folder, "afe_ac.sp", "\n".join(deck))
    text = log.read_text()
    frequency = BASE_FREQUENCY * np.arange(1, HARMONICS + 1)
    transfer = {code: read_sweep(folder / f"afe_code{code}.txt", frequency) for code in CODES}
    transfer["cal"] = read_sweep(folder / "afe_cal.txt", frequency)
    return frequency, transfer, operating_value(text, "common_mode")


def load_sweep(path):
    """Frequency and complex response of a `wrdata` file of frequency, real and imaginary parts."""
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise CharacterisationError(f"{path}: no AC sweep: {error}") from error
    if table.shape[1] != 3:
        raise CharacterisationError(f"{path}: not a sweep of frequency, real and imaginary parts")
    if not np.all(np.isfinite(table)):
        raise CharacterisationError(f"{path}: a point is not a finite number")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def read_sweep(path, frequency):
    swept, transfer = load_sweep(path)
    if swept.shape != (len(frequency),) or not np.allclose(swept, frequency, rtol=1e-6):
        raise CharacterisationError(f"{path}: not a complete sweep of {len(frequency)} points")
    return transfer


def gain_db(frequency, transfer, at):
    return float(20 * np.log10(np.abs(np.interp(at, frequency, transfer.real) + 1j * np.interp(at, frequency, transfer.imag))))


# Coupling time constant

COUPLING_START = 100e3
COUPLING_STOP = 50e6
COUPLING_POINTS_PER_DECADE = 5
COUPLING_MIN_POINTS = 8
# Largest relative error, complex, of the one-pole fit at any sweep point. With a
# second pole 100 times below the first the best one-pole fit misses by 8.7%, 300 times
# below by 2.9%; a zero-pole doublet 5% apart at 3 MHz by 1.7%.
COUPLING_FIT_TOLERANCE = 0.02


def coupling_sweep(folder, vdd):
    """The AFE's response from 100 kHz to 50 MHz and its coupling time constant.

    afe.sp has one coupling pole a side: 1 pF of cmim in series from the pad, and 148
    squares of rhigh from the first stage's input to the replica's vbias, which the
    differential signal does not move. Returns (tau in seconds, the fit's figures with
    the sweep points).
    """
    # The coupling sits ahead of the equalising stages, so its pole is the same at every
    # code. Code 0 keeps the stages' zeros highest, well above this sweep, so the band
    # above the pole is flattest there.
    deck = ["* Gustrel AFE coupling pole, equaliser code 0", header_lines()]
    deck += front_end_lines(vdd, 0, ["Vsp src_p 0 dc 0.6 ac 0.5", "Vsn src_n 0 dc 0.6 ac -0.5"])
    deck += [".control", "set wr_singlescale", "set wr_vecnames",
             f"ac dec {COUPLING_POINTS_PER_DECADE} {COUPLING_START:.6e} {COUPLING_STOP:.6e}",
             "let hr = real(v(smp_p) - v(smp_n))", "let hi = imag(v(smp_p) - v(smp_n))",
             "wrdata afe_coupling.txt hr hi", ".endc", ".end", ""]
    run_ngspice(folder, "afe_coupling.sp", "\n".join(deck))
    fit = fit_coupling(*load_sweep(folder / "afe_coupling.txt"))
    return fit["tau_s"], fit


def highpass_model(frequency, mid_gain, corner, delay):
    """mid_gain (j f/fc) / (1 + j f/fc), delayed by delay for the stages behind it."""
    ratio = 1j * np.asarray(frequency) / corner
    return mid_gain * ratio / (1 + ratio) * np.exp(-2j * np.pi * np.asarray(frequency) * delay)


def fit_coupling(frequency, transfer, tolerance=COUPLING_FIT_TOLERANCE):
    """Fit one high-pass pole to a complex response, magnitude and phase together.

    H = H_mid (j f/fc) / (1 + j f/fc) exp(-j 2 pi f t_d), with H_mid real (either sign)
    and t_d the stages' delay, by least squares on the relative complex error. tau is
    1 / (2 pi fc). Raises CharacterisationError when there are fewer than
    COUPLING_MIN_POINTS points, when fc does not lie at least a factor 2 above the first
    point and 10 below the last (the sweep would not show the pole's knee and the band
    above it), or when any point misses the fit by more than tolerance: one pole does not
    describe the response.
    """
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != transfer.shape:
        raise CharacterisationError("the coupling sweep's frequencies and values differ in shape")
    if frequency.size < COUPLING_MIN_POINTS:
        raise CharacterisationError(f"the coupling sweep has {frequency.size} points, fewer than {COUPLING_MIN_POINTS}")
    if (not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(transfer)) or frequency[0] <= 0
            or np.any(np.diff(frequency) <= 0) or np.any(transfer == 0)):
        raise CharacterisationError("the coupling sweep must rise from a positive frequency with finite, non-zero values")

    magnitude = np.abs(transfer)
    top = magnitude[-3:].mean()
    below = np.flatnonzero(magnitude < top / np.sqrt(2))
    guess = frequency[below[-1]] if below.size else frequency[0]
    sign = 1.0 if np.real(transfer[-3:]).mean() >= 0 else -1.0

    def residual(parameters):
        mid_gain, log_corner, delay_ns = parameters
        error = transfer / highpass_model(frequency, mid_gain, np.exp(log_corner), delay_ns * 1e-9) - 1
        return np.concatenate([error.real, error.imag])

    solution = optimize.least_squares(residual, [sign * top, np.log(guess), 0.0])
    mid_gain, log_corner, delay_ns = solution.x
    corner = float(np.exp(log_corner))
    model = highpass_model(frequency, mid_gain, corner, delay_ns * 1e-9)
    worst = float(np.max(np.abs(transfer / model - 1)))
    if worst > tolerance:
        raise CharacterisationError(f"one coupling pole does not fit the sweep: a point misses by {worst:.1%}, "
                                    f"more than {tolerance:.1%} (best fc {corner:.4g} Hz)")
    if not 2 * frequency[0] <= corner <= frequency[-1] / 10:
        raise CharacterisationError(f"the coupling pole at {corner:.4g} Hz lies too near the end of a sweep "
                                    f"from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    return {
        "tau_s": 1 / (2 * np.pi * corner),
        "corner_hz": corner,
        "mid_gain": float(mid_gain),
        "delay_ps": float(delay_ns * 1e3),
        "fit_error": worst,
        "frequency_hz": frequency.tolist(),
        "transfer": [[value.real, value.imag] for value in transfer],
    }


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


def compression(linear, actual):
    """Saturation level of the actual wave against the linear one and the fit's rms error.

    On the held rail the stages run near weak inversion at the cold corners, where a full
    swing can exceed the AC sweep's prediction. That is no compression, and the level is
    None: the model then takes the AFE as linear.
    """
    if np.max(np.abs(actual)) >= np.max(np.abs(linear)):
        return None, float(np.sqrt(np.mean((linear - actual) ** 2)))
    level = tanh_level(linear, actual)
    return level, float(np.sqrt(np.mean((level * np.tanh(linear / level) - actual) ** 2)))


def afe_large_signal(folder, vdd, frequency, transfer):
    """Delay and compression of the AFE driven at full swing, one transient per code from its operating point.

    One real sampler loads the AFE here and the other seven are their input capacitance, which
    cuts the transient's CPU by about four.
    """
    stop = TX_START + len(LARGE_SIGNAL_BITS) * UI + 0.3e-9
    sources = [f"Vsp src_p 0 pwl({transmitter_pwl(LARGE_SIGNAL_BITS, +1, IDLE_AFTER)})",
               f"Vsn src_n 0 pwl({transmitter_pwl(LARGE_SIGNAL_BITS, -1, IDLE_AFTER)})"]
    deck = ["* Gustrel AFE at full swing", header_lines()] + front_end_lines(vdd, 0, sources, lumped=True)
    probes = ["v(smp_p)", "v(smp_n)", "v(vbias)"]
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
                           "vbias": table["v(vbias)"]}, 0.1e-9, TX_START, f"AFE at code {code}")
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
        level, fit_rms = compression(aligned[window], output[window])
        result["compression"]["tanh_level_mv"][key] = None if level is None else level * 1e3
        result["compression"]["fit_rms_mv"][key] = fit_rms * 1e3
        result["compression"]["peak_mv"][key] = float(np.max(np.abs(output[window]))) * 1e3
        result["compression"]["linear_peak_mv"][key] = float(np.max(np.abs(linear[window]))) * 1e3
        common_mode = (table["v(smp_p)"] + table["v(smp_n)"]) / 2
        idle = float(np.mean(common_mode[times <= TX_START]))
        result.setdefault("common_mode_droop_per_v", {})[key] = common_mode_droop(output[window],
                                                                               common_mode[window] - idle)
    return result


def common_mode_droop(differential, shift):
    """k in shift = -k * differential^2, by least squares; the output's common mode falls as it swings."""
    differential, shift = np.asarray(differential, dtype=float), np.asarray(shift, dtype=float)
    square = differential ** 2
    if differential.shape != shift.shape or square.sum() <= 0 or not np.all(np.isfinite(shift)):
        raise CharacterisationError("the common mode's droop needs a swing and a finite common mode")
    return float(-np.dot(square, shift) / np.dot(square, square))
