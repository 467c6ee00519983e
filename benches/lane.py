#!/usr/bin/env python3
"""Gustrel transistor lane: PRBS7 from the bench transmitter through a channel to the demux words."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gustrel import channel, measure  # noqa: E402
from gustrel.spice import BenchError, header_lines, run_ngspice, setting, write_spiceinit  # noqa: E402
from gustrel import spice  # noqa: E402
from gustrel.measure import MeasurementError  # noqa: E402
from gustrel.prbs import prbs7  # noqa: E402

UI = 312.5e-12
CLOCK_PERIOD = 4 * UI
PI_STEPS = 64
TX_SWING = 0.4            # per side, open circuit: 800 mVppd into 100 ohm
TX_COMMON = 0.6
TX_EDGE = 80e-12
TX_START = 0.6e-9         # far end idles at 0 V differential until here
BIT_COUNT = 230
SETTLE_BITS = 24          # the AFE leaves the idle state
CLOCK_START = 0.3e-9
CLOCK_EDGE = 60e-12
RESET_RELEASE = 2.0e-9
MAX_STEP = 8e-12          # the step control shortens it at every edge
SUPPLY_RAMP = 0.2e-9      # every run starts from 0 V: the clocked cells have no unique operating point
SAMPLERS = ["d0", "d1", "d2", "d3", "e0", "e1", "e2", "e3"]
BLOCKS = {"term": "vdd_term", "afe": "vdd_afe", "sampler": "vdd_smp", "pi": "vdd_pi",
          "demux": "vdd_dmx", "bias": "vdd_bias"}


def supply(name, node, vdd):
    return spice.supply(name, node, vdd, SUPPLY_RAMP)


def gray(code):
    return code ^ (code >> 1)


def gray_sources(pi_code, vdd):
    pi_gray = gray(pi_code)
    return "\n".join(f"Vg{bit} g{bit} 0 {((pi_gray >> bit) & 1) * vdd}" for bit in range(6))


def code_sources(eq_code, pi_code, trims, vdd):
    lines = []
    eq_bits = {"ctle1": (eq_code >> 2) & 1, "ctle0": (eq_code >> 1) & 1, "vga0": eq_code & 1}
    for name, bit in eq_bits.items():
        lines.append(f"V{name} {name} 0 {bit * vdd}")
    lines.append(gray_sources(pi_code, vdd))
    for name in SAMPLERS:
        value = trims[name]
        magnitude, sign = abs(value), 1 if value > 0 else 0
        for bit in range(6):
            lines.append(f"Vt{name}_{bit} t{name}_{bit} 0 {((magnitude >> bit) & 1) * vdd}")
        lines.append(f"Vt{name}_s t{name}_s 0 {sign * vdd}")
    return "\n".join(lines)


def clock_sources(vdd):
    lines = []
    for name, delay, invert in (("ckip", 0, False), ("ckin", 0, True), ("ckqp", UI, False), ("ckqn", UI, True)):
        low, high = (vdd, 0) if invert else (0, vdd)
        start = CLOCK_START + delay
        width = CLOCK_PERIOD / 2 - CLOCK_EDGE
        lines.append(f"V{name} {name}_src 0 pulse({low} {high} {start:.6e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {width:.6e} {CLOCK_PERIOD:.6e})")
        lines.append(f"R{name} {name}_src {name} 50")
    return "\n".join(lines)


# transmitter

def transmitter_pwl(bits, sign):
    """PWL of one side's open-circuit voltage: idle at the common mode, then the bits with linear edges."""
    points = [(0.0, TX_COMMON)]
    level = TX_COMMON
    for index, bit in enumerate(bits):
        target = TX_COMMON + sign * TX_SWING * (1 if bit else -1)
        start = TX_START + index * UI
        if target != level:
            points.append((start, level))
            points.append((start + TX_EDGE, target))
            level = target
    end = TX_START + len(bits) * UI
    points.append((end + 1e-9, level))
    return " ".join(f"{time:.6e} {value:.4f}" for time, value in points)


def transmitter_lines(bits):
    return "\n".join([
        f"Vtxp txp_src 0 pwl({transmitter_pwl(bits, +1)})",
        f"Vtxn txn_src 0 pwl({transmitter_pwl(bits, -1)})",
        "Rtxp txp_src txp 50",
        "Rtxn txn_src txn 50",
        "Ctxp txp 0 200f",
        "Ctxn txn 0 200f",
    ])


# code search on block benches

def sampler_loads(nodes_p, nodes_n, vdd):
    """Eight samplers with their clocks held low, as the AFE's load."""
    lines = ["Vload_off load_off 0 0"]
    for index in range(8):
        trims = " ".join(["load_off"] * 7)
        lines.append(f"Iload_ib{index} vdd_load load_ib{index} 10u")
        lines.append(f"Xload{index} {nodes_p} {nodes_n} load_off {trims} load_ib{index} "
                     f"load_q{index} load_qb{index} vdd_load 0 sampler")
        lines.append(f"Cload_q{index} load_q{index} 0 5f")
        lines.append(f"Cload_qb{index} load_qb{index} 0 5f")
    lines.append(f"Vdd_load vdd_load 0 {vdd}")
    return "\n".join(lines)


def equaliser_search(folder, which, vdd):
    """Periodic PRBS7 eye at the sampler input for each equaliser code.

    One AC sweep per code, at the harmonics of the 127-bit pattern, gives the transfer
    from an open-circuit source behind 50 ohm to the sampler input through the
    termination, the AFE and its eight sampler loads. Times the channel's S21 from the
    model, and the transmitter's spectrum, its inverse FFT is the periodic waveform of
    the linearised lane.
    """
    harmonics = 400
    base = 1.0 / (127 * UI)
    deck = [
        "* Gustrel equaliser search, AC at the pattern harmonics",
        header_lines(),
        "Vsp src_p 0 dc 0.6 ac 0.5",
        "Vsn src_n 0 dc 0.6 ac -0.5",
        "Rsp src_p padp 50",
        "Rsn src_n padn 50",
        f"Vdd vdd 0 {vdd}",
        "Xterm padp padn vdd 0 rx_term",
        "Xafe padp padn smp_p smp_n ctle0 ctle1 vga0 0 vdd 0 afe",
        "XCw_smp_p smp_p 0 cparasitic c=30f",
        "XCw_smp_n smp_n 0 cparasitic c=30f",
        sampler_loads("smp_p", "smp_n", vdd),
        "Vctle1 ctle1 0 0", "Vctle0 ctle0 0 0", "Vvga0 vga0 0 0",
        ".control",
        "set wr_singlescale", "set wr_vecnames",
    ]
    for code in range(8):
        deck += [
            f"alter vctle1 dc = {((code >> 2) & 1) * vdd}",
            f"alter vctle0 dc = {((code >> 1) & 1) * vdd}",
            f"alter vvga0 dc = {(code & 1) * vdd}",
            f"ac lin {harmonics} {base:.6e} {harmonics * base:.6e}",
            "let hr = real(v(smp_p) - v(smp_n))",
            "let hi = imag(v(smp_p) - v(smp_n))",
            f"wrdata eq_code{code}.txt hr hi",
        ]
    deck += [".endc", ".end", ""]
    run_ngspice(folder, "equaliser_search.sp", "\n".join(deck))

    pattern = prbs7(127)
    samples_per_ui = 32
    points = 127 * samples_per_ui
    spectrum = np.fft.rfft(np.repeat(2.0 * pattern - 1.0, samples_per_ui))
    frequency = np.fft.rfftfreq(points, UI / samples_per_ui)
    line = np.zeros(len(frequency), dtype=complex)
    line[1:harmonics + 1] = channel.s21(channel.channel(which), frequency[1:harmonics + 1])
    # linear edges starting on the bit boundary: a box filter, delayed by half an edge
    edge = np.sinc(frequency * TX_EDGE) * np.exp(-1j * np.pi * frequency * TX_EDGE)
    results = []
    for code in range(8):
        table = np.loadtxt(folder / f"eq_code{code}.txt", skiprows=1, ndmin=2)
        if table.shape != (harmonics, 3) or not np.allclose(table[:, 0], base * np.arange(1, harmonics + 1), rtol=1e-6):
            raise BenchError(f"equaliser search: code {code} gave no complete AC sweep")
        transfer = np.zeros(len(frequency), dtype=complex)
        transfer[1:harmonics + 1] = table[:, 1] + 1j * table[:, 2]
        # the AC source is 1 V differential open circuit; the bit levels are 2 * TX_SWING
        wave = np.fft.irfft(spectrum * edge * line * transfer * 2 * TX_SWING, points)
        height, delay_samples = measure.periodic_eye(wave, pattern, samples_per_ui)
        delay = delay_samples * UI / samples_per_ui
        results.append((height, code, delay))
    return results


def pi_phase(folder, code, vdd, tag):
    """Time of ph0's rising edges, modulo the clock period, at one interpolator code."""
    deck = [
        "* Gustrel interpolator phase at one code",
        header_lines(),
        supply("dd", "vdd", vdd),
        clock_sources(vdd),
        gray_sources(code, vdd),
        "Xpi ckip ckin ckqp ckqn g0 g1 g2 g3 g4 g5 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 dk0 dk1 dk2 dk3 dk4 dk5 dk6 dk7 vdd 0 pi",
    ]
    for k in range(8):
        deck.append(f"XCw_ph{k} ph{k} 0 cparasitic c=40f")
        deck.append(f"XCw_dk{k} dk{k} 0 cparasitic c=60f")
    deck += [
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        f"tran 5p {CLOCK_START + 5 * CLOCK_PERIOD:.6e} 0 5p uic",
        f"wrdata pi_{tag}.txt v(ph0)",
        ".endc", ".end", "",
    ]
    run_ngspice(folder, f"pi_{tag}.sp", "\n".join(deck))
    table = measure.read_table(folder / f"pi_{tag}.txt", ["v(ph0)"])
    edges = measure.crossings(table["time"], table["v(ph0)"], vdd / 2, rising=True)
    edges = edges[edges > CLOCK_START + 3 * CLOCK_PERIOD]
    if len(edges) < 1:
        raise BenchError(f"interpolator code {code}: ph0 does not toggle")
    return float(edges[-1] % CLOCK_PERIOD)


def circular_error(a, b, period):
    return (a - b + period / 2) % period - period / 2


def interpolator_search(folder, target, vdd):
    """Interpolator code whose data phases land on the target time modulo one UI.

    Two codes half a turn apart give the phase per code; the nearest code is then
    measured and moved by its remaining error, at most twice.
    """
    anchors = {code: pi_phase(folder, code, vdd, f"c{code}") for code in (0, 32)}
    step = CLOCK_PERIOD / PI_STEPS
    guess = None
    best_error = None
    for code, phase in anchors.items():
        for candidate in range(code - 16, code + 16):
            predicted = phase + (candidate - code) * step
            error = abs(circular_error(predicted, target, UI))
            if best_error is None or error < best_error:
                guess, best_error = candidate % PI_STEPS, error
    measured = dict(anchors)
    for _ in range(3):
        if guess not in measured:
            measured[guess] = pi_phase(folder, guess, vdd, f"c{guess}")
        error = circular_error(measured[guess], target, UI)
        move = int(round(-error / step))
        if move == 0 or (guess + move) % PI_STEPS in measured:
            break
        guess = (guess + move) % PI_STEPS
    code = min(measured, key=lambda c: abs(circular_error(measured[c], target, UI)))
    return code, measured[code]


def trim_search(folder, vdd):
    """Trim code that centres a sampler with both inputs at mid-rail, by a binary search on majority."""
    def decisions(value):
        trims = {name: value for name in SAMPLERS}
        magnitude, sign = abs(value), 1 if value > 0 else 0
        deck = [
            "* Gustrel sampler trim probe",
            header_lines(),
            supply("dd", "vdd", vdd),
            f"Vclk clk_src 0 pulse(0 {vdd} 0.2n {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {CLOCK_PERIOD / 2 - CLOCK_EDGE:.6e} {CLOCK_PERIOD:.6e})",
            "Rclk clk_src clk 50",
            f"Vinp inp 0 {vdd / 2}",
            f"Vinn inn 0 {vdd / 2}",
            "Iib vdd ib 10u",
        ]
        for bit in range(6):
            deck.append(f"Vt{bit} t{bit} 0 {((magnitude >> bit) & 1) * vdd}")
        deck += [
            f"Vts ts 0 {sign * vdd}",
            "X1 inp inn clk t0 t1 t2 t3 t4 t5 ts ib q qb vdd 0 sampler",
            "Cq q 0 8f", "Cqb qb 0 8f",
            ".control", "set wr_singlescale", "set wr_vecnames",
            f"tran 1p {0.2e-9 + 8 * CLOCK_PERIOD:.6e} 0 5p uic",
            f"wrdata trim_{value}.txt v(q) v(clk)",
            ".endc", ".end", "",
        ]
        run_ngspice(folder, f"trim_{value}.sp", "\n".join(deck))
        table = measure.read_table(folder / f"trim_{value}.txt", ["v(q)", "v(clk)"])
        edges = measure.crossings(table["time"], table["v(clk)"], vdd / 2, rising=True)[1:]
        levels = measure.logic_levels(table["time"], [table["v(q)"]], edges + 0.9 * CLOCK_PERIOD - 0.05e-9, vdd / 2)
        return float(levels.mean())

    # a higher code raises the threshold, so ones become rarer
    low, high = -63, 63
    while high - low > 1:
        middle = (low + high) // 2
        if decisions(middle) > 0.5:
            low = middle
        else:
            high = middle
    return low if abs(low) <= abs(high) else high


# the lane

def lane_deck(channel_file, channel_name, bits, eq_code, pi_code, trims, vdd, stop):
    probes = ["v(txp_src)", "v(txn_src)", "v(padp)", "v(padn)", "v(xlane.smp_p)", "v(xlane.smp_n)",
              "v(clk100)", "v(clk200)"]
    probes += [f"v(xlane.ph{k})" for k in range(8)]
    probes += [f"v(xlane.q{name})" for name in SAMPLERS]
    probes += [f"v(dout{i})" for i in range(16)]
    probes += [f"i(v{node})" for node in BLOCKS.values()]
    dout = " ".join(f"dout{i}" for i in range(16))
    trim_ports = " ".join(f"t{name}_{b}" for name in SAMPLERS for b in list(range(6)) + ["s"])
    supplies = "\n".join(supply(node, node, vdd) for node in BLOCKS.values())
    lines = [
        "* Gustrel transistor lane",
        header_lines(),
        f".include {ROOT / 'circuits/rx_lane.sp'}",
        f".include {channel_file}",
        transmitter_lines(bits),
        f"Xch txp txn padp padn {channel_name}",
        clock_sources(vdd),
        code_sources(eq_code, pi_code, trims, vdd),
        f"Vrstb rstb_src 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + CLOCK_EDGE:.4e} {vdd})",
        "Rrstb rstb_src rstb 50",
        "Vcal cal 0 0",
        supplies,
        f"Xlane padp padn ckip ckin ckqp ckqn g0 g1 g2 g3 g4 g5 ctle0 ctle1 vga0 cal {trim_ports}",
        f"+ rstb {dout} clk200 clk100 {' '.join(BLOCKS.values())} 0 rx_lane",
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        "save " + " ".join(probes),
        f"tran {MAX_STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e} uic",
        "wrdata lane.txt " + " ".join(probes),
        ".endc", ".end", "",
    ]
    return "\n".join(lines), probes


def evaluate(table, bits, vdd, stop):
    time = table["time"]
    threshold = vdd / 2
    falling = measure.crossings(time, table["v(clk100)"], threshold, rising=False)
    rising = measure.crossings(time, table["v(clk100)"], threshold, rising=True)
    word_times = np.sort(np.concatenate([falling, rising]))
    word_times = word_times[word_times < stop - 1e-9]
    if len(word_times) < 10:
        raise MeasurementError(f"clk100 gave only {len(word_times)} edges")
    data_words = measure.logic_levels(time, [table[f"v(dout{i})"] for i in range(16)], word_times, threshold)
    received = data_words.reshape(-1)

    # bit compare
    start = measure.align_prbs(received, prbs7(127))
    sent_settled = SETTLE_BITS
    first = max(0, start + sent_settled)
    errors, compared = measure.compare_bits(received, bits, start, first)
    figures = {"errors": errors, "bits": compared}

    # latency: pad time of each compared bit to its register edge
    tx = table["v(txp_src)"] - table["v(txn_src)"]
    pad = table["v(padp)"] - table["v(padn)"]
    delay = measure.channel_delay(time, tx, pad, 10e-9, 2e-12)
    registered = measure.register_times(falling, rising, word_times)
    rows = np.arange(first, len(received))
    sent_index = rows - start
    rows = rows[(sent_index >= 0) & (sent_index < len(bits))]
    word_of_row = rows // 16
    register = registered[word_of_row]
    keep = np.isfinite(register)
    pad_time = TX_START + (rows - start) * UI + delay
    latency = register[keep] - pad_time[keep]
    figures["latency_ns"] = float(latency.max() * 1e9)
    figures["channel_delay_ns"] = delay * 1e9

    # eye at the sampler input, at each data sampler's own clock edge
    differential = table["v(xlane.smp_p)"] - table["v(xlane.smp_n)"]
    instants = np.sort(np.concatenate([
        measure.crossings(time, table[f"v(xlane.ph{2 * k})"], threshold, rising=True) for k in range(4)]))
    settled_time = TX_START + delay + SETTLE_BITS * UI
    instants = instants[(instants > settled_time) & (instants < TX_START + delay + len(bits) * UI)]
    values = np.interp(instants, time, differential)
    shift = measure.bit_shift(instants, values, bits, TX_START, UI, 64)
    index = np.round((instants - TX_START) / UI).astype(int) - shift
    valid = (index >= 0) & (index < len(bits))
    figures["eye_mv"] = measure.eye_height(values[valid], bits[index[valid]]) * 1e3
    figures["eye_samples"] = int(np.count_nonzero(valid))

    # edge samplers' votes at the held code, from the samplers' own outputs
    decided = {name: measure.sampler_decisions(time, table[f"v(xlane.ph{phase})"], table[f"v(xlane.q{name})"], threshold)
               for name, phase in zip(SAMPLERS, (0, 2, 4, 6, 1, 3, 5, 7))}
    data_times = np.concatenate([decided[name][0] for name in SAMPLERS[:4]])
    data_bits = np.concatenate([decided[name][1] for name in SAMPLERS[:4]])
    edge_times = np.concatenate([decided[name][0] for name in SAMPLERS[4:]])
    edge_bits = np.concatenate([decided[name][1] for name in SAMPLERS[4:]])
    settled = data_times > settled_time
    data, edges = measure.interleave(data_times[settled], data_bits[settled], edge_times, edge_bits)
    early, late = measure.early_late(data, edges)
    figures["early_votes"] = early
    figures["late_votes"] = late

    # power by block over the compared window
    window_start, window_stop = settled_time, stop
    for block, node in BLOCKS.items():
        figures[f"power_{block}_mw"] = measure.supply_power(time, table[f"i(v{node})"], vdd, window_start, window_stop) * 1e3
    # the edge demux is not simulated in the lane; it is counted as a copy of the data demux
    figures["power_edge_demux_mw"] = figures["power_demux_mw"]
    figures["power_mw"] = sum(value for name, value in figures.items() if name.startswith("power_"))
    return figures


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("long", "short"):
        raise BenchError("usage: lane.py long|short")
    which = sys.argv[1]
    folder = Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    write_spiceinit(folder)

    channel_name = f"channel_{which}"
    channel_file = folder / f"{channel_name}.sp"
    channel.write_ladder(channel.channel(which), channel_file)

    # codes from block benches
    eyes = equaliser_search(folder, which, vdd)
    for eye, code, delay in eyes:
        print(f"search_eye_code{code}_mv = {eye * 1e3:.2f}")
    eye, eq_code, cursor_delay = max(eyes)
    target = (TX_START + cursor_delay) % UI
    pi_code, phase = interpolator_search(folder, target, vdd)
    trim = trim_search(folder, vdd)
    trims = {name: trim for name in SAMPLERS}
    print(f"eq_code = {eq_code}")
    print(f"pi_code = {pi_code}")
    print(f"trim_code = {trim}")
    print(f"phase_error_ps = {circular_error(phase, target, UI) * 1e12:.2f}")

    # transistor lane
    bits = prbs7(BIT_COUNT)
    stop = TX_START + BIT_COUNT * UI + 1e-9
    text, probes = lane_deck(channel_file, channel_name, bits, eq_code, pi_code, trims, vdd, stop)
    run_ngspice(folder, "lane.sp", text)
    table = measure.read_table(folder / "lane.txt", probes)
    figures = evaluate(table, bits, vdd, stop)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, OSError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
