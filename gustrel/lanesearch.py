"""The lane bench's own code searches on block benches: equaliser, interpolator phase and sampler trim."""

import numpy as np

from gustrel import channel, measure
from gustrel.lanedeck import (CLOCK_EDGE, CLOCK_PERIOD, CLOCK_START, PI_STEPS, TX_EDGE, TX_SWING, UI,
                              afe_instance, clock_sources, gray_sources, pi_instance, sampler_instance, supply,
                              term_instance, trim_bits)
from gustrel.prbs import prbs7
from gustrel.spice import BenchError, header_lines, run_ngspice


# equaliser

def sampler_loads(nodes_p, nodes_n, vdd):
    """Eight samplers with their clocks held low, as the AFE's load."""
    lines = [f"Vload_ib load_ib_src 0 {vdd}", f"Vload_vcm load_vcm 0 {vdd / 2}", "Vload_off load_off 0 0"]
    for index in range(8):
        lines.append(f"Iload_ib{index} vdd_load load_ib{index} 10u")
        lines.append(sampler_instance(f"load{index}", (nodes_p, nodes_n), "load_off", "load_off", ["load_off"] * 7,
                                      f"load_ib{index}", "load_vcm", (f"load_q{index}", f"load_qb{index}"),
                                      "vdd_load"))
        lines.append(f"Cload_q{index} load_q{index} 0 5f")
        lines.append(f"Cload_qb{index} load_qb{index} 0 5f")
    lines.append(f"Vdd_load vdd_load 0 {vdd}")
    return "\n".join(lines)


def equaliser_search(folder, which, vdd):
    """Periodic PRBS7 eye at the sampler input for each equaliser code.

    One AC sweep per code, at the harmonics of the 127-bit pattern, gives the transfer
    from an open-circuit source behind 50 ohm to the sampler input through the
    termination, the AFE and its eight sampler loads. Times the channel's S21 from the
    model and the transmitter's spectrum, its inverse FFT is the periodic waveform of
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
        term_instance("term", ("padp", "padn"), "vdd"),
        afe_instance("afe", ("padp", "padn"), ("smp_p", "smp_n"), "vdd"),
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
        if table.shape != (harmonics, 3) or not np.allclose(table[:, 0], base * np.arange(1, harmonics + 1),
                                                            rtol=1e-6):
            raise BenchError(f"equaliser search: code {code} gave no complete AC sweep")
        transfer = np.zeros(len(frequency), dtype=complex)
        transfer[1:harmonics + 1] = table[:, 1] + 1j * table[:, 2]
        # the AC source is 1 V differential open circuit, the bit levels are 2 * TX_SWING
        wave = np.fft.irfft(spectrum * edge * line * transfer * 2 * TX_SWING, points)
        height, delay_samples = measure.periodic_eye(wave, pattern, samples_per_ui)
        delay = delay_samples * UI / samples_per_ui
        results.append((height, code, delay))
    return results


# interpolator

def pi_phase(folder, code, vdd, tag):
    """Time of ph0's rising edges, modulo the clock period, at one interpolator code."""
    deck = [
        "* Gustrel interpolator phase at one code",
        header_lines(),
        supply("dd", "vdd", vdd),
        clock_sources(vdd),
        gray_sources(code, vdd),
        pi_instance("pi", "vdd"),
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

    Two codes half a turn apart give the phase per code. The nearest code is then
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


# sampler trim

def trim_search(folder, vdd):
    """Trim code that centres a sampler with its inputs shorted to vcm, by a binary search on majority."""
    def decisions(value):
        deck = [
            "* Gustrel sampler trim probe",
            header_lines(),
            supply("dd", "vdd", vdd),
            f"Vclk clk_src 0 pulse(0 {vdd} 0.2n {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {CLOCK_PERIOD / 2 - CLOCK_EDGE:.6e} "
            f"{CLOCK_PERIOD:.6e})",
            "Rclk clk_src clk 50",
            f"Vcal cal 0 {vdd}",
            f"Vvcm vcm 0 {vdd / 2}",
            f"Vinp inp 0 {vdd / 2}",
            f"Vinn inn 0 {vdd / 2}",
            "Iib vdd ib 10u",
        ]
        magnitude, sign = trim_bits(value)
        deck += [f"Vt{bit} t{bit} 0 {magnitude[bit] * vdd}" for bit in range(6)]
        deck += [
            f"Vts ts 0 {sign * vdd}",
            sampler_instance("1", ("inp", "inn"), "clk", "cal", [f"t{bit}" for bit in range(6)] + ["ts"], "ib", "vcm",
                             ("q", "qb"), "vdd"),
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
