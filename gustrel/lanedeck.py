"""Decks of the transistor lane: transmitter, clocks, code sources, supplies and the lane itself."""

from dataclasses import dataclass
from pathlib import Path

from gustrel import spice
from gustrel.spice import header_lines
from gustrel.timebase import CLOCK_EDGE, CLOCK_PERIOD, CLOCK_START, TX_START, UI

ROOT = Path(__file__).resolve().parent.parent

PI_STEPS = 64
TX_SWING = 0.4            # per side, open circuit: 800 mVppd into 100 ohm
TX_COMMON = 0.6
TX_EDGE = 80e-12
BIT_COUNT = 230
SETTLE_BITS = 24          # the AFE leaves the idle state
RESET_RELEASE = 2.0e-9
MAX_STEP = 8e-12          # a longer step moves the sampler input, see doc/notes/lane.md
# KLU gives the same time points as Sparse on the lane and saves about 12% of its CPU time.
# The unpowered clocked blocks leave nodes that only off devices touch in the starting
# operating point, which Newton meets as a singular matrix; 1 Tohm from every node to
# ground gives them a value and passes 1 pA a volt.
LANE_OPTIONS = ("klu", "rshunt=1e12")
SUPPLY_RAMP = 0.2e-9      # the clocked blocks start unpowered: with supply they have no unique operating point
FRONT_END_SUPPLIES = ("vdd_term", "vdd_afe")
TRIM_LIMIT = 63
SAMPLERS = ["d0", "d1", "d2", "d3", "e0", "e1", "e2", "e3"]
SAMPLER_PHASES = {"d0": 0, "d1": 2, "d2": 4, "d3": 6, "e0": 1, "e1": 3, "e2": 5, "e3": 7}
BLOCKS = {"term": "vdd_term", "afe": "vdd_afe", "sampler": "vdd_smp", "pi": "vdd_pi",
          "demux": "vdd_dmx", "bias": "vdd_bias"}


@dataclass(frozen=True)
class LaneCodes:
    """Codes held on the lane's pins; trims in sampler order d0 d1 d2 d3 e0 e1 e2 e3."""

    eq_code: int
    pi_code: int
    trims: tuple

    def __post_init__(self):
        object.__setattr__(self, "trims", tuple(int(value) for value in self.trims))
        if not 0 <= self.eq_code <= 7:
            raise ValueError(f"equaliser code {self.eq_code} is outside 0..7")
        if not 0 <= self.pi_code < PI_STEPS:
            raise ValueError(f"interpolator code {self.pi_code} is outside 0..{PI_STEPS - 1}")
        if len(self.trims) != len(SAMPLERS):
            raise ValueError(f"{len(self.trims)} trims given, the lane has {len(SAMPLERS)} samplers")
        if any(abs(value) > TRIM_LIMIT for value in self.trims):
            raise ValueError(f"a trim of {self.trims} is outside -{TRIM_LIMIT}..{TRIM_LIMIT}")


# sources

def supply(name, node, vdd):
    return spice.supply(name, node, vdd, SUPPLY_RAMP)


def gray(code):
    return code ^ (code >> 1)


def level(bit, vdd):
    return f"{bit * vdd}"


def gray_sources(pi_code, vdd):
    pi_gray = gray(pi_code)
    return "\n".join(f"Vg{bit} g{bit} 0 {level((pi_gray >> bit) & 1, vdd)}" for bit in range(6))


def equaliser_lines(eq_code):
    """Thermometer lines eq1..eq7 of a code, as the logic decodes it: eq_k is high for k <= code."""
    if not 0 <= eq_code <= 7:
        raise ValueError(f"equaliser code {eq_code} is outside 0..7")
    return {f"eq{line}": int(line <= eq_code) for line in range(1, 8)}


def equaliser_sources(eq_code, vdd):
    return "\n".join(f"V{name} {name} 0 {level(bit, vdd)}" for name, bit in equaliser_lines(eq_code).items())


def trim_bits(value):
    """Magnitude bits t0..t5 and the sign bit of a signed trim; tsign is 1 for a positive trim."""
    magnitude = abs(int(value))
    if magnitude > TRIM_LIMIT:
        raise ValueError(f"trim {value} is outside -{TRIM_LIMIT}..{TRIM_LIMIT}")
    return [(magnitude >> bit) & 1 for bit in range(6)], 1 if value > 0 else 0


def trim_sources(prefix, value, vdd):
    magnitude, sign = trim_bits(value)
    lines = [f"V{prefix}_{bit} {prefix}_{bit} 0 {level(magnitude[bit], vdd)}" for bit in range(6)]
    lines.append(f"V{prefix}_s {prefix}_s 0 {level(sign, vdd)}")
    return "\n".join(lines)


def trim_nodes(prefix):
    return [f"{prefix}_{bit}" for bit in range(6)] + [f"{prefix}_s"]


def code_sources(codes, vdd):
    lines = [equaliser_sources(codes.eq_code, vdd), gray_sources(codes.pi_code, vdd)]
    lines += [trim_sources(f"t{name}", value, vdd) for name, value in zip(SAMPLERS, codes.trims)]
    return "\n".join(lines)


def clock_sources(vdd):
    lines = []
    for name, delay, invert in (("ckip", 0, False), ("ckin", 0, True), ("ckqp", UI, False), ("ckqn", UI, True)):
        low, high = (vdd, 0) if invert else (0, vdd)
        start = CLOCK_START + delay
        width = CLOCK_PERIOD / 2 - CLOCK_EDGE
        lines.append(f"V{name} {name}_src 0 pulse({low} {high} {start:.6e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} "
                     f"{width:.6e} {CLOCK_PERIOD:.6e})")
        lines.append(f"R{name} {name}_src {name} 50")
    return "\n".join(lines)


# transmitter

def transmitter_pwl(bits, sign, idle_after=None, start=TX_START):
    """One side's open-circuit voltage: idle at the common mode, then the bits with linear edges
    from start.

    With idle_after the far end returns to its common mode that long after the last bit;
    otherwise it holds the last bit.
    """
    points = [(0.0, TX_COMMON)]
    present = TX_COMMON
    for index, bit in enumerate(bits):
        target = TX_COMMON + sign * TX_SWING * (1 if bit else -1)
        edge = start + index * UI
        if target != present:
            points.append((edge, present))
            points.append((edge + TX_EDGE, target))
            present = target
    end = start + len(bits) * UI
    if idle_after is None:
        points.append((end + 1e-9, present))
    else:
        points += [(end + idle_after, present), (end + idle_after + TX_EDGE, TX_COMMON)]
    return " ".join(f"{time:.6e} {value:.4f}" for time, value in points)


def transmitter_lines(bits, start=TX_START):
    return "\n".join([
        f"Vtxp txp_src 0 pwl({transmitter_pwl(bits, +1, start=start)})",
        f"Vtxn txn_src 0 pwl({transmitter_pwl(bits, -1, start=start)})",
        "Rtxp txp_src txp 50",
        "Rtxn txn_src txn 50",
        "Ctxp txp 0 200f",
        "Ctxn txn 0 200f",
    ])


# the lane

def lane_probes():
    probes = ["v(txp_src)", "v(txn_src)", "v(padp)", "v(padn)", "v(xlane.smp_p)", "v(xlane.smp_n)",
              "v(clk100)", "v(clk200)"]
    probes += [f"v(xlane.ph{k})" for k in range(8)]
    probes += [f"v(xlane.q{name})" for name in SAMPLERS]
    probes += [f"v(dout{i})" for i in range(16)]
    probes += [f"i(v{node})" for node in BLOCKS.values()]
    probes += ["v(xlane.afe_vafe)"]
    return probes


def lane_stop(bit_count=BIT_COUNT):
    return TX_START + bit_count * UI + 1e-9


def lane_deck(channel_file, channel_name, bits, codes, vdd, stop, max_step=MAX_STEP, options=LANE_OPTIONS):
    """Whole lane deck and the vectors it writes to lane.txt; `options` are extra `.option` settings."""
    if max_step <= 0:
        raise ValueError(f"maximum step {max_step} is not positive")
    probes = lane_probes()
    dout = " ".join(f"dout{i}" for i in range(16))
    trim_ports = " ".join(node for name in SAMPLERS for node in trim_nodes(f"t{name}"))
    # The run starts from an operating point taken at t = 0, where the clocked blocks'
    # supplies are still at 0 V and have exactly one state, and the channel, termination and
    # AFE supplies stand at vdd. Starting the AFE's held rail from 0 V with `uic` left the
    # devices' inner nodes at 0 V, and their charge kicked the rail 0.5 V off; the loop and
    # the coupling capacitors then settle over microseconds.
    supplies = "\n".join(f"V{node} {node} 0 {vdd}" if node in FRONT_END_SUPPLIES else supply(node, node, vdd)
                          for node in BLOCKS.values())
    lines = [
        "* Gustrel transistor lane",
        header_lines(),
        f".include {ROOT / 'circuits/rx_lane.sp'}",
        f".include {channel_file}",
        transmitter_lines(bits),
        f"Xch txp txn padp padn {channel_name}",
        clock_sources(vdd),
        code_sources(codes, vdd),
        f"Vrstb rstb_src 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + CLOCK_EDGE:.4e} {vdd})",
        "Rrstb rstb_src rstb 50",
        "Vcal cal 0 0",
        supplies,
        f"Xlane padp padn ckip ckin ckqp ckqn g0 g1 g2 g3 g4 g5 eq1 eq2 eq3 eq4 eq5 eq6 eq7 cal {trim_ports}",
        f"+ rstb {dout} clk200 clk100 {' '.join(BLOCKS.values())} 0 rx_lane",
    ]
    lines.append(afe_nodeset(vdd, "xlane."))
    lines += [f".option {option}" for option in options]
    lines += transient_lines(probes, max_step, stop, "lane.txt")
    return "\n".join(lines), probes


def afe_nodeset(vdd, prefix=""):
    # from all nodes at 0 V the input bias network hangs on a replica with no rail
    return f".nodeset v({prefix}afe_vafe)={0.85 * vdd:.3f} v({prefix}afe_vbias)={0.47 * vdd:.3f}"


def transient_lines(probes, max_step, stop, output):
    """Control block of one transient that writes the probes to output."""
    return [
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        "save " + " ".join(probes),
        f"tran {max_step:.3e} {stop:.6e} 0 {max_step:.3e}",
        f"wrdata {output} " + " ".join(probes),
        ".endc", ".end", "",
    ]
