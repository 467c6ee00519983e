"""Sampler characterisation: aperture, trim table, clock-to-q and sensitivity of one StrongARM sampler."""

import numpy as np

from gustrel import measure
from gustrel.char_common import (CLOCK_EDGE, CLOCK_PERIOD, CharacterisationError, BIAS_TOLERANCE, bits_of,
                                 check_idle)
from gustrel.spice import header_lines, run_ngspice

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
