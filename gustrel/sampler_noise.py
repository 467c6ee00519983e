"""Sampler input-referred noise: the integrating phase's noise through the sampler's own decision window."""

import re
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import minimize
from scipy.special import log_ndtr

from gustrel import measure, sampler_char
from gustrel.char_common import CLOCK_EDGE, CLOCK_PERIOD, CharacterisationError, operating_value
from gustrel.spice import child_cpu_seconds, run_ngspice, setting

BOLTZMANN = 1.380649e-23

# The reference input lies BIAS above the level asked for (the code's threshold) and seeds
# the regeneration, so that the window is read on a growing decision well before the clock
# falls. Every other input is this plus a small step.
BIAS = 1e-3
STEP = 1e-3
BALANCE_LIMIT = 10e-3     # V, the reference's distance from the threshold, read from its decision
READ_LEVEL = 0.1          # V of |xp - xm| on the reference, where the window is read
TILES = 6                 # equal tiles from the clock's rise to the read
EARLY_TILE = 200e-12      # one more before the rise, for the input network's memory
TILE_RAMP = 2e-12
SUM_TOLERANCE = 0.05      # tiles against the step that spans them all
WINDOW_MARGIN = 20e-12    # transient beyond the read, or beyond the clock's fall

INJECTED_CHARGE = 10e-18  # C a node, opposite on the two nodes of a pair
INJECTION_WIDTH = 5e-12
INJECTION_READ = 5e-12    # after the injection ends

NOISE_START = 1e3         # Hz; slower noise is an offset drift, not a decision noise
NOISE_STOP = 1e11
NOISE_POINTS = 10         # a decade
FILTER_STOP = 1e12        # density held flat above NOISE_STOP
FILTER_POINTS = 100       # a decade
FILTER_STEP = 0.25e-12    # time grid of the window's transform
WHITE_AT = 1e9            # where the density is quoted
SUM_CHECK = 0.01          # devices' noise against the total
TOP_DEVICES = 8

HOLDS = {"intp": "Vholdp", "intn": "Vholdn"}
FEED_INDUCTANCE = 1e6     # H, a short at DC and open from NOISE_START up
SNAPSHOT_FRACTION = 0.5   # of the way from the crossing to the start of regeneration
SNAPSHOT_REPORT = ("clk", "intp", "intn", "xm", "xp", "gp", "gn")


class Window(NamedTuple):
    crossing: float       # clock's mid-rail rising crossing, absolute
    rise_start: float     # clock leaves the low rail, after the crossing
    regeneration: float   # after the crossing
    read: float           # after the crossing
    injection: float      # clock at RESET_READ of vdd, after the crossing
    fall: float           # clock back at RESET_READ of vdd, after the crossing
    snapshot: dict        # clock and every net of the sampler, part-way through the integration


# window from the reference transient

def window_times(times, clock, nodes, vdd):
    """Crossing, start of regeneration, read and snapshot of one decision.

    Regeneration starts where the common mode of xm and xp has fallen READ_DROP below
    its peak (the clock first kicks both above vdd). The window is read where |xp - xm|
    reaches READ_LEVEL, or where the clock has fallen to RESET_READ of vdd if that is
    earlier. The snapshot lies SNAPSHOT_FRACTION of the way from the crossing to the start
    of regeneration.
    """
    times = np.asarray(times, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if times.ndim != 1 or len(times) < 3 or clock.shape != times.shape or not np.all(np.isfinite(clock)):
        raise CharacterisationError("noise window: the clock wave does not match the time axis")
    for name in ("xm", "xp", "intp", "intn"):
        wave = np.asarray(nodes.get(name, []), dtype=float)
        if wave.shape != times.shape or not np.all(np.isfinite(wave)):
            raise CharacterisationError(f"noise window: no usable {name} wave")
    rising = measure.crossings(times, clock, vdd / 2, rising=True)
    if len(rising) != 1:
        raise CharacterisationError(f"noise window: {len(rising)} rising clock edges, expected 1")
    crossing = rising[0]
    high = measure.crossings(times, clock, sampler_char.RESET_READ * vdd, rising=True)
    high = high[high > crossing]
    fall = measure.crossings(times, clock, sampler_char.RESET_READ * vdd, rising=False)
    fall = fall[fall > crossing]
    if len(high) == 0 or len(fall) == 0:
        raise CharacterisationError("noise window: the clock did not rise and fall through "
                                    f"{sampler_char.RESET_READ * 100:g}% of vdd")
    low = np.nonzero((times < crossing) & (clock <= 0.02 * vdd))[0]
    if len(low) == 0:
        raise CharacterisationError("noise window: the clock was never low before its edge")

    minus, plus = np.asarray(nodes["xm"], dtype=float), np.asarray(nodes["xp"], dtype=float)
    during = (times > crossing) & (times < fall[0])
    common = (minus + plus) / 2
    peak = np.argmax(np.where(during, common, -np.inf))
    dropped = measure.crossings(times[peak:], common[peak:], common[peak] - sampler_char.READ_DROP, rising=False)
    if len(dropped) == 0 or dropped[0] >= fall[0]:
        raise CharacterisationError("noise window: xm and xp did not start to regenerate before the clock fell")
    regeneration = dropped[0]
    grown = measure.crossings(times, np.abs(plus - minus), READ_LEVEL, rising=True)
    grown = grown[grown > crossing]
    read = min(grown[0], fall[0]) if len(grown) else fall[0]
    if read <= regeneration:
        raise CharacterisationError("noise window: the decision grew before regeneration started")

    moment = crossing + SNAPSHOT_FRACTION * (regeneration - crossing)
    snapshot = {"clk": float(np.interp(moment, times, clock))}
    snapshot.update({name: float(np.interp(moment, times, np.asarray(wave, dtype=float))) for name, wave in nodes.items()})
    return Window(float(crossing), float(times[low[-1]] - crossing), float(regeneration - crossing),
                  float(read - crossing), float(high[0] - crossing), float(fall[0] - crossing), snapshot)


def clock_high(clock):
    """Mid-rail rising to falling crossing of the deck's clock."""
    return CLOCK_PERIOD / 2 if clock is None else clock.high


def deck_cycles(clock, end):
    """The deck's length in clock periods for a transient that ends at `end` after the first crossing."""
    return (sampler_char.first_clock_edge(clock) + end - sampler_char.SAMPLER_CLOCK_START) / CLOCK_PERIOD


def sampler_nodes(vectors):
    """Node voltages of the first sampler (its own nets and q, qb), keyed by their name in the deck,
    leaving out the devices' internal nodes."""
    nodes = {}
    for name, wave in vectors.items():
        match = re.fullmatch(r"v\(((x1\.[^#()]+)|q|qb)\)", name)
        if match:
            nodes[match.group(1)[3:] if match.group(2) else match.group(1)] = wave
    return nodes


def reference_window(folder, vdd, common_mode, clock, trim, level):
    """One decision of the reference input, read for its window and its mid-integration state."""
    nodeset = [f".nodeset v(q)=0 v(qb)={vdd}"]
    cycles = deck_cycles(clock, clock_high(clock) + 2 * CLOCK_EDGE + WINDOW_MARGIN)
    lines, stop = sampler_char.sampler_deck("* Gustrel sampler noise window", vdd, common_mode,
                                            f"0 {level + BIAS + STEP:.6e}", trim, cycles, extra=nodeset, clock=clock)
    lines += [".control", "save all", f"tran 1p {stop:.6e} 0 {sampler_char.SAMPLER_MAX_STEP:.3e}", "set filetype=ascii",
              "write noise_window.raw", ".endc", ".end", ""]
    run_ngspice(folder, "noise_window.sp", "\n".join(lines))
    vectors = read_raw(Path(folder) / "noise_window.raw")
    for name in ("time", "v(clk)"):
        if name not in vectors:
            raise CharacterisationError(f"noise window: no {name} in the transient")
    return window_times(vectors["time"], vectors["v(clk)"], sampler_nodes(vectors), vdd)


# decision window from small inputs

def tile_edges(window):
    """Absolute edges of the tiles: one long tile before the clock's rise, then TILES to the read."""
    start = window.crossing + window.rise_start
    fine = np.linspace(start, window.crossing + window.read, TILES + 1)
    edges = np.concatenate([[start - EARLY_TILE], fine])
    if edges[0] - TILE_RAMP <= 0 or np.any(np.diff(edges) <= 2 * TILE_RAMP):
        raise CharacterisationError("noise window: the tiles do not fit the deck")
    return edges


def tile_pwl(start, stop, base):
    half = TILE_RAMP / 2
    high = base + STEP
    return (f"0 {base:.6e} {start - half:.6e} {base:.6e} {start + half:.6e} {high:.6e} "
            f"{stop - half:.6e} {high:.6e} {stop + half:.6e} {base:.6e}")


def injection_lines(index, pair, moment):
    """Equal and opposite charges onto one pair of nodes of sampler `index`."""
    current = INJECTED_CHARGE / INJECTION_WIDTH
    points = (f"0 0 {moment:.6e} 0 {moment + TILE_RAMP:.6e} {{level}} {moment + TILE_RAMP + INJECTION_WIDTH:.6e} "
              f"{{level}} {moment + 2 * TILE_RAMP + INJECTION_WIDTH:.6e} 0")
    first, second = pair
    return [f"Iinj{index}a x{index}.{first} 0 pwl({points.format(level=f'{current:.6e}')})",
            f"Iinj{index}b x{index}.{second} 0 pwl({points.format(level=f'{-current:.6e}')})"]


def decision_window(folder, vdd, common_mode, clock, trim, level, window):
    """Each tile's share of the decision, the full step's, and the decision per volt of a pair's
    difference for the integrating nodes and for xm and xp.

    Every input has its own sampler, so every decision starts from the same operating point
    and the differences to the reference are the sampler's linear response.
    """
    edges = tile_edges(window)
    base = level + BIAS
    inputs = [f"0 {base:.6e}", f"0 {base + STEP:.6e}"]
    inputs += [tile_pwl(start, stop, base) for start, stop in zip(edges[:-1], edges[1:])]
    pairs = {"int": ("intp", "intn"), "x": ("xp", "xm")}
    injected = {name: len(inputs) + offset + 1 for offset, name in enumerate(pairs)}
    inputs += [f"0 {base:.6e}"] * len(pairs)
    suffixes = ["" if index == 1 else str(index) for index in range(1, len(inputs) + 1)]
    moment = window.crossing + window.injection
    extra = [f".nodeset v(q{suffix})=0 v(qb{suffix})={vdd}" for suffix in suffixes]
    for name, index in injected.items():
        extra += injection_lines(index, pairs[name], moment)
    cycles = deck_cycles(clock, window.read + WINDOW_MARGIN)
    lines, stop = sampler_char.sampler_deck("* Gustrel sampler noise window tiles", vdd, common_mode, inputs, trim,
                                            cycles, extra=extra, clock=clock)
    probes = ["v(clk)"] + [f"v(x{index}.{node})" for index in range(1, len(inputs) + 1) for node in ("xp", "xm")]
    probes += [f"v(x{index}.{node})" for index in [1] + list(injected.values()) for node in ("intp", "intn")]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(probes),
              f"tran 1p {stop:.6e} 0 {sampler_char.SAMPLER_MAX_STEP:.3e}", "wrdata noise_tiles.txt " + " ".join(probes),
              ".endc", ".end", ""]
    run_ngspice(folder, "noise_tiles.sp", "\n".join(lines))
    table = measure.read_table(Path(folder) / "noise_tiles.txt", probes)
    times = table["time"]
    read = window.crossing + window.read
    after = moment + 2 * TILE_RAMP + INJECTION_WIDTH + INJECTION_READ
    if times[-1] < read:
        raise CharacterisationError("noise window: the tile transient ended before the read")

    def at(index, first, second, moment):
        return float(np.interp(moment, times, table[f"v(x{index}.{first})"] - table[f"v(x{index}.{second})"]))

    decisions = np.array([at(index, "xp", "xm", read) for index in range(1, len(inputs) + 1)])
    responses = decisions - decisions[0]
    result = {"edges": edges - window.crossing, "tiles": responses[2:2 + len(edges) - 1] / STEP,
              "step": responses[1] / STEP, "reference": decisions[0]}
    for name, index in injected.items():
        first, second = pairs[name]
        moved = at(index, first, second, after) - at(1, first, second, after)
        result[f"{name}_volts"] = moved
        result[f"{name}_per_volt"] = responses[index - 1] / moved if moved else float("nan")
    return result


def smooth_window(edges, tiles, step=FILTER_STEP):
    """Decision weight against time from its integral over each tile: a clamped spline through
    the running integral at the tile edges, differentiated. Returns times, weights and the
    effective length (integral squared over the integral of the square)."""
    edges = np.asarray(edges, dtype=float)
    tiles = np.asarray(tiles, dtype=float)
    if edges.ndim != 1 or len(edges) < 3 or tiles.shape != (len(edges) - 1,):
        raise CharacterisationError("noise window: tiles and edges do not match")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(tiles))) or np.any(np.diff(edges) <= 0):
        raise CharacterisationError("noise window: the tiles hold a non-finite value or the edges do not increase")
    total = tiles.sum()
    if total <= 0:
        raise CharacterisationError("noise window: the tiles do not add to a positive decision")
    running = CubicSpline(edges, np.concatenate([[0.0], np.cumsum(tiles)]), bc_type="clamped")
    times = np.arange(edges[0], edges[-1] + step / 2, step)
    weights = running.derivative()(times)
    square = np.trapezoid(weights ** 2, times)
    return times, weights, float(total ** 2 / square)


# filters and sums

def filter_grid():
    decades = np.log10(FILTER_STOP / NOISE_START)
    return np.logspace(np.log10(NOISE_START), np.log10(FILTER_STOP), int(round(decades * FILTER_POINTS)) + 1)


def boxcar_response(frequency, length):
    """|H(f)|^2 of an average over `length`, 1 at DC."""
    return np.sinc(np.asarray(frequency, dtype=float) * length) ** 2


def window_response(frequency, times, weights):
    """|W(f) / W(0)|^2 of a decision weight sampled on an even time grid."""
    times = np.asarray(times, dtype=float)
    weights = np.asarray(weights, dtype=float)
    step = times[1] - times[0]
    area = weights.sum() * step
    if not np.isfinite(area) or area <= 0:
        raise CharacterisationError("noise window: the decision weight has no positive area")
    frequency = np.asarray(frequency, dtype=float)
    response = np.empty(len(frequency))
    for start in range(0, len(frequency), 64):
        part = frequency[start:start + 64, None]
        transform = (weights * np.exp(-2j * np.pi * part * (times - times[0]))).sum(axis=1) * step
        response[start:start + 64] = np.abs(transform / area) ** 2
    return response


def filtered_rms(frequency, density, response_frequency, response):
    """rms of a one-sided density (per root hertz) through a power response, on the response's grid.

    The density is interpolated in log frequency and held at its last value above its grid.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if (frequency.ndim != 1 or density.shape != frequency.shape or len(frequency) < 2
            or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0):
        raise CharacterisationError("noise spectrum: the frequencies do not increase from above zero")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise CharacterisationError("noise spectrum: a density is negative or not finite")
    power = np.interp(np.log(response_frequency), np.log(frequency), density ** 2)
    return float(np.sqrt(np.trapezoid(power * response, response_frequency)))


# noise at the frozen integrating state

def noise_deck_lines(lines, vdd, snapshot, level=0.0):
    """The sampler deck frozen at the snapshot: the clock at its level there, intp and intn held
    by sources that sense their current, every other net of the sampler fed its snapshot
    voltage through an inductor (the current that charged it in the transient, and no load
    on its noise), the input source given an AC value and the bench's 50 ohm noiseless."""
    replaced = {"Vclk": 0, "Rclk": 0, "Vdiff": 0, "Rinp": 0, "Rinn": 0}
    deck = []
    for line in lines:
        word = line.split(maxsplit=1)[0] if line.strip() else ""
        if word == "Vclk":
            line = f"Vclk clk 0 {snapshot['clk']:.6f}"
        elif word == "Rclk":
            line = None
        elif word == "Vdiff":
            line = f"Vdiff diff 0 dc {level + BIAS + STEP:.6e} ac 1"
        elif word in ("Rinp", "Rinn"):
            line += " noisy=0"
        if word in replaced:
            replaced[word] += 1
        if line is not None:
            deck.append(line)
    if any(replaced[word] != 1 for word in ("Vclk", "Vdiff", "Rinp", "Rinn")) or replaced["Rclk"] > 1:
        raise CharacterisationError("noise deck: the sampler deck's clock, input or source resistors are not where expected")
    for node in HOLDS:
        if node not in snapshot:
            raise CharacterisationError(f"noise deck: the snapshot holds no {node}")
    deck += [f"{source} x1.{node} 0 {snapshot[node]:.6f}" for node, source in HOLDS.items()]
    deck += [f"Hsensep isense mid {HOLDS['intp']} 1", f"Hsensen mid 0 {HOLDS['intn']} -1"]
    fed = [node for node in sorted(snapshot) if node not in HOLDS and node != "clk"]
    for index, node in enumerate(fed):
        net = node if node in ("q", "qb") else f"x1.{node}"
        deck += [f"Vfeed{index} feed{index} 0 {snapshot[node]:.6f}", f"Lfeed{index} feed{index} {net} {FEED_INDUCTANCE:g}"]
    return deck


def frozen_noise(folder, vdd, common_mode, clock, trim, level, window):
    """Differential noise current into the integrating nodes, held at the snapshot, and its gain from the input."""
    lines, _ = sampler_char.sampler_deck("* Gustrel sampler noise at the integrating state", vdd, common_mode,
                                         f"0 {level + BIAS + STEP:.6e}", trim, 1, clock=clock)
    lines = noise_deck_lines(lines, vdd, window.snapshot, level)
    currents = " ".join(f"i({source})" for source in HOLDS.values())
    decades = int(round(np.log10(NOISE_STOP / NOISE_START)))
    lines += [".control", "op", f"print {currents}",
              f"noise v(isense) vdiff dec {NOISE_POINTS} {NOISE_START:.3e} {NOISE_STOP:.3e} 1",
              "setplot noise1", "set filetype=ascii", "write noise_spectra.raw", ".endc", ".end", ""]
    log = run_ngspice(folder, "noise_spectra.sp", "\n".join(lines))
    text = Path(log).read_text()
    currents = {node: operating_value(text, f"i({source})") for node, source in HOLDS.items()}
    spectra = read_raw(Path(folder) / "noise_spectra.raw")
    if len(spectra["frequency"]) != decades * NOISE_POINTS + 1:
        raise CharacterisationError("noise spectra: the frequency grid is not the one asked for")
    return spectra, currents


def read_raw(path):
    """Every vector of an ascii raw file of real values, keyed by name; repeated names are
    summed in power, since ngspice lists some noise parts twice."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CharacterisationError(f"no noise spectra {path}: {error}") from error
    head, found, values = text.partition("Values:")
    count = re.search(r"^No\. Variables:\s*(\d+)", head, re.MULTILINE)
    points = re.search(r"^No\. Points:\s*(\d+)", head, re.MULTILINE)
    if not found or not count or not points or "complex" in head.lower():
        raise CharacterisationError(f"{path}: not an ascii raw file of real vectors")
    count, points = int(count.group(1)), int(points.group(1))
    names = []
    for line in head.partition("Variables:")[2].splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].isdigit():
            names.append(words[1].lower())
    numbers = values.split()
    if len(names) != count or points < 2 or len(numbers) != points * (count + 1):
        raise CharacterisationError(f"{path}: {len(numbers)} values for {points} points of {count} vectors")
    try:
        data = np.array(numbers, dtype=float).reshape(points, count + 1)
    except ValueError as error:
        raise CharacterisationError(f"{path}: unparsed number: {error}") from error
    if not np.all(np.isfinite(data)) or np.any(data[:, 0] != np.arange(points)):
        raise CharacterisationError(f"{path}: a value is not finite or the points are out of order")
    vectors = {}
    for name, column in zip(names, data[:, 1:].T):
        vectors[name] = np.sqrt(vectors[name] ** 2 + column ** 2) if name in vectors else column
    return vectors


def device_spectra(spectra):
    """Output noise of every device (its total, not its parts) and of its flicker parts, keyed by its path in the sampler."""
    names = set(spectra)
    totals, flicker = {}, {}
    for name, density in spectra.items():
        match = re.fullmatch(r"onoise_[a-z]+\.(.+)", name)
        if not match:
            continue
        path = match.group(1)
        stem, _, part = name.rpartition("_")
        if stem in names:
            if part in ("flicker", "1overf"):
                owner = re.fullmatch(r"onoise_[a-z]+\.(.+)", stem).group(1)
                flicker[owner] = np.sqrt(flicker.get(owner, 0.0) ** 2 + density ** 2)
            continue
        totals[path] = density
    return totals, flicker


def device_name(path):
    """x1.xcore.xmip.nsg13_lv_nmos -> xcore.xmip; x1.xtrim.xcb.r1 -> xtrim.xcb.r1."""
    parts = path.split(".")
    if parts[0] != "x1":
        return "bench." + path
    if len(parts) > 2 and parts[-1].startswith(("nsg13", "psg13")):
        parts = parts[:-1]
    return ".".join(parts[1:])


# the figure

def noise_pieces(spectra, response_frequency, response):
    """Input-referred rms of the whole, of its flicker and of each block and device, through one window."""
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in spectra:
            raise CharacterisationError(f"noise spectra: no {name}")
    frequency = spectra["frequency"]
    output, referred = spectra["onoise_spectrum"], spectra["inoise_spectrum"]
    if np.any(referred <= 0) or np.any(output <= 0):
        raise CharacterisationError("noise spectra: a zero density, so the input does not reach the integrating nodes")
    gain = output / referred
    totals, flicker = device_spectra(spectra)
    if not totals:
        raise CharacterisationError("noise spectra: no device's part is listed")
    summed = np.sqrt(sum(density ** 2 for density in totals.values()))
    if np.max(np.abs(summed / output - 1)) > SUM_CHECK:
        raise CharacterisationError("noise spectra: the devices' parts do not add up to the total")

    def rms(density):
        return filtered_rms(frequency, density / gain, response_frequency, response)

    devices = {}
    for path, density in totals.items():
        name = device_name(path)
        devices[name] = np.hypot(devices.get(name, 0.0), rms(density))
    blocks = {}
    for name, value in devices.items():
        block = name.split(".")[0]
        blocks[block] = float(np.hypot(blocks.get(block, 0.0), value))
    flicker_total = np.sqrt(sum(density ** 2 for density in flicker.values())) if flicker else np.zeros_like(output)
    largest = sorted(devices.items(), key=lambda item: -item[1])[:TOP_DEVICES]
    return {
        "total": rms(output),
        "flicker": rms(flicker_total),
        "blocks": blocks,
        "devices": {name: float(value) for name, value in largest},
        "gain": gain,
    }


def reset_noise(volts_moved, per_volt, step_per_volt, kelvin):
    """Input-referred rms of the kT/C charge left on a pair of nodes by their reset devices.

    INJECTED_CHARGE of each sign moved the pair's difference by volts_moved, which gives the
    capacitance that sets kT/C, and per_volt is the decision per volt of that difference.
    """
    if not (np.isfinite(volts_moved) and np.isfinite(per_volt) and np.isfinite(step_per_volt)) or volts_moved == 0:
        raise CharacterisationError("noise window: an injected charge did not move its nodes")
    if step_per_volt <= 0:
        raise CharacterisationError("noise window: a step at the input did not move the decision")
    capacitance = 2 * INJECTED_CHARGE / abs(volts_moved)
    return float(np.sqrt(2 * BOLTZMANN * kelvin / capacitance) * abs(per_volt) / step_per_volt), capacitance


def input_noise(folder, vdd, common_mode, clock=None, trim=0, level=0.0):
    """Input-referred noise of one sampler at one trim code, in mV rms, with its parts.

    `level` is the code's threshold in V, or near it, because the noise is that of the
    decision between the two outcomes; the run fails if the decision shows the reference
    input more than BALANCE_LIMIT away from it.

    Assumptions, each also in doc/notes/characterisation.md:
    - The noise is that of the current into intp and intn with the sampler frozen half-way
      from the clock's crossing to the start of regeneration (the clock at its level there,
      every other net at its transient voltage), and it stays so over the whole decision.
      Noise that enters at xm and xp during regeneration is left out.
    - Device noise, referred to the input through the gain at each frequency, is weighed
      over time as the decision weighs the input, which the small input tiles measure.
    - The reset devices leave kT/C on intp and intn and on xm and xp, with the capacitance
      read from an injected charge.
    - Noise below NOISE_START is an offset drift. The bench's 50 ohm and bias current are noiseless.
    """
    folder = Path(folder)
    before = child_cpu_seconds()
    kelvin = float(setting("SIGNOFF_TEMP")) + 273.15
    window = reference_window(folder, vdd, common_mode, clock, trim, level)
    shares = decision_window(folder, vdd, common_mode, clock, trim, level, window)
    if shares["step"] <= 0:
        raise CharacterisationError("noise window: a step at the input did not raise xp - xm")
    imbalance = shares["reference"] / shares["step"]
    if abs(imbalance) > BALANCE_LIMIT:
        raise CharacterisationError(f"noise window: the reference input lies {imbalance * 1e3:.1f} mV from the "
                                    f"threshold of trim {trim}; give that threshold as the level")
    if abs(shares["tiles"].sum() / shares["step"] - 1) > SUM_TOLERANCE:
        raise CharacterisationError(f"noise window: the tiles add to {shares['tiles'].sum() / shares['step']:.3f} "
                                    "of the step that spans them")
    times, weights, length = smooth_window(shares["edges"], shares["tiles"])
    spectra, currents = frozen_noise(folder, vdd, common_mode, clock, trim, level, window)

    grid = filter_grid()
    pieces = noise_pieces(spectra, grid, window_response(grid, times, weights))
    boxcar = noise_pieces(spectra, grid, boxcar_response(grid, window.regeneration))["total"]
    reset = {}
    capacitance = {}
    for pair in ("int", "x"):
        reset[pair], capacitance[pair] = reset_noise(shares[f"{pair}_volts"], shares[f"{pair}_per_volt"],
                                                     shares["step"], kelvin)
    total = np.sqrt(pieces["total"] ** 2 + reset["int"] ** 2 + reset["x"] ** 2)

    frequency = spectra["frequency"]
    gain = pieces["gain"]
    current = abs(currents["intp"]) + abs(currents["intn"])
    if current <= 0 or gain[0] <= 0:
        raise CharacterisationError("noise deck: no current or no gain into the integrating nodes")
    return {
        "noise_mv_rms": float(total * 1e3),
        "integrating_mv_rms": pieces["total"] * 1e3,
        "flicker_mv_rms": pieces["flicker"] * 1e3,
        "reset_int_mv_rms": reset["int"] * 1e3,
        "reset_x_mv_rms": reset["x"] * 1e3,
        "by_block_mv_rms": {name: value * 1e3 for name, value in sorted(pieces["blocks"].items())},
        "by_device_mv_rms": {name: value * 1e3 for name, value in pieces["devices"].items()},
        "density_nv_rthz": float(np.interp(np.log(WHITE_AT), np.log(frequency), spectra["inoise_spectrum"]) * 1e9),
        "gm_us": float(gain[0] * 1e6),
        "integration_gain_per_v": float(2 * gain[0] / current),
        "integrating_current_ua": float(current * 1e6),
        "window_ps": length * 1e12,
        "regeneration_ps": window.regeneration * 1e12,
        "boxcar_mv_rms": float(boxcar * 1e3),
        "read_ps": window.read * 1e12,
        "snapshot_ps": window.regeneration * SNAPSHOT_FRACTION * 1e12,
        "snapshot_v": {name: window.snapshot[name] for name in SNAPSHOT_REPORT if name in window.snapshot},
        "capacitance_ff": {name: value * 1e15 for name, value in capacitance.items()},
        "tile_sum": float(shares["tiles"].sum() / shares["step"]),
        "imbalance_mv": float(imbalance * 1e3),
        "tile_edges_ps": (shares["edges"] * 1e12).tolist(),
        "tile_shares": (shares["tiles"] / shares["step"]).tolist(),
        "trim": int(trim),
        "level_mv": float(level * 1e3),
        "cpu_s": child_cpu_seconds() - before,
    }


# transient check: seeded noise at the input, decisions fitted to a Gaussian

CHECK_OFFSETS = (-2.0, -1.0, 0.0, 1.0, 2.0)    # in the predicted sigma
CHECK_CYCLES = 60         # a level
CHECK_SKIP = 4            # cycles after the operating point, for the trim DAC to settle
CHECK_STEP = 25e-12       # between the noise's PWL points, a whole fraction of the period
CHECK_SEED = 16
CHECK_POINTS_A_LINE = 100


def pwl_response(frequency, step):
    """One-sided density squared, per unit variance of the points, of a PWL through independent points `step` apart."""
    return 2 * step * np.sinc(np.asarray(frequency, dtype=float) * step) ** 4


def injected_sigma(step, response_frequency, response):
    """Decision sigma, per unit rms of the PWL points, through a window's power response."""
    density = np.sqrt(pwl_response(response_frequency, step))
    return filtered_rms(response_frequency, density, response_frequency, response)


def check_levels(offsets, cycles, sigma, skip, rng):
    """One offset a cycle: none while the DAC settles, then every offset `cycles` times in a shuffled order."""
    order = np.repeat(np.asarray(offsets, dtype=float), cycles)
    return np.concatenate([np.zeros(skip), rng.permutation(order) * sigma])


def check_pwl(levels, points_rms, step, rng, first_edge, high, span):
    """Input PWL: each cycle's level, switched just after the previous cycle's clock has fallen,
    plus independent Gaussian points every step over `span` about each rising crossing.

    Noise outside the span would not move the decision (the tiles that span it add up to
    the whole step), and leaving it out saves most of the points that the transient must stop at.
    """
    periods = CLOCK_PERIOD / step
    if abs(periods - round(periods)) > 1e-6:
        raise CharacterisationError("transient check: the noise step does not divide the clock period")
    start, end = span
    switch = high + 2 * CLOCK_EDGE - CLOCK_PERIOD
    if not (switch + CLOCK_EDGE < start - step and end + step < high):
        raise CharacterisationError("transient check: the noise span does not fit between the level switches")
    offsets = np.arange(np.ceil(start / step), np.floor(end / step) + 1) * step
    points = [(0.0, levels[0])]
    for cycle, level in enumerate(levels):
        edge = first_edge + cycle * CLOCK_PERIOD
        if cycle:
            points += [(edge + switch, levels[cycle - 1]), (edge + switch + CLOCK_EDGE / 3, level)]
        noise = rng.normal(0.0, points_rms, len(offsets))
        points += [(edge + offsets[0] - step, level)] + list(zip(edge + offsets, level + noise))
        points += [(edge + offsets[-1] + step, level)]
    pairs = [f"{moment:.6e} {value:.6e}" for moment, value in points]
    lines = [" ".join(pairs[first:first + CHECK_POINTS_A_LINE]) for first in range(0, len(pairs), CHECK_POINTS_A_LINE)]
    return "\n+ ".join(lines)


def cycle_decisions(times, clock, minus, plus, latch, vdd):
    """Per rising clock edge: the sign of xp - xm where the clock has fallen to RESET_READ of vdd,
    and q at the edge (the previous decision, which the cell remembers)."""
    rising = measure.crossings(times, clock, vdd / 2, rising=True)
    falling = measure.crossings(times, clock, sampler_char.RESET_READ * vdd, rising=False)
    decisions, previous = [], []
    for edge in rising:
        after = falling[falling > edge]
        if len(after) == 0:
            break
        decisions.append(np.interp(after[0], times, plus - minus) > 0)
        previous.append(np.interp(edge, times, latch) > vdd / 2)
    return np.array(decisions, dtype=bool), np.array(previous, dtype=bool)


def probit_fit(levels, decisions, groups=None):
    """Maximum-likelihood P(1) = Phi((level - threshold[group]) / sigma), one sigma for all groups.

    Returns sigma, its standard error from the curvature, and the thresholds by group.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    groups = np.zeros(len(levels), dtype=int) if groups is None else np.asarray(groups, dtype=int)
    if levels.ndim != 1 or decisions.shape != levels.shape or groups.shape != levels.shape or len(levels) < 10:
        raise CharacterisationError("probit fit: levels, decisions and groups must be matching lists of ten or more")
    if not np.all(np.isfinite(levels)):
        raise CharacterisationError("probit fit: a level is not finite")
    names = np.unique(groups)
    for name in names:
        chosen = groups == name
        if decisions[chosen].all() or not decisions[chosen].any():
            raise CharacterisationError(f"probit fit: group {name} decided the same way every time")
    index = np.searchsorted(names, groups)
    centre, spread = np.mean(levels), np.std(levels)
    if spread == 0:
        raise CharacterisationError("probit fit: every level is the same")
    scaled = (levels - centre) / spread

    def cost(parameters):
        thresholds, sigma = parameters[:-1], np.exp(parameters[-1])
        score = (scaled - thresholds[index]) / sigma
        return -(log_ndtr(score[decisions]).sum() + log_ndtr(-score[~decisions]).sum())

    fit = minimize(cost, np.zeros(len(names) + 1), method="Nelder-Mead",
                   options={"xatol": 1e-7, "fatol": 1e-10, "maxiter": 40000, "maxfev": 40000})
    if not fit.success or not np.all(np.isfinite(fit.x)):
        raise CharacterisationError(f"probit fit did not converge: {fit.message}")
    if not -np.log(1e3) < fit.x[-1] < np.log(1e3):
        raise CharacterisationError("probit fit: the decisions do not resolve a sigma within the levels' spread")

    # curvature by central differences, sigma taken in its logarithm
    size = len(fit.x)
    delta = 1e-3
    hessian = np.empty((size, size))
    for row in range(size):
        for column in range(size):
            values = []
            for first, second in ((1, 1), (1, -1), (-1, 1), (-1, -1)):
                point = fit.x.copy()
                point[row] += first * delta
                point[column] += second * delta
                values.append(cost(point))
            hessian[row, column] = (values[0] - values[1] - values[2] + values[3]) / (4 * delta ** 2)
    try:
        covariance = np.linalg.inv(hessian)
    except np.linalg.LinAlgError as error:
        raise CharacterisationError("probit fit: the likelihood is flat") from error
    if not covariance[-1, -1] > 0:
        raise CharacterisationError("probit fit: the likelihood has no maximum in sigma")
    sigma = float(np.exp(fit.x[-1]) * spread)
    thresholds = {int(name): float(centre + value * spread) for name, value in zip(names, fit.x[:-1])}
    return sigma, sigma * float(np.sqrt(covariance[-1, -1])), thresholds


def transient_check(folder, vdd, common_mode, clock, noise, trim=0, offsets=CHECK_OFFSETS, cycles=CHECK_CYCLES,
                    seed=CHECK_SEED, step=CHECK_STEP):
    """Decisions of one sampler over many cycles with seeded white noise at its input, sized so that
    the window of `noise` (an input_noise result) predicts a sigma of noise_mv_rms, fitted for the
    sigma that they show. This checks the window, not the device noise: ngspice's transient has none.
    """
    folder = Path(folder)
    before = child_cpu_seconds()
    edges = np.asarray(noise["tile_edges_ps"], dtype=float) * 1e-12
    times, weights, _ = smooth_window(edges, noise["tile_shares"])
    grid = filter_grid()
    per_point = injected_sigma(step, grid, window_response(grid, times, weights))
    per_point_boxcar = injected_sigma(step, grid, boxcar_response(grid, noise["regeneration_ps"] * 1e-12))
    target = noise["noise_mv_rms"] * 1e-3
    points_rms = target / per_point

    rng = np.random.default_rng(seed)
    levels = check_levels(offsets, cycles, target, CHECK_SKIP, rng) + noise["level_mv"] * 1e-3
    pwl = check_pwl(levels, points_rms, step, rng, sampler_char.first_clock_edge(clock), clock_high(clock),
                    (edges[0], edges[-1]))
    lines, stop = sampler_char.sampler_deck("* Gustrel sampler noise transient check", vdd, common_mode, pwl, trim,
                                            len(levels), clock=clock)
    probes = ["v(clk)", "v(x1.xp)", "v(x1.xm)", "v(q)"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(probes),
              f"tran 1p {stop:.6e} 0 {sampler_char.SAMPLER_MAX_STEP:.3e}", "wrdata noise_check.txt " + " ".join(probes),
              ".endc", ".end", ""]
    run_ngspice(folder, "noise_check.sp", "\n".join(lines))
    table = measure.read_table(folder / "noise_check.txt", probes)
    decisions, previous = cycle_decisions(table["time"], table["v(clk)"], table["v(x1.xm)"], table["v(x1.xp)"],
                                          table["v(q)"], vdd)
    if len(decisions) != len(levels):
        raise CharacterisationError(f"transient check: {len(decisions)} decisions for {len(levels)} cycles")
    levels, decisions, previous = levels[CHECK_SKIP:], decisions[CHECK_SKIP:], previous[CHECK_SKIP:]

    # At slow q can stay where it is for many cycles, and a state met in a few cycles only
    # may have decided one way in all of them, which tells nothing of the threshold after it.
    usable = np.ones(len(levels), dtype=bool)
    for state in (False, True):
        chosen = previous == state
        if decisions[chosen].all() or not decisions[chosen].any():
            usable &= ~chosen
    if np.count_nonzero(usable) < len(levels) / 2:
        raise CharacterisationError(f"transient check: only {np.count_nonzero(usable)} of {len(levels)} "
                                    "cycles follow a state of q that decided both ways")
    sigma, error, thresholds = probit_fit(levels[usable], decisions[usable], previous[usable].astype(int))
    return {
        "check_sigma_mv": sigma * 1e3,
        "check_sigma_error_mv": error * 1e3,
        "check_predicted_mv": target * 1e3,
        "check_boxcar_predicted_mv": points_rms * per_point_boxcar * 1e3,
        "check_thresholds_mv": {("after_one" if name else "after_zero"): value * 1e3 for name, value in thresholds.items()},
        "check_points_mv_rms": points_rms * 1e3,
        "check_cycles": int(np.count_nonzero(usable)),
        "check_cycles_left_out": int(len(levels) - np.count_nonzero(usable)),
        "check_seed": int(seed),
        "check_cpu_s": child_cpu_seconds() - before,
    }
