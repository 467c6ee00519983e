"""Interpolator characterisation: phase of each output per code from settled holds."""

import re
from pathlib import Path

import numpy as np

from gustrel import measure
from gustrel.char_common import (CLOCK_EDGE, CLOCK_PERIOD, PI_STEPS, UI, CharacterisationError, bits_of, gray,
                                 operating_value, read_state)
from gustrel.spice import header_lines, run_ngspice, setting

PI_CODES = (0, 8)
PI_PREROLL_PERIODS = 1
PI_LATENCY_PERIODS = 1.25   # the first moved edge came 2.46 periods after the pins at tt, 2.26 at fast, 2.57 at slow
PI_MAX_STEP = 10e-12      # 20 ps moved edges by up to 3.5 ps, a sixth of a code step
PI_CLOCK_START = 0.2e-9   # at most a fifth of a period, so both clock pairs are flat at time zero
# Periods of the clocked path's settling run and of each later code, per corner. At tt
# the last output took a new code 3.7 periods after the pins, and every period was within
# 0.1 ps of 1250 ps 6.3 periods after them. The slow corner settles slowest, so it gets
# the most, and a corner not named here gets the slow counts.
PI_SETTLE_PERIODS = {"tt": 4, "fast": 4}   # the latest output's second edge comes 2.84 periods in at tt, code 0
PI_HOLD_PERIODS = {"tt": 7, "fast": 7}     # 6 left ph5's last period 1.9 ps long at tt, ph6's 0.6 ps at fast
PI_SLOW_SETTLE_PERIODS = 7
PI_SLOW_HOLD_PERIODS = 9   # the even outputs' periods came within 0.3 ps 7.4 periods after the pins

PERIOD_TOLERANCE = 1e-12
PI_FOLLOW_STEPS = 4
PI_SINGLE_HOLD_PERIODS = 3   # a hold at one code from its settled start, two whole periods to read

# lane loads on the outputs (circuits/rx_lane.sp)
PHASE_WIRE = 10e-15
DIVIDER_WIRE = 20e-15
DIVIDER_INPUT = 2.7e-15      # dk input of one demux, AC at tt; the lane has two
LOAD_INPUT = 0.1             # V differential on the load samplers, so each decides at once



def pi_counts(corner):
    """Periods of the settling run and of each held code at the corner."""
    return PI_SETTLE_PERIODS.get(corner, PI_SLOW_SETTLE_PERIODS), PI_HOLD_PERIODS.get(corner, PI_SLOW_HOLD_PERIODS)


def pi_schedule(hold=PI_SLOW_HOLD_PERIODS, codes=PI_CODES):
    """Code on the Gray pins per clock period: the first code for PI_PREROLL_PERIODS, then each code in turn.

    A single code is held PI_SINGLE_HOLD_PERIODS from its settled start.
    """
    if len(codes) == 1:
        return [codes[0]] * PI_SINGLE_HOLD_PERIODS
    periods = [codes[0]] * PI_PREROLL_PERIODS
    for code in codes[1:]:
        periods += [code] * hold
    return periods


def gray_pwl(schedule, bit, vdd):
    """One Gray pin, switched three quarters of a period after an I clock rising edge with 60 ps edges."""
    values = [((gray(code) >> bit) & 1) * vdd for code in schedule]
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            moment = change_time(index)
            points += [(moment, values[index - 1]), (moment + CLOCK_EDGE, values[index])]
    return " ".join(f"{moment:.6e} {value:.3f}" for moment, value in points)


def change_time(index):
    """Three quarters of a period after an I clock edge: the Gray register loads on the Q or
    the Ib pin's edge, a quarter or half a period after the I edge, and pins that changed a
    quarter period after it met that load within 80 to 170 ps, where a change of two Gray
    bits could be taken half."""
    return PI_CLOCK_START + index * CLOCK_PERIOD + 3 * CLOCK_PERIOD / 4


def pi_stop(schedule):
    return change_time(len(schedule)) + CLOCK_PERIOD / 4


# Each output as an offset on ph0's code (even) or ph1's (odd): ph2 at code c stands
# where ph0 stands at code c + 16.
PI_OUTPUTS = {f"ph{index}": ("odd" if index % 2 else "even", 16 * (index // 2)) for index in range(8)}


PI_DECODER_OUTPUTS = ("t0", "t1", "t2", "t3", "te", "z1", "z0")


def decoded(code):
    """The decoder's outputs for a code: the B line's weight is 8 t3 + 4 t2 + 2 t1 + t0 + te, and
    z1 and z0 flag the A and B lines with no weight."""
    gray_bits = bits_of(gray(code), 6)
    t3 = gray_bits[3]
    t2 = t3 ^ gray_bits[2]
    t1 = t2 ^ gray_bits[1]
    t0 = t1 ^ gray_bits[0]
    te = gray_bits[5] ^ gray_bits[4]
    weight_bits = (t0, t1, t2, t3, te)
    return {"t0": t0, "t1": t1, "t2": t2, "t3": t3, "te": te,
            "z1": int(all(weight_bits)), "z0": int(not any(weight_bits))}


def code_bits(code):
    """Every bit a register of the pi holds for the code: the Gray bits g0..g5 and the decoder's outputs."""
    bits = {f"g{bit}": level for bit, level in enumerate(bits_of(gray(code), 6))}
    bits.update(decoded(code))
    return bits


# register flops of the pi: output, complement, and the bit held once a code has settled
PI_FLOPS = {f"xg{bit}": (f"gq{bit}", f"gqb{bit}", f"g{bit}") for bit in range(6)}
PI_FLOPS.update({f"xq{bit}": (f"qt{bit}", f"qtb{bit}", f"t{bit}") for bit in range(4)})
PI_FLOPS.update(xqe=("qte", "qteb", "te"), xqz1=("wz1", "wz1b", "z1"), xqz0=("wz0", "wz0b", "z0"),
                xqg4=("wg4", "wg4b", "g4"), xqg5=("wg5", "wg5b", "g5"),
                xs4=("s4", "s4b", "g4"), xs5=("s5", "s5b", "g5"),
                xc4=("isa", "isab", "g4"), xc5=("isb", "isbb", "g5"))
PI_FLOPS.update({f"xi{bit}": (f"it{bit}", f"itb{bit}", f"t{bit}") for bit in range(4)})
PI_FLOPS["xie"] = ("ite", "iteb", "te")

# flops whose outputs the mixers read
PI_MIXER_FLOPS = tuple(f"xq{bit}" for bit in range(4)) + ("xqe", "xs4", "xs5", "xc4", "xc5") + \
    tuple(f"xi{bit}" for bit in range(4)) + ("xie",)

# register nodes between flops: the Q' register's quadrant inputs and the select muxes
PI_REGISTER_NODES = {"dg4": "g4", "dg5": "g5", "ds4": "g4", "ds5": "g5"}


def decoder_state(folder, vdd, code):
    """Every node of the decoder as it stands inside the pi at the code, from its own operating point with ideal Gray inputs.

    The outputs must read the code's bits at logic levels, so a decoder that disagrees with
    the registers' contents fails here.
    """
    lines = ["* Gustrel interpolator decoder at one code", header_lines(), f"Vdd vdd 0 {vdd}"]
    pins = []
    for bit, level in enumerate(bits_of(gray(code), 6)):
        lines += [f"Vg{bit} gq{bit} 0 {level * vdd}", f"Vgb{bit} gqb{bit} 0 {(1 - level) * vdd}"]
        pins += [f"gq{bit}", f"gqb{bit}"]
    outputs = [f"d{name}" for name in PI_DECODER_OUTPUTS]
    lines.append("XD " + " ".join(pins + outputs) + " vdd 0 pi_decode")
    lines += [".control", "set filetype=ascii", "op"] + [f"print v({name})" for name in outputs]
    lines += [f"write pi_decode{code}.raw", ".endc", ".end", ""]
    log = run_ngspice(folder, f"pi_decode{code}.sp", "\n".join(lines))
    text = log.read_text()
    expected = decoded(code)
    for name in PI_DECODER_OUTPUTS:
        value = operating_value(text, f"v(d{name})")
        if min(value, vdd - value) > 0.1 * vdd:
            raise CharacterisationError(f"decoder at code {code}: {name} sits at {value:.3f} V, not a logic level")
        if int(value > vdd / 2) != expected[name]:
            raise CharacterisationError(f"decoder at code {code}: {name} reads {int(value > vdd / 2)}, "
                                        f"the code needs {expected[name]}")
    names = set(pins + outputs)
    return {"xpi." + node: value for node, value in read_state(folder / f"pi_decode{code}.raw").items()
            if node.startswith("xd.") or node in names}


def register_conditions(code, vdd):
    """`.ic` lines that hold every register flop of the pi at its settled content for the code.

    A C2MOS flop leaves its master or its slave floating whenever the clock is static, which is
    why the pi finds no operating point. Forcing both nodes to the value the flop holds in a
    settled run gives it one, and the registers then load the same code on every edge.
    """
    bits = code_bits(code)
    conditions = []
    for flop, (_, _, bit) in PI_FLOPS.items():
        level = bits[bit]
        conditions += [f"v(xpi.{flop}.master)={(1 - level) * vdd:.3f}", f"v(xpi.{flop}.slave)={level * vdd:.3f}"]
    return [".ic " + " ".join(conditions[start:start + 8]) for start in range(0, len(conditions), 8)]


def register_levels(code, vdd):
    """Every flop output of the pi, and the nodes between flops, as they stand when the registers hold the code."""
    bits = code_bits(code)
    levels = {}
    for output, complement, bit in PI_FLOPS.values():
        levels[output] = bits[bit] * vdd
        levels[complement] = (1 - bits[bit]) * vdd
    levels.update({node: bits[bit] * vdd for node, bit in PI_REGISTER_NODES.items()})
    return levels


def register_outputs(code, vdd):
    """The register outputs that the mixers read, as they stand when the registers hold the code."""
    levels = register_levels(code, vdd)
    return {name: levels[name] for flop in PI_MIXER_FLOPS for name in PI_FLOPS[flop][:2]}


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


def pi_loads(common_mode):
    """The lane's loads: on every phase one sampler's clocked core and its wire, on every divider clock both demuxes' inputs and their wire.

    The offset DAC only holds the offset pair's pass gates, so the load drives them from a
    source at the common mode, as the DAC does at code 0.
    """
    lines = [".subckt sampler_clock_load inp inn cm clk vdd vss",
             "Xinput inp inn gp gn vdd vss smp_input",
             "Xoffset cm cm op on vdd vss smp_input",
             "Xcore gp gn op on clk intp intn xm xp vdd vss smp_strongarm",
             "Xlatch xm xp q qb vdd vss smp_sr_latch",
             "XCq q vss cparasitic c=8f",
             "XCqb qb vss cparasitic c=8f",
             ".ends sampler_clock_load",
             f"Vload_p load_p 0 {common_mode + LOAD_INPUT / 2:.4f}",
             f"Vload_n load_n 0 {common_mode - LOAD_INPUT / 2:.4f}",
             f"Vload_cm load_cm 0 {common_mode:.4f}"]
    divider = DIVIDER_WIRE + 2 * DIVIDER_INPUT
    for index in range(8):
        lines += [f"XCw_ph{index} ph{index} 0 cparasitic c={PHASE_WIRE:.3e}",
                  f"Xload{index} load_p load_n load_cm ph{index} vdd 0 sampler_clock_load",
                  f"XCw_dk{index} dk{index} 0 cparasitic c={divider:.3e}"]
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


# Gray register, decoder, Q' register, quadrant selects and I' register; the parity flop
# XP stays in the clocked path with the register clock muxes that it steers
PI_REGISTERS = re.compile(r"x(g\d|d|ig[45]|q(\d|e|z[01]|g[45])|ms[45]|s[45]|c[45]|i(\d|e))$")

# register clocks, which the clock muxes in the clocked path drive from the input pins
PI_REGISTER_CLOCKS = ("ckq", "ckqb", "cki", "ckib")


def instance_nodes(line):
    """The nodes of one netlist line, lower case, and none for a comment or a dot line."""
    words = [word.lower() for word in line.split("$")[0].split() if "=" not in word]
    if not words or words[0].startswith(("*", ".")):
        return set()
    if words[0].startswith("x"):
        return set(words[1:-1])
    return set(words[1:3])


def clocked_path(netlist, outputs):
    """The pi without its registers and decoder, the register outputs held by sources at their levels.

    Every node that the remaining instances share with the registers must be held, apart from
    the register clocks, and every held node must be read, so a renamed node fails here.
    """
    body = subcircuit_lines(netlist, "pi")
    words = body[0].split()
    lines = [" ".join([words[0], "pi_clocked"] + words[2:])]
    kept, dropped = set(), set()
    for line in body[1:-1]:
        if line and PI_REGISTERS.match(line.split()[0].lower()):
            dropped |= instance_nodes(line)
            continue
        kept |= instance_nodes(line)
        lines.append(line)
    unheld = (kept & dropped) - set(outputs) - set(PI_REGISTER_CLOCKS) - {"vdd", "vss"}
    if unheld:
        raise CharacterisationError(f"the clocked path reads {', '.join(sorted(unheld))} from the registers unheld")
    unread = set(outputs) - kept
    if unread:
        raise CharacterisationError(f"the clocked path does not read {', '.join(sorted(unread))}")
    lines += [f"Vhold_{name} {name} vss {level:.4f}" for name, level in outputs.items()]
    return lines + [".ends pi_clocked"]


def settle_clocked_path(folder, vdd, code, periods, common_mode, tag=""):
    """The clock receivers, the register clock muxes, the mixers and the blenders run some periods at the code with the register outputs held, and their node voltages at the end become the start of the pi transient.

    The mixers' output stages charge their loads at a nearly constant current and do not
    finish a ramp within half a period at the slow corner, so an edge carries part of the
    previous one into the next period, and a start from rails takes several periods to settle.
    """
    outputs = register_outputs(code, vdd)
    stop = periods * CLOCK_PERIOD
    lines = ["* Gustrel interpolator clocked path settling at one code", header_lines(), f"Vdd vdd 0 {vdd}"]
    lines += clocked_path(Path(setting("SIGNOFF_NETLIST")).read_text(), outputs)
    lines += pi_clock_lines(vdd) + [f"Vg{bit} g{bit} 0 0" for bit in range(6)]
    lines += [PI_INSTANCE.format(cell="pi_clocked")] + pi_loads(common_mode)
    probes = ["v(ckip)"] + [f"v({name})" for name in PI_OUTPUTS]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set filetype=ascii",
              f"tran {PI_MAX_STEP:.3e} {stop:.6e} 0 {PI_MAX_STEP:.3e}",
              f"wrdata pi_settle{tag}.txt " + " ".join(probes), f"write pi_settle{tag}.raw", ".endc", ".end", ""]
    run_ngspice(folder, f"pi_settle{tag}.sp", "\n".join(lines))
    table = measure.read_table(folder / f"pi_settle{tag}.txt", probes)
    drift = {}
    for name in PI_OUTPUTS:
        edges = measure.crossings(table["time"], table[f"v({name})"], vdd / 2, rising=True)
        if len(edges) < 2:
            raise CharacterisationError(f"settling the clocked path: {name} has fewer than two rising edges")
        drift[name] = float(edges[-1] - edges[-2] - CLOCK_PERIOD)
    state = read_state(folder / f"pi_settle{tag}.raw")
    state.update({f"xpi.{name}": level for name, level in outputs.items()})
    return state, drift


def pi_phases(folder, vdd, corner, common_mode, codes=PI_CODES, tag=""):
    """Every output's phase at each held code, the settling run's drift, and ph0's last two periods."""
    settle, hold = pi_counts(corner)
    schedule = pi_schedule(hold, codes)
    stop = pi_stop(schedule)
    decoder = decoder_state(folder, vdd, schedule[0])
    state, drift = settle_clocked_path(folder, vdd, schedule[0], settle, common_mode, tag)
    state.update(decoder)
    state.update({f"xpi.{name}": level for name, level in register_levels(schedule[0], vdd).items()})

    # Start from an operating point with every named node held, not from uic. The PSP
    # devices' internal nodes cannot be named in .ic, and at 0 V they moved the first edges
    # by up to 190 ps.
    lines = ["* Gustrel interpolator phase per code", header_lines(), f"Vdd vdd 0 {vdd}"]
    lines += register_conditions(schedule[0], vdd)
    conditions = [f"v({node})={value:.5f}" for node, value in sorted(state.items())
                  if node not in ("vdd", "0") and not node.endswith("_src") and not node.startswith("g")
                  and not node.startswith("load_")]
    lines += [".ic " + " ".join(conditions[start:start + 8]) for start in range(0, len(conditions), 8)]
    lines += pi_clock_lines(vdd)
    for bit in range(6):
        lines += [f"Vg{bit} g{bit}_src 0 pwl({gray_pwl(schedule, bit, vdd)})", f"Rg{bit} g{bit}_src g{bit} 50"]
    lines += [PI_INSTANCE.format(cell="pi")] + pi_loads(common_mode)
    probes = ["v(ckip)"] + [f"v({name})" for name in PI_OUTPUTS]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(probes),
              f"tran {PI_MAX_STEP:.3e} {stop:.6e} 0 {PI_MAX_STEP:.3e}",
              f"wrdata pi_phase{tag}.txt " + " ".join(probes), ".endc", ".end", ""]
    run_ngspice(folder, f"pi_phase{tag}.sp", "\n".join(lines))
    table = measure.read_table(folder / f"pi_phase{tag}.txt", probes)
    last = table["time"] > stop - 2 * CLOCK_PERIOD
    readings = reduce_pi(table, schedule, vdd)
    latency = code_latency(table, schedule, readings, vdd)
    return readings, drift, (table["time"][last], table["v(ph0)"][last]), latency


def edge_phase(edge):
    """An edge's phase after the I clock source's mid-rail time, within one period."""
    return (edge - (PI_CLOCK_START + CLOCK_EDGE / 2)) % CLOCK_PERIOD


def reduce_pi(table, schedule, vdd):
    """Phase of every output at each held code, from the last two edges that still show the code.

    Phases are taken after the I clock source's mid-rail time, the reference the model
    and the lane deck share. Both edges of a hold must be one period apart within
    PERIOD_TOLERANCE, which checks that the code had settled, and an output must move
    by about the code difference from one hold to the next, because one still on the
    old code passes the period check.
    """
    times = table["time"]
    clock = measure.crossings(times, table["v(ckip)"], vdd / 2, rising=True)
    if len(clock) < 2 or abs(np.diff(clock[-2:])[0] - CLOCK_PERIOD) > PERIOD_TOLERANCE:
        raise CharacterisationError("the I clock at the pin is not periodic")
    # a code is read up to the moment its successor could first reach an output
    latency = PI_LATENCY_PERIODS * CLOCK_PERIOD
    ends = [change_time(index) + latency for index in range(1, len(schedule)) if schedule[index] != schedule[index - 1]]
    ends.append(pi_stop(schedule))
    holds = [schedule[0]] + [schedule[index] for index in range(1, len(schedule)) if schedule[index] != schedule[index - 1]]

    readings = {code: {} for code in holds}
    step = CLOCK_PERIOD / PI_STEPS
    for name in PI_OUTPUTS:
        edges = measure.crossings(times, table[f"v({name})"], vdd / 2, rising=True)
        previous = None
        for code, end in zip(holds, ends):
            before = edges[edges < end]
            if len(before) < 2:
                raise CharacterisationError(f"{name} has no two rising edges before {end * 1e9:.3f} ns")
            period = before[-1] - before[-2]
            if abs(period - CLOCK_PERIOD) > PERIOD_TOLERANCE:
                raise CharacterisationError(f"{name} at code {code}: period {period * 1e12:.2f} ps, not settled")
            phase = edge_phase(before[-1])
            if previous is not None:
                moved = circular(phase - previous[0])
                expected = (code - previous[1]) * step
                if abs(moved - expected) > PI_FOLLOW_STEPS * step:
                    raise CharacterisationError(f"{name} moved {moved * 1e12:.1f} ps from code {previous[1]} to {code}, "
                                                f"not about {expected * 1e12:.1f} ps")
            readings[code][name] = phase
            previous = (phase, code)
    return readings


def code_latency(table, schedule, readings, vdd):
    """Time from a change of the Gray pins to the first rising edge nearer the new code's phase than the old's,
    the latest over every output and every change; None when the schedule holds one code."""
    changes = [index for index in range(1, len(schedule)) if schedule[index] != schedule[index - 1]]
    if not changes:
        return None
    times = table["time"]
    worst = 0.0
    for name in PI_OUTPUTS:
        edges = measure.crossings(times, table[f"v({name})"], vdd / 2, rising=True)
        for index in changes:
            old, new = readings[schedule[index - 1]][name], readings[schedule[index]][name]
            later = edges[edges > change_time(index)]
            phases = edge_phase(later)
            arrived = later[np.abs(circular(phases - new)) < np.abs(circular(phases - old))]
            if arrived.size == 0:
                raise CharacterisationError(f"{name} never reached code {schedule[index]}")
            worst = max(worst, arrived[0] - change_time(index))
    return worst


def labelled(readings, parity):
    """Even (ph0's) or odd (ph1's) phase per code from every hold, and the output each came from."""
    phases, sources = {}, {}
    for code, outputs in readings.items():
        for name, phase in outputs.items():
            kind, offset = PI_OUTPUTS[name]
            if kind == parity:
                target = (code + offset) % PI_STEPS
                phases[target] = phase
                sources[target] = name
    return phases, sources


def phase_spacing(readings):
    """Worst distance of the eight phases from 156.25 ps spacing at each hold, about the even phases' mean."""
    spacing = CLOCK_PERIOD / 8
    worst = {}
    for code, outputs in readings.items():
        if len(outputs) != 8:
            raise CharacterisationError(f"the hold at code {code} read {len(outputs)} outputs, not 8")
        errors = {name: outputs[name] - int(name[2:]) * spacing for name in outputs}
        even = [errors[f"ph{index}"] for index in (0, 2, 4, 6)]
        centre = np.angle(np.mean(np.exp(2j * np.pi * np.array(even) / CLOCK_PERIOD))) * CLOCK_PERIOD / (2 * np.pi)
        worst[code] = float(max(abs(circular(value - centre)) for value in errors.values()))
    return worst


def pi_result(readings, drift, corner, latency):
    """The characterisation's pi entry from every hold read so far, with the latency from the Gray pins."""
    step = CLOCK_PERIOD / PI_STEPS
    even, even_sources = labelled(readings, "even")
    odd, odd_sources = labelled(readings, "odd")
    every, table, measured, inl = pi_table(even)
    _, odd_table, odd_measured, odd_inl = pi_table(odd)
    spacing = phase_spacing(readings)
    lead = (odd_table - table) % CLOCK_PERIOD
    return {
        "code": every.tolist(),
        "phase_ps": (table * 1e12).tolist(),
        "odd_phase_ps": (odd_table * 1e12).tolist(),
        "measured_code": measured.tolist(),
        "measured_phase_ps": [even[code] * 1e12 for code in measured],
        "measured_output": [even_sources[code] for code in measured],
        "odd_measured_code": odd_measured.tolist(),
        "odd_measured_phase_ps": [odd[code] * 1e12 for code in odd_measured],
        "odd_measured_output": [odd_sources[code] for code in odd_measured],
        "inl_ps": (inl * 1e12).tolist(),
        "odd_inl_ps": (odd_inl * 1e12).tolist(),
        "holds": {str(code): {name: phase * 1e12 for name, phase in outputs.items()}
                  for code, outputs in readings.items()},
        "phase_spacing_ps": max(spacing.values()) * 1e12,
        "phase_spacing_by_hold_ps": {str(code): value * 1e12 for code, value in spacing.items()},
        "odd_lead_error_ps": float(np.mean(lead - UI / 2) * 1e12),
        "latency_ps": float(latency * 1e12),
        "reference": "I clock source's mid-rail time; the lane deck's clock origin is gustrel.timebase.CLOCK_ORIGIN",
        "step_ps": float(step * 1e12),
        "max_step_ps": PI_MAX_STEP * 1e12,
        "settle_periods": pi_counts(corner)[0],
        "hold_periods": pi_counts(corner)[1],
        "settle_drift_ps": {name: value * 1e12 for name, value in drift.items()},
    }


def hold_code(folder, vdd, corner, common_mode, pi, code):
    """The pi entry with one more settled hold, at code, read on every output."""
    readings = {int(held): {name: phase * 1e-12 for name, phase in outputs.items()}
                for held, outputs in pi["holds"].items()}
    held, drift, _, _ = pi_phases(folder, vdd, corner, common_mode, codes=(code,), tag=f"_hold{code}")
    readings.update(held)
    result = pi_result(readings, {name: value * 1e-12 for name, value in pi["settle_drift_ps"].items()}, corner,
                       pi["latency_ps"] * 1e-12)
    result["trained_hold_code"] = int(code)
    result["trained_hold_drift_ps"] = {name: value * 1e12 for name, value in drift.items()}
    return result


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
