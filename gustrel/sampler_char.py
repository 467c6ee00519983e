"""Sampler characterisation: aperture, trim table, clock-to-q and sensitivity of one StrongARM sampler."""

from itertools import count
from typing import NamedTuple

import numpy as np

from gustrel import measure
from gustrel.char_common import CLOCK_EDGE, CLOCK_PERIOD, CharacterisationError, bits_of, check_idle, operating_value
from gustrel.spice import child_cpu_seconds, header_lines, run_ngspice

SAMPLER_CLOCK_START = 0.3e-9
SAMPLER_MAX_STEP = 10e-12
READ_DROP = 0.05          # V below vdd on the StrongARM's common mode, early in regeneration
TRIM_CODES = (0, 1, 4, 16, 32, 63, -1, -4, -16, -32, -63)
TRIM_GUESS_MV = 7.2       # mV a code at tt, the centre of each search
# Either side of the guess. The AFE's output common mode now follows its held rail and
# sits below the offset DAC's, so a code moves the threshold by 7.2 mV at tt (4.4 mV when
# the two common modes met). The span covers the table's bow and fast's 7.6 mV a code.
TRIM_SPAN = 60e-3
TRIM_STEPS = 7
IB_NOMINAL = 10e-6       # A into each sampler's ib where a deck does not take the bias block's
WIDE_SPAN = 0.75          # either side of zero, the retry for a DAC far from its expected law
WIDE_STEPS = 11           # about 0.7 mV of resolution over the wide span
DAC_PROBES = ("v(x1.offp)", "v(x1.offn)", "v(ib)")   # must not move before the first clock edge
CLOCK_TO_Q_MV = (5.0, 10.0, 40.0, 80.0)
CLOCK_TO_Q_PRESET = 0.1   # V, sets q opposite the next decision
RESET_READ = 0.9          # of vdd on the falling clock, before the reset devices conduct
RAIL_TOLERANCE = 0.02     # of vdd, where a clock edge starts and ends
PERIOD_TOLERANCE = 2e-12
# A transition between the levels of a 300 mV eye, the middle of the lane's 150 to 600 mV
# at the sampler input on the long and short channels.
APERTURE_MV = 150.0
APERTURE_INPUT_EDGE = 4e-12
APERTURE_EARLY = -32e-12   # after the clock's mid-rail crossing
# The slow corner flips near 190 ps, and a 40 mV input there is still unresolved at the
# read 50 ps after the flip, so the late end lies well beyond it.
APERTURE_LATE = 480e-12
APERTURE_STEPS = 10        # 0.5 ps
APERTURE_READ_MARGIN = 20e-12   # before the next clock edge starts
RAIL_SETTLED = 0.2         # of vdd, how near a rail q must be at the span's ends


class ClockShape(NamedTuple):
    rise: np.ndarray      # rows of (time from the edge's mid-rail crossing, fraction of vdd)
    fall: np.ndarray
    high: float           # rising to falling mid-rail crossing
    period: float


def clock_shape(times, wave, vdd):
    """Rising and falling edge of the wave's last complete period, each from rail to rail within RAIL_TOLERANCE."""
    times = np.asarray(times, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if times.ndim != 1 or times.shape != wave.shape or len(times) < 3:
        raise CharacterisationError("the clock wave needs matching time and voltage arrays")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(wave)) and np.isfinite(vdd) and vdd > 0):
        raise CharacterisationError("the clock wave holds a non-finite value")
    if np.any(np.diff(times) <= 0):
        raise CharacterisationError("the clock wave's time does not increase")
    fraction = wave / vdd
    rises = measure.crossings(times, fraction, 0.5, rising=True)
    falls = measure.crossings(times, fraction, 0.5, rising=False)

    periods = []
    for rise in rises:
        fall = falls[falls > rise]
        after = rises[rises > fall[0]] if len(fall) else []
        if len(after):
            periods.append((rise, fall[0], after[0]))
    if not periods:
        raise CharacterisationError("the clock wave holds no complete period")
    rise, fall, after = periods[-1]
    earlier = falls[falls < rise]
    start = earlier[-1] if len(earlier) else times[0]

    rising = edge_points(times, fraction, rise, start, fall, rising=True)
    falling = edge_points(times, fraction, fall, rise, after, rising=False)
    return ClockShape(rising, falling, float(fall - rise), float(after - rise))


def edge_points(times, fraction, crossing, start, stop, rising):
    """Samples of one edge, from its last point near the rail it leaves to its first point near the rail it reaches."""
    leaves, reaches = (0.0, 1.0) if rising else (1.0, 0.0)
    before = np.nonzero((times > start) & (times < crossing) & (np.abs(fraction - leaves) <= RAIL_TOLERANCE))[0]
    after = np.nonzero((times > crossing) & (times < stop) & (np.abs(fraction - reaches) <= RAIL_TOLERANCE))[0]
    if len(before) == 0 or len(after) == 0:
        kind = "rising" if rising else "falling"
        raise CharacterisationError(f"the {kind} clock edge at {crossing * 1e9:.3f} ns does not reach both rails "
                                    f"within {RAIL_TOLERANCE * 100:g}% of vdd")
    chosen = slice(before[-1], after[0] + 1)
    return np.column_stack([times[chosen] - crossing, fraction[chosen]])


def first_clock_edge(clock):
    """Nominal mid-rail rising crossing of the deck's first clock edge."""
    if clock is None:
        return SAMPLER_CLOCK_START + CLOCK_EDGE / 2
    return SAMPLER_CLOCK_START - float(clock.rise[0, 0])


def clock_pwl(clock, vdd, cycles):
    """The measured edges repeated every CLOCK_PERIOD, the first rising edge starting at SAMPLER_CLOCK_START."""
    rise, fall = np.asarray(clock.rise, dtype=float), np.asarray(clock.fall, dtype=float)
    if rise.ndim != 2 or fall.ndim != 2 or rise.shape[1] != 2 or fall.shape[1] != 2 or len(rise) < 2 or len(fall) < 2:
        raise CharacterisationError("the clock shape needs rising and falling edges as (time, fraction) rows")
    if not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall)) and np.isfinite(clock.high)):
        raise CharacterisationError("the clock shape holds a non-finite value")
    if abs(clock.period - CLOCK_PERIOD) > PERIOD_TOLERANCE:
        raise CharacterisationError(f"the clock shape's period is {clock.period * 1e12:.2f} ps, "
                                    f"not {CLOCK_PERIOD * 1e12:.2f} ps")
    if rise[-1, 0] >= clock.high + fall[0, 0] or clock.high + fall[-1, 0] >= CLOCK_PERIOD + rise[0, 0]:
        raise CharacterisationError("the clock shape's edges overlap")
    if np.any(np.diff(rise[:, 0]) <= 0) or np.any(np.diff(fall[:, 0]) <= 0):
        raise CharacterisationError("the clock shape's edge times do not increase")

    first = first_clock_edge(clock)
    points = [(0.0, rise[0, 1])]
    for cycle in range(int(np.ceil(cycles)) + 1):
        edge = first + cycle * CLOCK_PERIOD
        points += [(edge + moment, level) for moment, level in rise]
        points += [(edge + clock.high + moment, level) for moment, level in fall]
    return " ".join(f"{moment:.6e} {level * vdd:.6f}" for moment, level in points)


def input_lines(suffix, differential_pwl, droop_per_v=0.0):
    """One sampler's differential source about cm, behind 50 ohm a side.

    droop_per_v lowers the common mode by that much times the square of the differential
    input, as the AFE's last stage does when it swings.
    """
    droop = f" - {droop_per_v:.6g} * v(diff{suffix}) * v(diff{suffix})" if droop_per_v else ""
    return [
        f"Bdp{suffix} inp_src{suffix} cm v = 0.5 * v(diff{suffix}){droop}",
        f"Bdn{suffix} inn_src{suffix} cm v = -0.5 * v(diff{suffix}){droop}",
        f"Vdiff{suffix} diff{suffix} 0 pwl({differential_pwl})",
        f"Rinp{suffix} inp_src{suffix} inp{suffix} 50",
        f"Rinn{suffix} inn_src{suffix} inn{suffix} 50",
    ]


def sampler_deck(title, vdd, common_mode, differential_pwl, trim, cycles, extra=(), clock=None,
                 droop_per_v=0.0, ib=IB_NOMINAL):
    """Samplers at one trim code, one for each differential PWL (a string gives one), nodes of the
    second and later suffixed by their number.

    With a ClockShape the clock pin is driven by a PWL source straight at the pin, since the
    shape was measured there; without one, by the 60 ps linear edge behind 50 ohm.
    """
    inputs = [differential_pwl] if isinstance(differential_pwl, str) else list(differential_pwl)
    magnitude, sign = abs(trim), 1 if trim > 0 else 0
    stop = SAMPLER_CLOCK_START + cycles * CLOCK_PERIOD
    width = CLOCK_PERIOD / 2 - CLOCK_EDGE
    lines = [title, header_lines(), f"Vdd vdd 0 {vdd}"]
    if clock is None:
        lines += [
            f"Vclk clk_src 0 pulse(0 {vdd} {SAMPLER_CLOCK_START:.6e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {width:.6e} {CLOCK_PERIOD:.6e})",
            "Rclk clk_src clk 50",
        ]
    else:
        lines.append(f"Vclk clk 0 pwl({clock_pwl(clock, vdd, cycles)})")
    lines.append(f"Vcm cm 0 {common_mode:.6f}")
    lines += [f"Vt{bit} t{bit} 0 {level * vdd}" for bit, level in enumerate(bits_of(magnitude, 6))]
    lines.append(f"Vts ts 0 {sign * vdd}")

    for index, pwl in enumerate(inputs, start=1):
        suffix = "" if index == 1 else str(index)
        lines += input_lines(suffix, pwl, droop_per_v)
        lines += [
            f"Iib{suffix} vdd ib{suffix} {ib:.6e}",
            f"X{index} inp{suffix} inn{suffix} clk t0 t1 t2 t3 t4 t5 ts ib{suffix} q{suffix} qb{suffix} vdd 0 sampler",
            f"Cq{suffix} q{suffix} 0 8f", f"Cqb{suffix} qb{suffix} 0 8f",
        ]
    lines += list(extra)
    return lines, stop


SAMPLER_PROBES = ["v(clk)", "v(x1.xm)", "v(x1.xp)", "v(q)", *DAC_PROBES]


def dac_nodes(table):
    """The offset DAC's outputs and its reference, by name, from a table that saved DAC_PROBES."""
    missing = [probe for probe in DAC_PROBES if probe not in table]
    if missing:
        raise CharacterisationError(f"the waveform holds no {', '.join(missing)}")
    return {probe[2:-1].split(".")[-1]: np.asarray(table[probe], dtype=float) for probe in DAC_PROBES}


def transition_pwl(moment, amplitude, rising):
    """-A to +A (or +A to -A) with its middle at moment."""
    before, after = (-amplitude, amplitude) if rising else (amplitude, -amplitude)
    half = APERTURE_INPUT_EDGE / 2
    return f"0 {before:.6f} {moment - half:.6e} {before:.6f} {moment + half:.6e} {after:.6f}"


def aperture_decisions(folder, vdd, common_mode, clock, amplitude, cases, tag):
    """q late in the first cycle for each (rising, moment) case, and each input's zero crossing at
    its pins, both after the clock's mid-rail crossing at its pin.

    Every case has its own sampler, so each decision starts from the deck's operating point.
    """
    edge = first_clock_edge(clock)
    inputs = [transition_pwl(edge + moment, amplitude, rising) for rising, moment in cases]
    suffixes = ["" if index == 0 else str(index + 1) for index in range(len(cases))]
    nodesets = [f".nodeset v(q{suffix})=0 v(qb{suffix})={vdd}" for suffix in suffixes]
    lines, stop = sampler_deck("* Gustrel sampler aperture decisions", vdd, common_mode, inputs, 0, 1,
                               extra=nodesets, clock=clock)
    probes = ["v(clk)", *DAC_PROBES]
    probes += [f"v({node}{suffix})" for suffix in suffixes for node in ("q", "inp", "inn")]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(probes),
              f"tran 1p {stop:.6e} 0 {SAMPLER_MAX_STEP:.3e}", f"wrdata aperture_{tag}.txt " + " ".join(probes),
              ".endc", ".end", ""]
    run_ngspice(folder, f"aperture_{tag}.sp", "\n".join(lines))
    table = measure.read_table(folder / f"aperture_{tag}.txt", probes)
    times = table["time"]
    check_idle(times, dac_nodes(table), 0.1e-9, SAMPLER_CLOCK_START, "aperture bench")

    edges = measure.crossings(times, table["v(clk)"], vdd / 2, rising=True)
    if len(edges) != 1:
        raise CharacterisationError(f"aperture bench: {len(edges)} rising clock edges, expected 1")
    read = stop - APERTURE_READ_MARGIN
    levels, positions = [], []
    for (rising, moment), suffix in zip(cases, suffixes):
        levels.append(float(np.interp(read, times, table[f"v(q{suffix})"])))
        differential = table[f"v(inp{suffix})"] - table[f"v(inn{suffix})"]
        zeros = measure.crossings(times, differential, 0.0, rising=rising)
        if len(zeros) == 0:
            raise CharacterisationError(f"aperture bench: the input {moment * 1e12:.2f} ps after the edge never crossed zero")
        positions.append(float(zeros[np.argmin(np.abs(zeros - edge - moment))] - edges[0]))
    return levels, positions


def bisect_flips(decide, cases, early, late, steps):
    """Moment at which each case's decision changes, all cases together: decide(list of (case, moment))
    gives one decision each. Returns the flips and each case's decision at the early end."""
    ends = decide([(case, early) for case in cases] + [(case, late) for case in cases])
    first = dict(zip(cases, ends[:len(cases)]))
    for case, last in zip(cases, ends[len(cases):]):
        if last == first[case]:
            raise CharacterisationError(f"{case}: the decision is {int(last)} at both {early * 1e12:.1f} "
                                        f"and {late * 1e12:.1f} ps")
    low, high = bisect_together(decide, {case: early for case in cases}, {case: late for case in cases}, steps, first)
    return {case: (low[case] + high[case]) / 2 for case in cases}, first


def aperture_from_flips(rising, falling):
    """Mean of the two flips, which cancels the sampler's offset, and the rising flip less the falling one."""
    if rising is None or falling is None or not (np.isfinite(rising) and np.isfinite(falling)):
        raise CharacterisationError("the aperture needs both a rising and a falling flip")
    return (rising + falling) / 2, rising - falling


def sampler_aperture(folder, vdd, common_mode, clock, amplitude_mv=APERTURE_MV):
    """Moment after the clock's mid-rail crossing at which a sharp input transition flips q,
    bisected for a rising and a falling transition together.

    Near the flip the StrongARM has not resolved when the clock falls, and q then ends where
    the latch drifts after reset. Every latch starts at q = 0, so that drift is the same for
    both directions. It moves the two flips apart by the same amount and leaves their mean.
    """
    before = child_cpu_seconds()
    calls = count()
    pin_delay = {}

    def decide(cases):
        call = next(calls)
        levels, positions = aperture_decisions(folder, vdd, common_mode, clock, amplitude_mv * 1e-3, cases,
                                               f"{amplitude_mv:g}mv_{call}")
        # the ends lie far from the flip, so their q must be at a rail
        if call == 0 and any(RAIL_SETTLED * vdd < level < (1 - RAIL_SETTLED) * vdd for level in levels):
            raise CharacterisationError(f"aperture bench: q did not settle at the span's ends "
                                        f"({', '.join(f'{level:.3f}' for level in levels)} V)")
        pin_delay.update({rising: position - moment for (rising, moment), position in zip(cases, positions)})
        return [level > vdd / 2 for level in levels]

    names = {True: "rising", False: "falling"}
    flips, first = bisect_flips(decide, (True, False), APERTURE_EARLY, APERTURE_LATE, APERTURE_STEPS)
    for rising, one in first.items():
        if one != rising:
            raise CharacterisationError(f"aperture bench: an early {names[rising]} transition gave q = {int(one)}")
    rising = flips[True] + pin_delay[True]
    falling = flips[False] + pin_delay[False]
    aperture, skew = aperture_from_flips(rising, falling)
    return {
        "aperture_ps": aperture * 1e12,
        "aperture_skew_ps": skew * 1e12,
        "aperture_rising_ps": rising * 1e12,
        "aperture_falling_ps": falling * 1e12,
        "aperture_amplitude_mv": float(amplitude_mv),
        "aperture_resolution_ps": (APERTURE_LATE - APERTURE_EARLY) / 2 ** APERTURE_STEPS * 1e12,
        "aperture_cpu_s": child_cpu_seconds() - before,
    }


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


def threshold_decisions(folder, vdd, common_mode, inputs, tag, droop_per_v=0.0, ib=IB_NOMINAL):
    """Decision of the first cycle after the operating point, for each (trim code, input) pair.

    Every pair gets its own operating point (alter and a fresh tran), so the DAC reference
    starts settled and no earlier decision is remembered.
    """
    lines, stop = sampler_deck("* Gustrel sampler decision per trim code", vdd, common_mode, "0 0", 0, 0.6,
                               extra=["Vguess guess 0 0", "Bdiff_total diff_total 0 v = v(diff) + v(guess)"],
                               droop_per_v=droop_per_v, ib=ib)
    lines = [line.replace("v(diff)", "v(diff_total)") if line.startswith(("Bdp", "Bdn")) else line for line in lines]
    probes = ["v(clk)", "v(x1.xm)", "v(x1.xp)", *DAC_PROBES]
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
        check_idle(times, dac_nodes(table), 0.1e-9, SAMPLER_CLOCK_START, f"trim {code}")
        try:
            one, _ = decision_before_reset(times, table["v(clk)"], table["v(x1.xm)"], table["v(x1.xp)"], vdd)
        except CharacterisationError as error:
            raise CharacterisationError(f"trim {code} at {level * 1e3:.2f} mV: {error}") from error
        decisions.append(one)
    return decisions


def bisect_together(decide, low, high, steps, low_decision):
    """Bounds on each case's switching point after steps of bisection, every case in one
    decide(list of (case, value)) call a step; low_decision[case] is its decision on the low side."""
    low, high = dict(low), dict(high)
    for _ in range(steps):
        middle = {case: (low[case] + high[case]) / 2 for case in low}
        for case, decision in zip(low, decide([(case, middle[case]) for case in low])):
            if decision == low_decision[case]:
                low[case] = middle[case]
            else:
                high[case] = middle[case]
    return low, high


def bisect_thresholds(decide, guesses, span, steps):
    """Threshold per code by bisection, all codes together: decide(list of (code, input)) gives one decision each."""
    low, high = bisect_together(decide, {code: guess - span for code, guess in guesses.items()},
                                {code: guess + span for code, guess in guesses.items()}, steps,
                                {code: False for code in guesses})
    resolution = 2 * span / 2 ** steps
    for code, guess in guesses.items():
        # a search that never turned back ran into the end of its span
        if low[code] - (guess - span) < resolution or (guess + span) - high[code] < resolution:
            raise CharacterisationError(f"trim {code}: the threshold lies outside {guess * 1e3:.1f} +- {span * 1e3:.1f} mV")
    return {code: (low[code] + high[code]) / 2 for code in guesses}


def trim_thresholds(folder, vdd, common_mode, droop_per_v=0.0, ib=IB_NOMINAL):
    """Threshold at each trim code: a one above it, a zero below it.

    The inputs droop as the AFE's output does and ib is the bias block's, so the table is
    the one that the lane's samplers see.
    """
    guesses = {code: code * TRIM_GUESS_MV * 1e-3 for code in TRIM_CODES}
    calls = iter(range(100))

    def decide(inputs):
        return threshold_decisions(folder, vdd, common_mode, inputs, f"pass{next(calls)}", droop_per_v, ib)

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


def bias_current(folder, vdd):
    """The bias block's output current into the samplers' DAC references, in A (operating point)."""
    lines = ["* Gustrel sampler bias current", header_lines(), f"Vdd vdd 0 {vdd}",
             "Xbias vdd 0 " + " ".join(f"ib{k}" for k in range(8)) + " bias"]
    for k in range(8):
        lines += [f"Vm{k} ib{k} ref{k} 0",
                  f"Xdac{k} offp{k} offn{k} 0 0 0 0 0 0 0 ref{k} vdd 0 smp_offset_dac"]
    lines += [".control", "op", "print " + " ".join(f"i(vm{k})" for k in range(8)), ".endc", ".end", ""]
    text = run_ngspice(folder, "sampler_bias.sp", "\n".join(lines)).read_text()
    currents = [operating_value(text, f"i(vm{k})") for k in range(8)]
    if not all(np.isfinite(currents)) or min(currents) <= 0:
        raise CharacterisationError(f"the bias block gives {currents} A to the samplers")
    return float(np.mean(currents))


def sampler(folder, vdd, common_mode, clock_shape=None, droop_per_v=0.0):
    if clock_shape is None:
        raise CharacterisationError("the sampler's aperture needs the interpolator's clock shape at the sampler's clock pin")
    result = sampler_aperture(folder, vdd, common_mode, clock_shape)
    ib = bias_current(folder, vdd)
    thresholds = trim_thresholds(folder, vdd, common_mode, droop_per_v, ib)
    table = trim_table(thresholds)
    delays = clock_to_q(folder, vdd, common_mode, thresholds[0])
    sensitivity, tau = sensitivity_mv(delays)
    # imported here because sampler_noise builds its decks with this module
    from gustrel import sampler_noise

    noise = sampler_noise.input_noise(folder, vdd, common_mode, clock_shape, level=thresholds[0])
    result.update({
        "noise_mv_rms": float(noise["noise_mv_rms"]),
        "input_noise": noise,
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
        "trim_ib_ua": ib * 1e6,
        "trim_droop_per_v": float(droop_per_v),
    })
    return result
