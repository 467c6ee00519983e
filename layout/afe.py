"""Gustrel AFE layout: writes build/gds/afe.gds with gdstk.

The devices of circuits/afe/*.sp are drawn here as shapes on the SG13G2 layers and
wired by explicit paths. Rule values are from the kit's layout rules (SG13G2 layout
rules, sections NWell, Activ, GatPoly, pSD, Cont, Metal1-5, Via1-4, TopVia1, TopMetal1,
MIM, Rppd and Rhigh); DRC, LVS and extraction are signoff's.

Every size is read from the schematic, so the drawing follows circuits/afe/*.sp.

Run: python3 layout/afe.py [build/gds/afe.gds]
"""
import re
import sys
from pathlib import Path

import gdstk

# SG13G2 layers (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
PSD = (14, 0)
METAL2 = (10, 0)
VIA1 = (19, 0)
SALBLOCK = (28, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
MIM = (36, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
RES = (52, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
EXTBLOCK = (111, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
POLYRES = (128, 0)
VMIM = (129, 0)

METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1]
CUTS = [VIA1, VIA2, VIA3, VIA4]
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2), METAL4: (50, 2), METAL5: (67, 2), TOPMETAL1: (126, 2)}

GRID = 0.005
CNT = 0.16          # Cnt.a contact size
CNT_PITCH = 0.36    # Cnt.b1 0.20 space, for rows of more than four
VIA = 0.19          # V1.a .. V4.a
VIA_PITCH = 0.48    # Vn.b1 0.29 space, for arrays of 3 x 3 and more
ENC = 0.10          # metal around a via on every side: Vn.c1 end cap, and a single via's pad
                    # of 0.39 um meets the 0.144 um2 minimum metal area
GATE_EXT = 0.18     # Gat.b poly end cap beyond Activ
SD = 0.38           # source or drain strip between gates: contact plus twice Cnt.f (0.11)
L_MIN = 0.13
TM1_MIN = 1.64      # TM1.a


def snap(v):
    return round(v / GRID) * GRID


def mos_width(nf, l=L_MIN):
    return nf * (SD + l) + SD


class Layout:
    """One flat cell and the small drawing helpers of this script."""

    def __init__(self, name):
        self.lib = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.lib.new_cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < GRID / 2 or y1 - y0 < GRID / 2:
            raise ValueError(f"empty rectangle on {layer}: {x0} {y0} {x1} {y1}")
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        return (x0, y0, x1, y1)

    def label(self, metal, text, x, y):
        """A port: a pin shape and its text on the metal's pin purpose."""
        self.rect(PIN[metal], x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        lay = PIN[metal]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=lay[0], texttype=lay[1]))

    # ---- cuts -------------------------------------------------------------------------
    def cut_array(self, layer, size, pitch, x0, y0, x1, y1):
        """Centre as many cuts of `size` at `pitch` as fit in the box; at least one."""
        nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        sx = (x0 + x1) / 2 - ((nx - 1) * pitch + size) / 2
        sy = (y0 + y1) / 2 - ((ny - 1) * pitch + size) / 2
        for i in range(nx):
            for j in range(ny):
                cx, cy = snap(sx + i * pitch), snap(sy + j * pitch)
                self.rect(layer, cx, cy, cx + size, cy + size)
        return nx * ny

    def contacts(self, x0, y0, x1, y1):
        """Contacts in a box that already has its Activ or GatPoly and Metal1 enclosure."""
        return self.cut_array(CONT, CNT, CNT_PITCH, x0, y0, x1, y1)

    def via(self, lo, x0, y0, x1, y1):
        """Vias from metal `lo` (1..5) to the next, with both metals drawn around them.
        The box is the via field; metals extend ENC beyond it (0.42 and 0.1 for TopVia1)."""
        if lo == 5:
            n = self.cut_array(TOPVIA1, 0.42, 0.84, x0, y0, x1, y1)
            self.rect(METAL5, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
            self.rect(TOPMETAL1, x0 - 0.42, y0 - 0.42, x1 + 0.42, y1 + 0.42)
            return n
        n = self.cut_array(CUTS[lo - 1], VIA, VIA_PITCH, x0, y0, x1, y1)
        self.rect(METALS[lo - 1], x0 - ENC, y0 - ENC, x1 + ENC, y1 + ENC)
        self.rect(METALS[lo], x0 - ENC, y0 - ENC, x1 + ENC, y1 + ENC)
        return n

    def stack(self, lo, hi, x0, y0, x1, y1):
        """Vias from metal lo up to metal hi over one field (hi <= 5)."""
        for m in range(lo, hi):
            self.via(m, x0, y0, x1, y1)

    # ---- devices ----------------------------------------------------------------------
    def mos(self, kind, x, y, wf, nf, l=L_MIN, flip=False, pad="start"):
        """A multi-finger transistor, fingers vertical, Activ from (x, y) upwards by wf
        (downwards when flip). Returns the source/drain strip x ranges (alternating,
        first is a source), the Activ box and the finger pitch."""
        sgn = -1 if flip else 1
        ya, yb = sorted((y, y + sgn * wf))
        pitch = SD + l
        xa = x
        xb = x + nf * pitch + SD
        self.rect(ACTIV, xa, ya, xb, yb)
        # A finger too narrow to enclose a contact gets a dogbone: each strip widens to
        # 0.3 um on the side away from its gate bar (`pad`), 0.08 um clear of the gate
        # (Gat.d), and its contact moves out to keep Cnt.f with that step.
        narrow = wf < CNT + 0.14 - 1e-6
        if narrow and nf != 1:
            raise SystemExit(f"layout/afe.py: a {wf:.2f} um finger is drawn with one finger only")
        if narrow:
            grow = sgn if pad == "end" else -sgn
            edge = y + sgn * wf if pad == "end" else y
            pa, pb = sorted((edge + grow * (CNT + 0.14 - wf), y if pad == "end" else y + sgn * wf))
        strips = []
        for i in range(nf + 1):
            sx = x + i * pitch
            strips.append((sx, sx + SD))
            if narrow:
                shift = -0.04 if i == 0 else 0.04
                self.rect(ACTIV, sx + max(shift, 0) * 2, pa, sx + SD + min(shift, 0) * 2, pb)
                self.contacts(sx + 0.11 + shift, pa + 0.07, sx + SD - 0.11 + shift, pb - 0.07)
                self.rect(METAL1, sx + 0.085 + shift, pa, sx + SD - 0.085 + shift, pb)
                continue
            self.contacts(sx + 0.11, ya + 0.07, sx + SD - 0.11, yb - 0.07)
            self.rect(METAL1, sx + 0.085, ya, sx + SD - 0.085, yb)     # 0.21 wide: takes a Via1
        for i in range(nf):
            gx = x + SD + i * pitch
            self.rect(GATPOLY, gx, ya - GATE_EXT, gx + l, yb + GATE_EXT)
        if kind == "p":
            ea, eb = (min(ya, pa), max(yb, pb)) if narrow else (ya, yb)
            self.rect(PSD, xa - 0.18, ea - 0.30, xb + 0.18, eb + 0.30)
            self.rect(NWELL, xa - 0.31, ea - 0.31, xb + 0.31, eb + 0.31)
        return {"strips": strips, "box": (xa, ya, xb, yb), "pitch": pitch, "l": l}

    def gate_bar(self, dev, side, left=0.0, right=0.0):
        """Poly bar joining every finger on `side` ('top' or 'bottom'), 0.22 um off the
        Activ (Gat.d, Cnt.e), with contacts and a Metal1 strip over it. It reaches `left`
        and `right` beyond the outer gates. Returns the Metal1 box of the bar."""
        xa, ya, xb, yb = dev["box"]
        l = dev["l"]
        if side == "top":
            b0, b1 = yb + 0.22, yb + 0.52
        else:
            b0, b1 = ya - 0.52, ya - 0.22
        nf = len(dev["strips"]) - 1
        for i in range(nf):
            gx = xa + SD + i * dev["pitch"]
            if side == "top":
                self.rect(GATPOLY, gx, yb, gx + l, b1)
            else:
                self.rect(GATPOLY, gx, b0, gx + l, ya)
        bx0 = min(xa + SD - left, xa + SD - 0.085)      # covers its contacts (Cnt.d)
        bx1 = max(xb - SD + right, xb - SD + 0.085)
        self.rect(GATPOLY, bx0, b0, bx1, b1)
        # contacts only over the device's own gates, so that a bar reaching over another
        # device's bar never puts two contact grids on top of each other
        c0 = max(bx0, xa + SD - 0.085)
        c1 = min(bx1, xb - SD + 0.085)
        self.contacts(c0 + 0.07, b0 + 0.07, c1 - 0.07, b1 - 0.07)
        return self.rect(METAL1, bx0 + 0.02, b0 + 0.02, bx1 - 0.02, b1 - 0.02)

    def resistor(self, kind, x, y, w, l, horizontal=False):
        """rppd or rhigh with one contact bar at each head (bar 0). The body runs from
        (x, y) by l, upwards or to the right. Returns the two Metal1 head boxes."""
        def box(u0, v0, u1, v1):
            # (u, v) are along and across the body
            if horizontal:
                return (x + u0, y + v0, x + u1, y + v1)
            return (x + v0, y + u0, x + v1, y + u1)

        r = lambda layer, *b: self.rect(layer, *box(*b))
        r(GATPOLY, -0.43, 0, l + 0.43, w)
        r(SALBLOCK, 0, -0.2, l, w + 0.2)
        r(POLYRES, 0, 0, l, w)
        r(RES, 0, 0, l, w)
        r(PSD, -0.61, -0.18, l + 0.61, w + 0.18)
        r(EXTBLOCK, -0.61, -0.18, l + 0.61, w + 0.18)
        if kind == "rhigh":
            r(NSD, -0.61, -0.18, l + 0.61, w + 0.18)
        r(CONT, -0.36, 0.07, -0.20, w - 0.07)
        r(CONT, l + 0.20, 0.07, l + 0.36, w - 0.07)
        h0 = self.rect(METAL1, *box(-0.41, 0.02, -0.15, w - 0.02))
        h1 = self.rect(METAL1, *box(l + 0.15, 0.02, l + 0.41, w - 0.02))
        return h0, h1

    def mim(self, x, y, w, l):
        """cap_cmim of w x l with its MIM at (x, y): Metal5 bottom plate 0.6 beyond it,
        TopMetal1 over the Vmim field, 0.48 inside or 1.64 wide on a small one. Returns
        (bottom M5, top TM1) boxes."""
        self.rect(MIM, x, y, x + w, y + l)
        bot = self.rect(METAL5, x - 0.6, y - 0.6, x + w + 0.6, y + l + 0.6)
        self.cut_array(VMIM, 0.42, 1.26, x + 0.9, y + 0.9, x + w - 0.9, y + l - 0.9)
        ix = min(0.48, (w - TM1_MIN) / 2)
        iy = min(0.48, (l - TM1_MIN) / 2)
        top = self.rect(TOPMETAL1, x + ix, y + iy, x + w - ix, y + l - iy)
        return bot, top

    def tap(self, kind, x0, y0, x1, y1):
        """A substrate tie (p) or well tie (n) strip with contacts and Metal1 over it."""
        self.rect(ACTIV, x0, y0, x1, y1)
        if kind == "p":
            self.rect(PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
        else:
            self.rect(NWELL, x0 - 0.24, y0 - 0.24, x1 + 0.24, y1 + 0.24)
        self.contacts(x0 + 0.08, y0 + 0.08, x1 - 0.08, y1 - 0.08)
        return self.rect(METAL1, x0 + 0.03, y0 + 0.03, x1 - 0.03, y1 - 0.03)

    def write(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.lib.write_gds(str(path))


# ---------------------------------------------------------------------------------------
# Schematic

CIRCUITS = Path(__file__).resolve().parent.parent / "circuits" / "afe"
SCHEMATIC = CIRCUITS / "afe.sp"


def value(text, env=None):
    """A SPICE value or {expression}, in um for lengths and as a plain number for counts."""
    expr = text.strip().strip("{}")
    expr = re.sub(r"(?<![\w.])(\d+(?:\.\d*)?(?:e[-+]?\d+)?)u\b", r"(\1)", expr)
    try:
        return float(eval(expr, {"__builtins__": {}, "max": max, "min": min}, dict(env or {})))
    except Exception as err:
        raise SystemExit(f"layout/afe.py: cannot read the value {text!r} ({err})")


class Netlist:
    """The subcircuits of the AFE's SPICE files: ports, default parameters and devices."""

    def __init__(self, top=SCHEMATIC):
        self.subckts = {}
        paths = [Path(top)] + sorted(p for p in CIRCUITS.glob("*.sp") if p.name != Path(top).name)
        for path in paths:
            self.read(path)
        if "afe" not in self.subckts:
            raise SystemExit(f"layout/afe.py: {top} holds no subcircuit afe")

    def read(self, path):
        text = Path(path).read_text().replace("\n+", " ")
        current = None
        for raw in text.splitlines():
            line = raw.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            plain = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            if words[0].lower() == ".subckt":
                if words[1] in self.subckts:
                    continue
                current = {"ports": plain[1:], "params": params, "devices": {}}
                self.subckts[words[1]] = current
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0] in "Xx":
                current["devices"][words[0]] = {"nodes": plain[:-1], "model": plain[-1], "params": params}

    def devices(self, subckt, model=None):
        found = self.subckts[subckt]["devices"]
        return {n: d for n, d in found.items() if model is None or d["model"] == model}

    def device(self, subckt, name):
        try:
            return self.subckts[subckt]["devices"][name]
        except KeyError:
            raise SystemExit(f"layout/afe.py: the schematic lacks {name} in {subckt}") from None

    def env(self, subckt, instance=None):
        env = {k: value(v) for k, v in self.subckts[subckt]["params"].items()}
        env.update({k: value(v) for k, v in (instance or {}).items()})
        return env

    def size(self, subckt, name, env=None):
        """w, l and ng (or the resistor's and capacitor's w and l) of one device."""
        d = self.device(subckt, name)
        env = self.env(subckt) if env is None else env
        size = {k: value(v, env) for k, v in d["params"].items() if k in ("w", "l", "ng")}
        size.setdefault("ng", 1)
        size["ng"] = int(round(size["ng"]))
        return size


def read_stages(path, order):
    """The afe_stage instances of the schematic in signal order, each with its device
    sizes, the track that each half of the block carries through it and, where its gm
    inverters' drains are not its outputs, the switches between the two."""
    net = Netlist(path)
    found = net.devices("afe", "afe_stage")
    missing = [n for n in order if n not in found]
    if missing:
        raise SystemExit(f"layout/afe.py: {path} lacks the stage(s) {missing}")
    ports = net.subckts["afe_stage"]["ports"]
    lacking = [n for n in ("inp", "inn", "outp", "outn", "dn1", "dp1", "dn2", "dp2") if n not in ports]
    if lacking:
        raise SystemExit(f"layout/afe.py: afe_stage lacks the port(s) {lacking}")
    stages = []
    top = found[order[0]]["nodes"][ports.index("inp")]
    bottom = found[order[0]]["nodes"][ports.index("inn")]
    for name in order:
        inst = found[name]
        pin = dict(zip(ports, inst["nodes"]))
        env = net.env("afe_stage", inst["params"])
        # each inverter drives the output of the opposite sign, from its own drains
        out = {pin["inp"]: pin["outn"], pin["inn"]: pin["outp"]}
        drains = {pin["inp"]: (pin["dn1"], pin["dp1"]), pin["inn"]: (pin["dn2"], pin["dp2"])}
        if {top, bottom} != set(out):
            raise SystemExit(f"layout/afe.py: {name} does not follow the previous stage")
        switches = [stage_switches(net, name, drains[t], out[t]) for t in (top, bottom)
                    if drains[t] != (out[t], out[t])]
        if len(switches) == 1 or (switches and switches[0] != switches[1]):
            raise SystemExit(f"layout/afe.py: {name} has unlike switches on its two sides, the halves draw them alike")
        gm_n, gm_p = net.size("afe_stage", "XMn1", env), net.size("afe_stage", "XMp1", env)
        flat_n, flat_p = net.size("afe_stage", "XMn5", env), net.size("afe_stage", "XMp5", env)
        stages.append({
            "name": name,
            "units": int(round(env["units"])),
            "gm": (gm_n["w"] / gm_n["ng"], gm_p["w"] / gm_p["ng"], gm_n["ng"]),
            "cross": (net.size("afe_stage", "XMn3", env)["w"], net.size("afe_stage", "XMp3", env)["w"]),
            "flat": (flat_n["w"] / flat_n["ng"], flat_p["w"] / flat_p["ng"], flat_n["ng"]),
            "rflat": net.size("afe_stage", "XRf5", env),
            "cflat": net.size("afe_stage", "XCf5", env),
            "nets": {"top": (top, out[top]), "bottom": (bottom, out[bottom])},
            "drains": {"top": drains[top], "bottom": drains[bottom]},
            "switches": switches[0] if switches else None,
        })
        top, bottom = out[top], out[bottom]
    return stages


def stage_switches(net, stage, drains, out):
    """The nmos and the pmos of the top cell that join a stage's gm drains to its output:
    size and gate of each."""
    found = {}
    for kind, drain, bulk in (("n", drains[0], "vss"), ("p", drains[1], "vnw")):
        model = f"sg13_lv_{kind}mos"
        hits = [n for n, d in net.devices("afe", model).items() if {d["nodes"][0], d["nodes"][2]} == {drain, out}]
        if len(hits) != 1:
            raise SystemExit(f"layout/afe.py: {stage} needs one {model} from {drain} to {out}, the schematic has {len(hits)}")
        nodes = net.device("afe", hits[0])["nodes"]
        if nodes[3] != bulk:
            raise SystemExit(f"layout/afe.py: {hits[0]} has its bulk on {nodes[3]}, the block draws it on {bulk}")
        found[kind] = dict(net.size("afe", hits[0]), gate=nodes[1])
    return found


# ---------------------------------------------------------------------------------------
# Floorplan
#
# Signal flows left to right: pads' side (coupling capacitors and the bias rhigh), the
# input column (cal and code inverters), the four stages with their slices, the first
# with its calibration switches, then the rail loop with its capacitors. The top half of
# the block carries the track of ap (ap, c1n, c2p, v1n, outp) and the bottom half its
# mirror image, so no signal crosses the centre between stages. Only the cross-coupled
# inverters' gate lines, the code lines, cal and calb cross it.
#
# In a half, u is the distance from the centre line. From the centre outwards: the code
# bus on Metal4, two rows of rppd (the stages' flat-load resistors), the vss rail, the
# nmos row, the gap with the gate bars and the track, the pmos row in the vnw well, the
# vafe rail and the vnw tie. Metal1 is local, Metal2 runs along the rows, Metal3 across
# them, Metal4 carries the code bus, and Metal5 with TopMetal1 the MIM capacitors.

BUS_PITCH = 0.42    # Metal4 lines of 0.21 um, so a bare Via3 sits in a line
ROW = (0.41, 2.23)  # rppd rows, body bottoms (Sal.b 0.42 between the two halves' inner rows)
RAIL = (3.7, 4.9)   # vss rail, Metal1 and Metal2 over a substrate tie
N0, N1 = 5.7, 11.7  # nmos row: a slice's 6 um finger; the stages' fingers sit at its top
P0, P1 = 14.7, 23.7 # pmos row: a slice's 9 um finger
U_N = N1 + 0.37     # nmos gate bar centre
U_P = P0 - 0.37     # pmos gate bar centre
U_A = 13.2          # track A: a stage's output to the next stage's input
U_SN = N1 - 0.25    # nmos drain strap
U_SP = P0 + 0.25    # pmos drain strap
U_G = N0 - 0.37     # a slice's peaking gate, contacted below its nmos
U_Y, U_X = 12.75, 13.65  # a slice's code lines cross over in the gap on Metal3 and Metal4
VR = (24.2, 25.4)   # vafe (or vdd) rail
TIE = (25.75, 26.25)     # well tie
WELL = (P0 - 0.62, TIE[1] + 0.24)
RING = (26.75, 27.75)    # substrate tie ring


class Half:
    """Drawing in a half's (x, u) frame: y = s * u, s = +1 for the top half, -1 below."""

    def __init__(self, lay, s):
        self.L = lay
        self.s = s

    def y(self, u):
        return self.s * u

    def rect(self, layer, x0, u0, x1, u1):
        return self.L.rect(layer, x0, self.y(u0), x1, self.y(u1))

    def cut(self, layer, x, u, size=VIA):
        return self.rect(layer, x - size / 2, u - size / 2, x + size / 2, u + size / 2)

    def via(self, lo, hi, x, u, half=0.095):
        """Single-cut via stack from metal lo to metal hi centred on (x, u)."""
        for m in range(lo, hi):
            self.L.via(m, x - half, self.y(u) - half, x + half, self.y(u) + half)

    def bar_via(self, hi, x, u):
        """Via stack from a gate bar's, a gate head's or a resistor head's Metal1 up to
        metal hi. That Metal1 is the pad (V1.c 0.01, V1.c1 0.05 along it), so no wider pad
        comes within M1.b of the strips 0.22 um away."""
        self.cut(VIA1, x, u)
        self.rect(METAL2, x - 0.195, u - 0.195, x + 0.195, u + 0.195)
        if hi > 2:
            self.via(2, hi, x, u)

    def m2(self, x0, x1, u, w=0.3):
        return self.rect(METAL2, x0, u - w / 2, x1, u + w / 2)

    def m3(self, x, u0, u1, w=0.3):
        return self.rect(METAL3, x - w / 2, u0, x + w / 2, u1)

    def jumper(self, x):
        """Metal1 across the gap from an nmos gate bar to the pmos gate bar above it."""
        return self.rect(METAL1, x - 0.15, N1 + 0.24, x + 0.15, P0 - 0.24)

    def nmos(self, x, wf, nf, l=L_MIN, left=0.0, right=0.0, top=N1):
        d = self.L.mos("n", x, self.y(top - wf), wf, nf, l=l, flip=self.s < 0)
        d["bar"] = self.L.gate_bar(d, "top" if self.s > 0 else "bottom", left=left, right=right)
        d["u"] = (top - wf, top)
        return d

    def pmos(self, x, wf, nf, l=L_MIN, left=0.0, right=0.0, bottom=P0):
        d = self.L.mos("p", x, self.y(bottom), wf, nf, l=l, flip=self.s < 0, pad="end")
        d["bar"] = self.L.gate_bar(d, "bottom" if self.s > 0 else "top", left=left, right=right)
        d["u"] = (bottom, bottom + wf)
        return d

    def sources_to(self, d, u_rail, parity=0):
        """Metal1 from every strip of `parity` to a rail at u_rail."""
        u0, u1 = d["u"]
        for i, (sx0, sx1) in enumerate(d["strips"]):
            if i % 2 == parity:
                if u_rail < u0:
                    self.rect(METAL1, sx0 + 0.085, u_rail, sx1 - 0.085, u0)
                else:
                    self.rect(METAL1, sx0 + 0.085, u1, sx1 - 0.085, u_rail)

    def strap(self, devs, parity, u, x_from=None, x_to=None, extra=()):
        """Metal2 strap at u over the strips of `parity`, with a Via1 on each, optionally
        stretched to x_from or x_to. Returns the strap's x range."""
        xs = list(extra)
        for x in extra:
            self.via(1, 2, x, u)
        for d in devs:
            for i, (sx0, sx1) in enumerate(d["strips"]):
                if i % 2 == parity:
                    cx = (sx0 + sx1) / 2
                    self.via(1, 2, cx, u)
                    xs.append(cx)
        x0 = min(xs + ([x_from] if x_from is not None else [])) - 0.2
        x1 = max(xs + ([x_to] if x_to is not None else [])) + 0.2
        self.m2(x0, x1, u)
        return x0, x1

    def head(self, gx, u, l=L_MIN):
        """Poly head on a gate at gx with one contact and a Metal1 pad long enough in u
        for a Via1's end caps. Returns the head's centre x."""
        cx = gx + l / 2
        self.rect(GATPOLY, cx - 0.15, u - 0.15, cx + 0.15, u + 0.15)
        self.cut(CONT, cx, u, CNT)
        self.rect(METAL1, cx - 0.13, u - 0.18, cx + 0.13, u + 0.18)
        return cx


def read_slices(net, stages):
    """The afe_slice instances grouped by stage and half, in code order, with the
    slice's device sizes."""
    ports = net.subckts["afe_slice"]["ports"]
    found = {}
    for name, inst in sorted(net.devices("afe", "afe_slice").items()):
        pin = dict(zip(ports, inst["nodes"]))
        env = net.env("afe_slice", inst["params"])
        size = {
            "n": net.size("afe_slice", "XMan", env)["w"],
            "p": net.size("afe_slice", "XMap", env)["w"],
            "sn": net.size("afe_slice", "XSan", env)["w"],
            "sp": net.size("afe_slice", "XSap", env)["w"],
            "r": net.size("afe_slice", "XRb", env),
        }
        pairs = {"XMan": "XMbn", "XMap": "XMbp", "XSan": "XSbn", "XSap": "XSbp"}
        for a, b in pairs.items():
            if net.size("afe_slice", a, env) != net.size("afe_slice", b, env):
                raise SystemExit(f"layout/afe.py: {a} and {b} differ in {name}, a slice draws them alike")
        if size["n"] > size["sn"] or size["p"] > size["sp"]:
            raise SystemExit(f"layout/afe.py: {name} has devices wider than its switches")
        for k, p in enumerate(stages):
            for side, (_, out) in p["nets"].items():
                if pin["out"] == out:
                    found.setdefault((k, side), []).append((pin["sel"], pin["selb"], size))
        if not any(pin["out"] == out for p in stages for _, out in p["nets"].values()):
            raise SystemExit(f"layout/afe.py: {name} hangs on {pin['out']}, no stage output")
    for key in found:
        found[key].sort(key=lambda t: int(re.sub(r"\D", "", t[0]) or 0))
    for k in range(len(stages)):
        top = [t[:2] for t in found.get((k, "top"), [])]
        if top != [t[:2] for t in found.get((k, "bottom"), [])]:
            raise SystemExit(f"layout/afe.py: {stages[k]['name']} has different slices on its two sides")
    return found


class AFE(Layout):
    """The whole block, built from the drawers below."""

    STAGE_ORDER = ["Xctle1", "Xctle2", "Xvga1", "Xvga2"]   # signal order
    SLICE_PITCH = 4.52     # stack, rhigh and their well clearances

    def __init__(self, schematic=SCHEMATIC):
        super().__init__("afe")
        self.net = Netlist(schematic)
        self.stages = read_stages(schematic, self.STAGE_ORDER)
        self.slices = read_slices(self.net, self.stages)
        codes = sorted({c for group in self.slices.values() for c, _, _ in group},
                       key=lambda c: int(re.sub(r"\D", "", c)))
        inverse = {c: cb for group in self.slices.values() for c, cb, _ in group}
        # code bus on Metal4, top to bottom; vbias and vdd in the middle, where the
        # rhigh join and the supplies reach it
        bus = [n for c in codes for n in (c, inverse[c])]
        middle = len(bus) // 2
        self.bus = bus[:middle] + ["vbias", "vdd"] + bus[middle:]
        self.codes = [(c, inverse[c]) for c in codes]
        self.taps = {n: [] for n in self.bus}
        self.notches = []          # (x0, x1, u_top) cut out of the vnw well and the pSD band

    def u_bus(self, name):
        j = self.bus.index(name)
        return (len(self.bus) - 1) / 2 * BUS_PITCH - j * BUS_PITCH

    def tap_bus(self, name, x):
        self.taps[name].append(x)

    # ---- pads' side ---------------------------------------------------------------------
    def pads_side(self):
        """Coupling capacitors with the two rhigh pairs between them. Returns x_ap, the
        Metal3 line where each top plate comes down to its track."""
        cap = self.net.size("afe", "XCcp")
        rb = self.net.size("afe", "XRbp1")
        cx0 = 2.6
        plate_end = cx0 + cap["w"] + 0.6
        x_ap = plate_end + 0.8
        rx = plate_end - 1.0 - 0.41 - rb["l"]
        u_out, u_in = 2.75, 1.35
        for s in (1, -1):
            h = Half(self, s)
            self.mim(cx0, min(h.y(U_A - cap["l"] / 2), h.y(U_A + cap["l"] / 2)), cap["w"], cap["l"])
            self.label(METAL5, "inp" if s > 0 else "inn", cx0 + 1.0, h.y(U_A))
            # top plate over to the landing on x_ap
            h.rect(TOPMETAL1, cx0 + cap["w"] - 1.0, U_A - 0.82, x_ap + 0.63, U_A + 0.82)
            self.via(5, x_ap - 0.21, h.y(U_A) - 0.21, x_ap + 0.21, h.y(U_A) + 0.21)
            h.via(2, 5, x_ap, U_A)
            # rhigh: two segments in series, ap (outer right head) to vbias (inner right head)
            for u in (u_out, u_in):
                self.resistor("rhigh", rx, h.y(u) - rb["w"] / 2, rb["w"], rb["l"], horizontal=True)
            h.rect(METAL1, rx - 0.41, u_in, rx - 0.15, u_out)
            hx = rx + rb["l"] + 0.15
            h.rect(METAL1, hx, u_out - 0.15, x_ap + 0.2, u_out + 0.15)
            h.via(1, 3, x_ap, u_out)
        # the inner heads are vbias
        hx = rx + rb["l"] + 0.15
        self.rect(METAL1, hx, -u_in, hx + 0.26, u_in)
        x_vb = hx + 0.13
        Half(self, 1).bar_via(3, x_vb, self.u_bus("vbias"))
        self.tap_bus("vbias", x_vb)
        self.tap("p", 1.0, -0.4, rx + rb["l"] - 0.5, 0.4)
        self.rect(METAL1, 0.5, -0.37, 1.5, 0.37)                                 # to the ring
        return x_ap

    # ---- input column -------------------------------------------------------------------
    def input_column(self, x_ap):
        """The code inverters in the bottom half and the cal inverter above the last of
        them, then the two lines that take cal and calb across the centre to the first
        stage's switches. Returns the x where the first stage begins."""
        t, b = Half(self, 1), Half(self, -1)
        for h in (t, b):
            h.m3(x_ap, 2.55, U_A + 0.2)

        # inverters: one per code, cal in the top half over the last
        x_i = x_ap + 1.65              # eq1's line 1 um off the an riser
        pairs = []
        for code, inverse in self.codes:
            found = self.inverter(code)
            if found[0] != inverse:
                raise SystemExit(f"layout/afe.py: {code} is inverted onto {found[0]}, the slices read {inverse}")
            pairs.append((b, x_i + 1.65 * len(pairs), (code,) + found))
        pairs.append((t, pairs[-1][1], ("cal",) + self.inverter("cal")))
        for h, x, (name, inverse, dev_n, dev_p) in pairs:
            sn, sp = self.net.size("afe", dev_n), self.net.size("afe", dev_p)
            xj, xd = x - 0.35, x + SD + L_MIN + SD / 2
            reach = x + SD - (xj - 0.15)
            n = h.nmos(x, sn["w"], 1, left=reach)
            p = h.pmos(x, sp["w"], 1, left=reach)
            h.jumper(xj)
            h.sources_to(n, RAIL[1] - 0.1)
            h.sources_to(p, VR[0] + 0.1)
            h.via(1, 3, xd, N1 - sn["w"] / 2)
            h.via(1, 3, xd, U_SP)
            h.via(1, 3, xj, U_N + 0.53)          # clear of the track at U_A
            if name == "cal":
                t.m3(xj, U_N + 0.33, RING[1])
                t.m3(xd, N1 - sn["w"] / 2 - 0.2, U_SP + 0.2)
                self.label(METAL3, "cal", xj, RING[1] - 0.3)
                starts = {"cal": xj, inverse: xd}
            else:
                self.m3_line(xj, -RING[1], self.u_bus(name) + 0.2)
                self.m3_line(xd, -(U_SP + 0.2), self.u_bus(inverse) + 0.2)
                self.tap_bus(name, xj)
                self.tap_bus(inverse, xd)
                self.label(METAL3, name, xj, -(RING[1] - 0.3))
        x_left = x_i - 0.35
        x_last = pairs[-1][1] + mos_width(1)
        # vdd rails, ties and wells of the column, joined across the centre by x_vdd
        x_vdd = x_last + 0.6
        for s in (1, -1):
            h = Half(self, s)
            h.rect(METAL1, x_left - 0.3, VR[0], x_vdd + 0.35, VR[1])
            h.rect(METAL2, x_left - 0.3, VR[0], x_vdd + 0.35, VR[1])
            self.cut_array(VIA1, VIA, VIA_PITCH, x_left, min(h.y(VR[0] + 0.3), h.y(VR[1] - 0.3)),
                           x_vdd, max(h.y(VR[0] + 0.3), h.y(VR[1] - 0.3)))
            self.tap("n", x_left, min(h.y(TIE[0]), h.y(TIE[1])), x_last, max(h.y(TIE[0]), h.y(TIE[1])))
            h.rect(METAL1, x_left, VR[1] - 0.1, x_last, TIE[0] + 0.1)
            h.rect(NWELL, x_left - 0.31, WELL[0], x_last + 0.31, WELL[1])
            h.via(2, 3, x_vdd, (VR[0] + VR[1]) / 2)
        self.m3_line(x_vdd, -(VR[0] + VR[1]) / 2 - 0.2, (VR[0] + VR[1]) / 2 + 0.2)
        self.tap_bus("vdd", x_vdd)

        # cal and calb to the switches: calb along the nmos gate bars, cal along the pmos
        # bars, each on Metal2 from its crossing, or in the top half from the inverter
        switches = self.stages[0]["switches"]
        if switches is None:
            raise SystemExit("layout/afe.py: the first stage has no calibration switches for cal and calb")
        if any(stage["switches"] for stage in self.stages[1:]):
            raise SystemExit("layout/afe.py: the block draws calibration switches on the first stage only")
        calb = pairs[-1][2][1]
        if (switches["n"]["gate"], switches["p"]["gate"]) != (calb, "cal"):
            raise SystemExit(f"layout/afe.py: the first stage's switches take {switches['n']['gate']} and "
                             f"{switches['p']['gate']}, the column drives {calb} and cal")
        self.gate_lines = {}
        for j, (name, u) in enumerate(((calb, U_N), ("cal", U_P))):
            x = x_vdd + 0.6 * (j + 1)
            self.m3_line(x, -(u + 0.2), u + 0.2)
            for h in (t, b):
                h.via(2, 3, x, u)
            t.via(2, 3, starts[name], u)
            self.gate_lines[name] = (u, {1: starts[name], -1: x})
        # the first stage's vnw well stays NW.b1 (1.8 um) clear of this vdd well
        return x_last + 0.31 + 1.8 + 0.31 - 0.95

    def gate_line(self, h, name, x):
        """Metal2 from a cal or calb line to a switch's gate bar at x."""
        u, starts = self.gate_lines[name]
        h.m2(starts[h.s] - 0.2, x + 0.2, u)
        h.bar_via(2, x, u)

    def inverter(self, net_in):
        """Output net, nmos and pmos of the top cell's inverter on net_in."""
        found = {d["model"]: (n, d["nodes"][0]) for n, d in self.net.devices("afe").items()
                 if d["model"].startswith("sg13_lv_") and d["nodes"][1] == net_in
                 and d["nodes"][2] in ("vss", "vdd")}
        if set(found) != {"sg13_lv_nmos", "sg13_lv_pmos"}:
            raise SystemExit(f"layout/afe.py: no single inverter on {net_in} in the schematic")
        (n, out), (p, out_p) = found["sg13_lv_nmos"], found["sg13_lv_pmos"]
        if out != out_p:
            raise SystemExit(f"layout/afe.py: the inverter on {net_in} has two outputs")
        return out, n, p

    def m3_line(self, x, y0, y1, w=0.3):
        return self.rect(METAL3, x - w / 2, y0, x + w / 2, y1)

    # ---- one stage ------------------------------------------------------------------
    def stage(self, k, X, track_from):
        """Draws one afe_stage with its slices from x = X. track_from: x where the previous
        track A ends. Returns (end x, x where this stage's track A starts)."""
        p = self.stages[k]
        wgn, wgp, nu = p["gm"]
        wcn, wcp = p["cross"]
        wfn, wfp, nf = p["flat"]
        x_in = X + 0.5                           # input jumper
        x_gm = X + 0.95
        gm_end = x_gm + mos_width(nu)
        sw = p["switches"]
        if sw:
            # The switches continue the gm inverters' Activ from their last drain strip
            # where the fingers match, which saves each m net a strip.
            fingers = {kind: sw[kind]["w"] / sw[kind]["ng"] for kind in "np"}
            if min(wgn, fingers["n"]) < 0.9 or min(wgp, fingers["p"]) < 0.9:
                raise SystemExit(f"layout/afe.py: {p['name']}'s switch straps need fingers of 0.9 um or more")
            shared = nu % 2 == 1 and abs(fingers["n"] - wgn) < 1e-6 and abs(fingers["p"] - wgp) < 1e-6
            x_sw = gm_end - SD if shared else gm_end + 0.3
            gm_end = x_sw + mos_width(max(sw["n"]["ng"], sw["p"]["ng"]))    # output side of the switches
        x_o = gm_end + 0.5                       # output join and the resistor's output head
        x_1, x_2 = gm_end + 1.2, gm_end + 1.9    # cross-coupling lines
        x_cr = gm_end + 2.6
        cr_end = x_cr + mos_width(1)
        x_fl = cr_end + 0.7
        fl_end = x_fl + mos_width(nf)
        x_fj = fl_end + 0.5                      # flat-load gate line
        x_s0 = x_fj + 0.4
        groups = {side: self.slices.get((k, side), []) for side in ("top", "bottom")}
        count = len(groups["top"])
        end = x_s0 + max(count - 1, 0) * self.SLICE_PITCH + 3.87
        row = k % 2
        x_track = None
        for s, side in ((1, "top"), (-1, "bottom")):
            h = Half(self, s)
            reach = x_gm + SD - (x_in - 0.15)
            gn = h.nmos(x_gm, wgn, nu, left=reach)
            gp = h.pmos(x_gm, wgp, nu, left=reach)
            h.jumper(x_in)
            h.via(1, 2, x_in, U_A)
            h.m2(track_from, x_in + 0.2, U_A)
            cn = h.nmos(x_cr, wcn, 1, left=x_cr + SD - (x_1 - 0.3))
            cp = h.pmos(x_cr, wcp, 1, left=SD + 0.2)
            h.jumper(x_cr - 0.05)
            right = x_fj + 0.3 - (fl_end - SD)
            fn = h.nmos(x_fl, wfn, nf, right=right)
            fp = h.pmos(x_fl, wfp, nf, right=right)
            h.jumper(x_fj)
            for d in (gn, cn, fn):
                h.sources_to(d, RAIL[1] - 0.1)
            for d in (gp, cp, fp):
                h.sources_to(d, VR[0] + 0.1)
            if sw:
                # from here on the switches stand in for the gm inverters at the output
                gn, gp = self.switches(h, sw, x_sw, shared, gn, gp)
            outs = []
            for j, (sel, selb, size) in enumerate(groups[side]):
                xs = x_s0 + j * self.SLICE_PITCH
                outs.append(self.slice(h, xs, size))
                if s > 0:
                    xa, xb = xs + SD + L_MIN / 2, xs + 3 * (SD + L_MIN) + SD + L_MIN / 2
                    self.m3_line(xa, -(U_N + 0.195), U_N + 0.195)      # selb
                    self.m3_line(xb, -U_N, U_N)                        # sel
                    self.tap_bus(selb, xa)
                    self.tap_bus(sel, xb)
            # output node: both drain straps, joined at x_o and at every slice
            h.strap([gn, cn, fn], 1, U_SN, x_from=x_o, extra=outs)
            h.strap([gp, cp, fp], 1, U_SP, x_from=x_o)
            u_row = ROW[row] + p["rflat"]["w"] / 2
            h.m3(x_o, u_row - 0.2, U_SP + 0.2)
            h.via(2, 3, x_o, U_SN)
            h.via(2, 3, x_o, U_SP)
            x_track = outs[-1] if outs else x_o
            # cross-coupling: this half's cross gate to the other half's nmos drain strap
            xl = x_1 if s > 0 else x_2
            h.bar_via(3, xl, U_N)
            self.rect(METAL3, xl - 0.15, h.y(U_N), xl + 0.15, -h.y(U_SN))
            Half(self, -s).via(2, 3, xl, U_SN)
            self.flat_load(h, p, row, x_o, x_fj)
        return end, x_track

    def switches(self, h, sw, x_sw, shared, gn, gp):
        """The calibration switches from x_sw, gate bars towards the gap. Their even strips
        join the gm inverters' drains on a strap 0.65 um outside the output strap, and
        their odd strips are the stage's output. Returns the nmos and the pmos."""
        found = []
        for kind, gm, u in (("n", gn, U_SN - 0.65), ("p", gp, U_SP + 0.65)):
            s = sw[kind]
            draw = h.nmos if kind == "n" else h.pmos
            d = draw(x_sw, s["w"] / s["ng"], s["ng"], l=s["l"])
            mid = [(a + c) / 2 for a, c in d["strips"]]
            h.strap([gm], 1, u, extra=mid[(2 if shared else 0)::2])
            self.gate_line(h, s["gate"], (d["bar"][0] + d["bar"][2]) / 2)
            found.append(d)
        return found

    def flat_load(self, h, p, row, x_o, x_fj):
        """The flat load's gate resistor in its rppd row, with its output head at x_o, and
        the gate capacitor over the nmos row. The gate line comes back over the resistor
        and up x_fj to the load's gate jumper."""
        w, l = p["rflat"]["w"], p["rflat"]["l"]
        if w > ROW[1] - ROW[0] - 0.82:
            raise SystemExit("layout/afe.py: the flat-load resistor is wider than its row")
        u_c = ROW[row] + w / 2
        x0 = x_o + 0.28
        self.resistor("rppd", x0, min(h.y(ROW[row]), h.y(ROW[row] + w)), w, l, horizontal=True)
        h.bar_via(3, x_o, u_c)
        x_e = x0 + l + 0.28
        h.bar_via(2, x_e, u_c)
        h.m2(x_fj, x_e, u_c, w=0.39)
        h.via(2, 3, x_fj, u_c)
        h.m3(x_fj, u_c - 0.2, U_A + 0.2)
        h.via(1, 3, x_fj, U_A)
        # capacitor: top plate to a landing on the gate line, bottom plate to the rail
        c = p["cflat"]
        u_l = 10.4
        u0 = u_l - 1.15 - c["l"]
        self.mim(x_fj - c["w"] / 2, min(h.y(u0), h.y(u0 + c["l"])), c["w"], c["l"])
        h.rect(TOPMETAL1, x_fj - TM1_MIN / 2, u0 + c["l"] / 2, x_fj + TM1_MIN / 2, u_l + 0.82)
        self.via(5, x_fj - 0.21, h.y(u_l) - 0.21, x_fj + 0.21, h.y(u_l) + 0.21)
        h.via(3, 5, x_fj, u_l)
        h.rect(METAL5, x_fj - c["w"] / 2 - 0.3, RAIL[0] + 0.4, x_fj - c["w"] / 2 + 0.3, u0 - 0.6)
        h.via(2, 5, x_fj - c["w"] / 2, (RAIL[0] + RAIL[1]) / 2)

    # ---- one slice ------------------------------------------------------------------
    def slice(self, h, xs, size):
        """One afe_slice from x = xs: the nmos and the pmos stack (switch, diode, peaking
        device, switch, on one Activ each, sharing the output strip in the middle), the
        rhigh beside them, and the code lines' crossover in the gap. Returns the output
        strip's x."""
        pitch = SD + L_MIN
        width = 4 * pitch + SD
        gx = [xs + SD + g * pitch for g in range(4)]
        n0, p1 = N1 - size["sn"], P0 + size["sp"]
        m0, m1 = N1 - size["n"], P0 + size["p"]
        if n0 < RAIL[1] + 0.8 - 1e-6 or p1 > VR[0] - 0.5 + 1e-6:
            raise SystemExit("layout/afe.py: a slice's fingers no longer fit their rows")
        u_g = n0 - 0.37
        # Where the diode and the peaking device are narrower than the switches, the
        # Activ steps down in the switches' drain strips, 0.08 um clear of the inner
        # gates. Those strips are contacted only along the inner devices.
        for (a, b, c), edge in (((n0, m0, N1), N1), ((p1, m1, P0), P0)):
            h.rect(ACTIV, xs, b, xs + width, c)
            if abs(a - b) > 1e-6:
                h.rect(ACTIV, xs, a, gx[1] - 0.08, b)
                h.rect(ACTIV, gx[2] + L_MIN + 0.08, a, xs + width, b)
            for i in range(5):
                sx = xs + i * pitch
                far = a if i in (0, 4) else b
                y0, y1 = sorted((h.y(far + 0.07 * (1 if far < edge else -1)), h.y(edge - 0.07 * (1 if far < edge else -1))))
                self.contacts(sx + 0.11, y0, sx + SD - 0.11, y1)
                h.rect(METAL1, sx + 0.085, far, sx + SD - 0.085, edge)
        for i in (0, 4):
            sx = xs + i * pitch
            h.rect(METAL1, sx + 0.085, RAIL[1] - 0.1, sx + SD - 0.085, n0)
            h.rect(METAL1, sx + 0.085, p1, sx + SD - 0.085, VR[0] + 0.1)
        # the switches end at their heads in the gap; diode and peaking gate cross it
        for g in (0, 3):
            h.rect(GATPOLY, gx[g], n0 - GATE_EXT, gx[g] + L_MIN, U_N)
            h.rect(GATPOLY, gx[g], U_P, gx[g] + L_MIN, p1 + GATE_EXT)
        h.rect(GATPOLY, gx[1], m0 - GATE_EXT, gx[1] + L_MIN, m1 + GATE_EXT)
        h.rect(GATPOLY, gx[2], u_g, gx[2] + L_MIN, m1 + GATE_EXT)
        xa, xd, xg, xb = (h.head(gx[0], U_N), h.head(gx[1], U_A), h.head(gx[2], u_g), h.head(gx[3], U_N))
        h.head(gx[0], U_P)
        h.head(gx[3], U_P)
        # output strip: up to the pmos strip, and the diode's gate onto it
        x_out = xs + 2 * pitch + SD / 2
        h.rect(METAL2, x_out - 0.15, U_SN, x_out + 0.15, U_SP)
        h.via(1, 2, x_out, U_SP)
        h.bar_via(2, xd, U_A)
        # peaking gate: rhigh from the gate head, beside the stack, to the output strip
        r = size["r"]
        xr = xs + width + 0.80
        y0 = u_g + 0.28
        self.resistor("rhigh", xr, min(h.y(y0), h.y(y0 + r["l"])), r["w"], r["l"])
        u_top = y0 + r["l"] + 0.28
        xrc = xr + r["w"] / 2
        h.bar_via(2, xrc, u_g)
        h.bar_via(2, xg, u_g)
        h.m2(xg, xrc, u_g)
        h.bar_via(2, xrc, u_top)
        h.via(1, 2, x_out, u_top)
        h.m2(x_out, xrc, u_top)
        self.notches.append((xr - 0.49, xr + r["w"] + 0.49, y0 + r["l"] + 0.61 + 0.33))
        # code lines: selb on the nmos at xa and the pmos at xb, sel the other way round;
        # sel crosses over on Metal3 at U_Y, selb on Metal4 at U_X
        h.bar_via(3, xa, U_N)
        h.bar_via(3, xb, U_N)
        h.bar_via(3, xa, U_P)
        h.bar_via(3, xb, U_P)
        h.via(3, 4, xa, U_N)
        h.via(3, 4, xb, U_P)
        h.m3(xb, U_N, U_Y + 0.15)
        h.rect(METAL3, xa - 0.15, U_Y - 0.15, xb + 0.15, U_Y + 0.15)
        h.m3(xa, U_Y - 0.15, U_P)
        h.rect(METAL4, xa - 0.15, U_N, xa + 0.15, U_X + 0.15)
        h.rect(METAL4, xa - 0.15, U_X - 0.15, xb + 0.15, U_X + 0.15)
        h.rect(METAL4, xb - 0.15, U_X - 0.15, xb + 0.15, U_P)
        return x_out

    # ---- supplies, bus and ring -----------------------------------------------------------
    def band(self, h, layer, x0, x1, u0, u1):
        """A layer over [x0, x1] x [u0, u1] with every rhigh notch left open."""
        notches = sorted(set(n for n in self.notches if x0 < n[0] < x1))
        top = max([u0] + [n[2] for n in notches])
        h.rect(layer, x0, top, x1, u1)
        edges = [x0] + [e for n in notches for e in n[:2]] + [x1]
        for a, b in zip(edges[::2], edges[1::2]):
            h.rect(layer, a, u0, b, top)

    def supplies(self, x0, rail_end):
        """vafe rails, vnw ties, the vnw wells and the pmos rows' pSD of the stages."""
        x1 = self.vnw_end
        for s in (1, -1):
            h = Half(self, s)
            for layer in (METAL1, METAL2):
                h.rect(layer, x0 + 0.3, VR[0], rail_end[s], VR[1])
            self.cut_array(VIA1, VIA, VIA_PITCH, x0 + 0.6, min(h.y(VR[0] + 0.3), h.y(VR[1] - 0.3)),
                           rail_end[s] - 0.3, max(h.y(VR[0] + 0.3), h.y(VR[1] - 0.3)))
            self.tap("n", x0 + 0.9, min(h.y(TIE[0]), h.y(TIE[1])), x1 - 0.3, max(h.y(TIE[0]), h.y(TIE[1])))
            self.band(h, NWELL, x0 + 0.64, x1, WELL[0], WELL[1])
            self.band(h, PSD, x0 + 0.64, x1, WELL[0], P1 + 0.3)

    def vss_rails(self, x0, x1):
        for s in (1, -1):
            h = Half(self, s)
            for layer in (METAL1, METAL2):
                h.rect(layer, x0, RAIL[0], x1, RAIL[1])
            self.cut_array(VIA1, VIA, VIA_PITCH, x0 + 0.3, min(h.y(RAIL[0] + 0.3), h.y(RAIL[1] - 0.3)),
                           x1 - 0.3, max(h.y(RAIL[0] + 0.3), h.y(RAIL[1] - 0.3)))
            # a narrow tie, so its pSD stays pSD.b clear of the rhigh implants above it
            self.tap("p", x0 + 0.5, min(h.y(RAIL[0] + 0.15), h.y(RAIL[1] - 0.45)),
                     x1 - 0.5, max(h.y(RAIL[0] + 0.15), h.y(RAIL[1] - 0.45)))

    def draw_bus(self):
        for name, xs in self.taps.items():
            if not xs:
                continue
            u = self.u_bus(name)
            self.rect(METAL4, min(xs) - 0.4, u - 0.105, max(xs) + 0.4, u + 0.105)
            for x in xs:
                self.rect(VIA3, x - VIA / 2, u - VIA / 2, x + VIA / 2, u + VIA / 2)

    def ring(self, x1):
        """Substrate tie ring around the block (vss)."""
        u0, u1 = RING
        self.tap("p", 0, -u1, u1 - u0, u1)
        self.tap("p", x1 - (u1 - u0), -u1, x1, u1)
        for y0, y1 in ((u0, u1), (-u1, -u0)):
            self.rect(ACTIV, u1 - u0, y0, x1 - (u1 - u0), y1)
            self.rect(PSD, u1 - u0, y0 - 0.03, x1 - (u1 - u0), y1 + 0.03)
            self.contacts(u1 - u0 + 0.3, y0 + 0.08, x1 - (u1 - u0) - 0.3, y1 - 0.08)
        self.rect(METAL1, 0.03, u0 + 0.03, x1 - 0.03, u1 - 0.03)
        self.rect(METAL1, 0.03, -u1 + 0.03, x1 - 0.03, -u0 - 0.03)

    # ---- rail loop ------------------------------------------------------------------------
    def loop_column(self, x0):
        """The rail loop, off the signal path after the last stage. Top half: the replica
        on vafe in the stages' vnw well, then the reference, amplifier and start-up devices
        with a channel between their rows. Bottom half: the n-well follower in the vnw well
        and the pass device. The capacitors lie over all of it. Returns the column's end."""
        net = self.net
        size = lambda name: net.size("afe_loop", name)
        t, b = Half(self, 1), Half(self, -1)

        # replica (top) and n-well follower (bottom), in the stages' vnw wells
        rn, rp = net.size("afe_replica", "XMn"), net.size("afe_replica", "XMp")
        x_r = x0 + 0.6
        x_rd = x_r + SD + L_MIN + SD / 2
        dn = t.nmos(x_r, rn["w"] / rn["ng"], rn["ng"], right=x_rd + 0.3 - (x_r + SD + L_MIN))
        dp = t.pmos(x_r, rp["w"] / rp["ng"], rp["ng"], right=x_rd + 0.3 - (x_r + SD + L_MIN))
        t.sources_to(dn, RAIL[1] - 0.1)
        t.sources_to(dp, VR[0] + 0.1)
        for u in (U_SN, U_SP):
            t.via(1, 3, x_rd, u)
        t.bar_via(3, x_rd, U_N)
        t.bar_via(3, x_rd, U_P)
        t.m3(x_rd, self.u_bus("vbias") - 0.2, U_SP + 0.2)
        self.tap_bus("vbias", x_rd)
        self.label(METAL3, "vbias", x_rd, 9.0)
        ps = size("XPs")
        ds = b.pmos(x_r, ps["w"] / ps["ng"], ps["ng"], left=0.95)
        x_vpg = x_r - 0.3
        b.sources_to(ds, TIE[0] + 0.1)
        x_sd = (ds["strips"][1][0] + ds["strips"][1][1]) / 2
        b.strap([ds], 1, U_SP)
        b.via(2, 3, x_sd, U_SP)
        b.m3(x_sd, (RAIL[0] + RAIL[1]) / 2 - 0.2, U_SP + 0.2)
        b.via(2, 3, x_sd, (RAIL[0] + RAIL[1]) / 2)
        b.bar_via(3, x_vpg, U_P)
        self.vnw_end = x_r + mos_width(max(rp["ng"], ps["ng"])) + 0.31
        self.vafe_end = {-1: x0 + 0.3}

        # pass device: vertical fingers between the bottom vss rail and the vdd rail, in
        # its own vdd well, gate bar towards the centre. A strip carries a quarter of a mA,
        # above the 0.21 mA of its Metal1 (1 mA/um in the kit's LEF), so every strip has
        # Metal2 over it: the sources' run out to the vdd rail, the drains' end under a
        # Metal3 collector, and two risers take vafe down to a Metal4 line.
        pp = size("XPpass")
        x_p = self.vnw_end + 1.8 + 0.62
        wf = pp["w"] / pp["ng"]
        ya = -(RAIL[1] + 1.1) - wf
        dpass = self.mos("p", x_p, ya, wf, pp["ng"], l=pp["l"])
        bar = self.gate_bar(dpass, "top")
        u_bar = -(bar[1] + bar[3]) / 2
        split, top = ya + wf / 2, ya + wf
        drains = []
        for i, (sx0, sx1) in enumerate(dpass["strips"]):
            c0, c1 = sx0 + 0.095, sx1 - 0.095
            if i % 2 == 0:
                self.rect(METAL1, sx0 + 0.085, -(VR[0] + 0.1), sx1 - 0.085, ya)
                self.rect(METAL2, sx0 + 0.065, -(VR[0] + 0.1), sx1 - 0.065, split - 0.3)
                self.cut_array(VIA1, VIA, VIA_PITCH, c0, ya + 0.15, c1, split - 0.4)
            else:
                self.rect(METAL2, sx0 + 0.065, split + 0.3, sx1 - 0.065, top - 0.05)
                self.cut_array(VIA1, VIA, VIA_PITCH, c0, split + 0.4, c1, top - 0.15)
                self.cut_array(VIA2, VIA, VIA_PITCH, c0, split + 1.0, c1, top - 0.15)
                drains.append((sx0 + sx1) / 2)
        self.rect(METAL3, x_p + 0.1, split + 0.9, x_p + mos_width(pp["ng"]) - 0.1, top)
        u_vafe = (VR[0] + VR[1]) / 2
        for x in (drains[1], drains[-2]):
            b.rect(METAL3, x - 0.4, u_vafe + 0.4, x + 0.4, -(split + 0.9))
            b.rect(METAL4, x - 0.4, u_vafe - 0.4, x + 0.4, u_vafe + 0.4)
            self.cut_array(VIA3, VIA, VIA_PITCH, x - 0.35, -u_vafe - 0.35, x + 0.35, -u_vafe + 0.35)
        # the vafe line reaches back over the last stage's bottom rail
        x_feed = x0 - 3.6
        self.stack(2, 4, x_feed, -u_vafe - 0.35, x0 - 1.0, -u_vafe + 0.35)
        # gate: the bar's Metal1 runs on to the follower's gate line
        b.rect(METAL1, x_vpg - 0.15, u_bar - 0.13, x_p + 0.5, u_bar + 0.13)
        b.via(1, 3, x_vpg, u_bar)
        b.m3(x_vpg, u_bar - 0.2, U_P + 0.2)
        self.label(METAL3, "vpg", x_vpg, -10.0)
        self.rect(NWELL, x_p - 0.31, -WELL[1], x_p + mos_width(pp["ng"]) + 0.31, ya + wf + 0.31)

        # reference, sense, second stage and start-up: nmos row, channel, pmos row
        nt = 9.7                       # nmos tops
        u_nb, u_ns = nt + 0.37, nt - 0.25
        tracks = dict(zip(["n1", "kick", "p1", "n4", "vctl", "err"], [nt + 1.15 + 0.56 * j for j in range(6)]))
        pins, lines = [], []

        def place(h, kind, name, x, left=0.0, right=0.0):
            s = size(name)
            wf, nf = s["w"] / s["ng"], s["ng"]
            if kind == "n":
                d = h.nmos(x, wf, nf, l=s["l"], left=left, right=right, top=nt)
            else:
                d = h.pmos(x, wf, nf, l=s["l"], left=left, right=right)
            d["gate"] = x + SD + s["l"] / 2
            d["mid"] = [(a + c) / 2 for a, c in d["strips"]]
            return d

        def pin(net_name, x, u, kind):
            """kind: 'bar' for a gate bar, 'strip' for a drain or source strip."""
            if kind == "bar":
                t.bar_via(3, x, u)
            else:
                t.via(1, 3, x, u)
            pins.append((net_name, x, u))

        x = x0 + 2.4
        ms = place(t, "n", "XMs", x, left=0.55)
        t.sources_to(ms, RAIL[1] - 0.1)
        t.bar_via(3, x, u_nb)
        t.m3(x, self.u_bus("vbias") - 0.2, u_nb + 0.2)
        self.tap_bus("vbias", x)
        lines.append((x, self.u_bus("vbias"), u_nb))
        pin("err", ms["mid"][1], u_ns, "strip")
        # XSu2's n1 line must stay 0.6 um clear of XRz's vctl line at x_vz
        xz0 = x0 + 4.0
        x_vz = xz0 - 0.28
        x = max(ms["box"][2] + 1.1, x_vz + 0.6 + 0.3 + 0.28)
        su2 = place(t, "n", "XSu2", x, left=SD + 0.55)
        t.sources_to(su2, RAIL[1] - 0.1)
        pin("n1", x - 0.3, u_nb, "bar")
        pin("kick", su2["mid"][1], u_ns, "strip")
        x = su2["box"][2] + 1.2
        su3 = place(t, "n", "XSu3", x, left=SD + 0.75)
        pin("kick", x - 0.5, u_nb, "bar")
        pin("n1", su3["mid"][0], u_ns, "strip")
        pin("p1", su3["mid"][1], u_ns, "strip")
        x = su3["box"][2] + 0.9
        m1 = place(t, "n", "XM1", x)
        t.sources_to(m1, RAIL[1] - 0.1)
        t.strap([m1], 1, u_ns)
        t.bar_via(3, m1["mid"][1], u_nb)
        pin("n1", m1["mid"][1], u_ns, "strip")
        x = m1["box"][2] + 0.9
        m2 = place(t, "n", "XM2", x)
        t.strap([m2], 1, u_ns)
        pin("p1", m2["mid"][3], u_ns, "strip")
        pin("n1", m2["mid"][5], u_nb, "bar")
        u_s2 = nt - size("XM2")["w"] / size("XM2")["ng"] + 0.25
        t.strap([m2], 0, u_s2)
        x_s2 = m2["mid"][8]
        x = m2["box"][2] + 0.9
        n4d = place(t, "n", "XN4d", x, right=0.45)
        t.sources_to(n4d, RAIL[1] - 0.1)
        t.bar_via(3, n4d["mid"][1], u_nb)
        pin("n4", n4d["mid"][1], u_ns, "strip")
        x = n4d["box"][2] + 0.9
        n4 = place(t, "n", "XN4", x)
        t.sources_to(n4, RAIL[1] - 0.1)
        pin("n4", n4["gate"], u_nb, "bar")
        pin("vctl", n4["mid"][1], u_ns, "strip")
        self.label(METAL3, "vctl", n4["mid"][1], u_ns + 0.5)

        x = self.vnw_end + 1.8 + 0.62 + 1.0
        p3 = place(t, "p", "XP3", x)
        pin("p1", p3["gate"], U_P, "bar")
        pin("err", p3["mid"][1], U_SP, "strip")
        x = p3["box"][2] + 1.0
        p4 = place(t, "p", "XP4", x, left=SD + 0.55)
        pin("err", x - 0.3, U_P, "bar")
        pin("vctl", p4["mid"][1], U_SP, "strip")
        x = p4["box"][2] + 0.9
        p1 = place(t, "p", "XP1", x)
        pin("p1", p1["gate"], U_P, "bar")
        pin("n1", p1["mid"][1], U_SP, "strip")
        x = p1["box"][2] + 0.9
        p2 = place(t, "p", "XP2", x, right=0.45)
        t.bar_via(3, p2["mid"][1], U_P)
        pin("p1", p2["mid"][1], U_SP, "strip")
        x = p2["box"][2] + 0.9
        p5 = place(t, "p", "XP5", x)
        pin("p1", p5["gate"], U_P, "bar")
        pin("n4", p5["mid"][1], U_SP, "strip")
        x = p5["box"][2] + 0.9
        pu = place(t, "p", "XPu", x)
        pin("p1", pu["gate"], U_P, "bar")
        t.via(1, 3, pu["mid"][1], U_SP)
        t.m3(pu["mid"][1], U_SP - 0.2, (TIE[0] + TIE[1]) / 2 + 0.15)
        t.via(1, 3, x_r + 0.35, (TIE[0] + TIE[1]) / 2)
        x = pu["box"][2] + 0.9
        su1 = place(t, "p", "XSu1", x)
        pin("kick", su1["mid"][1], U_SP, "strip")
        t.bar_via(3, su1["gate"], U_P)
        t.m3(su1["gate"], (RAIL[0] + RAIL[1]) / 2 - 0.2, U_P + 0.2)
        t.via(2, 3, su1["gate"], (RAIL[0] + RAIL[1]) / 2)
        lines.append((su1["gate"], (RAIL[0] + RAIL[1]) / 2, U_P))
        x_pend = su1["box"][2]

        # resistors in the band: XRs from XM2's sources to vss, XRz from vctl to the
        # compensation capacitor's bottom plate
        rs, rz = size("XRs"), size("XRz")
        xs0 = x_s2 + 0.28
        self.resistor("rppd", xs0, ROW[1], rs["w"], rs["l"], horizontal=True)
        t.bar_via(3, x_s2, ROW[1] + rs["w"] / 2)
        t.m3(x_s2, ROW[1] + rs["w"] / 2 - 0.2, u_s2 + 0.2)
        t.via(2, 3, x_s2, u_s2)
        x_e = xs0 + rs["l"] + 0.28
        t.rect(METAL1, x_e - 0.13, ROW[1] + rs["w"] / 2, x_e + 0.13, RAIL[0] + 0.2)
        self.resistor("rppd", xz0, ROW[0], rz["w"], rz["l"], horizontal=True)
        t.bar_via(3, x_vz, ROW[0] + rz["w"] / 2)
        pins.append(("vctl", x_vz, ROW[0] + rz["w"] / 2))
        x_cz = xz0 + rz["l"] + 0.28

        # capacitors
        cd, cc, cr = size("XCd"), size("XCc"), net.size("afe_replica", "XCd")
        xc = self.vnw_end + 0.8
        u_cd = 4.0
        self.mim(xc, u_cd - cd["l"], cd["w"], cd["l"])
        u_c = u_cd + 1.8                      # Mn.f: 0.6 between XCd's plate and XCc's, both wider than 10 um
        self.mim(xc, u_c, cr["w"], cr["l"])
        self.rect(METAL5, xc - 0.6, u_cd, xc + cr["w"] + 0.6, u_c)          # both bottom plates are vss
        xcc = xc + cd["w"] - cc["w"]
        if xcc - 0.6 < xc + cr["w"] + 0.6 + 0.21:
            raise SystemExit("layout/afe.py: the loop's capacitors overlap")
        self.mim(xcc, u_c, cc["w"], cc["l"])
        if not xcc - 0.6 < x_cz < xcc + cc["w"] + 0.6:
            raise SystemExit("layout/afe.py: XRz no longer ends under the compensation capacitor")
        # decoupling: top plate to a landing on the vafe line, bottom plate to the vss rail
        u_l = -(VR[0] + VR[1]) / 2
        self.rect(TOPMETAL1, x_rd - 0.63, u_l - 0.82, xc + 1.5, u_l + 0.82)
        self.via(5, x_rd - 0.21, u_l - 0.21, x_rd + 0.21, u_l + 0.21)
        b.via(4, 5, x_rd, -u_l)
        x_vss = xc + cd["w"] - 3.0
        b.via(2, 5, x_vss, (RAIL[0] + RAIL[1]) / 2)
        # replica capacitor: top plate to a landing on x_rd
        u_rl = 8.0
        self.rect(TOPMETAL1, x_rd - 0.63, u_rl - 0.82, xc + 1.5, u_rl + 0.82)
        self.via(5, x_rd - 0.21, u_rl - 0.21, x_rd + 0.21, u_rl + 0.21)
        t.via(3, 5, x_rd, u_rl)
        # compensation: top plate (err) to a landing above it, bottom plate (ccz) down to XRz
        x_err = (su1["gate"] + su1["mid"][1]) / 2          # between XSu1's two lines
        if not xcc + 1.3 < x_err < xcc + cc["w"] - 1.3:
            raise SystemExit("layout/afe.py: the compensation capacitor's landing misses its plate")
        u_el = u_c + cc["l"] + 1.6
        self.rect(TOPMETAL1, x_err - 0.82, u_c + cc["l"] - 1.5, x_err + 0.82, u_el + 0.82)
        self.via(5, x_err - 0.21, u_el - 0.21, x_err + 0.21, u_el + 0.21)
        t.via(3, 5, x_err, u_el)
        pins.append(("err", x_err, u_el))
        t.via(3, 5, x_cz, u_c + 0.3)
        t.bar_via(3, x_cz, ROW[0] + rz["w"] / 2)
        t.m3(x_cz, ROW[0] + rz["w"] / 2 - 0.2, u_c + 0.5)

        # channel: one Metal2 track per net, Metal3 from every pin to its track
        spans = []
        for name, x, u in pins:
            ut = tracks[name]
            lo, hi = sorted((u, ut))
            t.m3(x, lo - 0.2, hi + 0.2)
            t.via(2, 3, x, ut)
            spans.append((x, lo - 0.2, hi + 0.2, name))
        for name, ut in tracks.items():
            xs = [x for n, x, _ in pins if n == name]
            t.m2(min(xs) - 0.2, max(xs) + 0.2, ut)
        spans += [(x, lo - 0.2, hi + 0.2, None) for x, lo, hi in lines]
        for i, (xa, a0, a1, na) in enumerate(spans):
            for xb, b0, b1, nb in spans[i + 1:]:
                if (na != nb or na is None) and abs(xa - xb) < 0.6 and a0 < b1 + 0.21 and b0 < a1 + 0.21:
                    raise SystemExit(f"layout/afe.py: loop channel lines {na} and {nb} meet at x {xa:.2f}")

        # supplies at the column's far side: vafe up from the pass device to the top rail,
        # the two halves' vnw ties joined, and vdd from the bus to both vdd rails. The top
        # vdd rail sits under the vafe rail, which runs on over the column.
        x_va = max(x_pend, x_cz, xc + cd["w"]) + 0.9
        x_nw, x_vdd = x_va + 0.9, x_va + 1.5
        x_end = x_vdd + 0.4
        x_w = self.vnw_end + 1.8
        b.rect(METAL4, x_feed - 0.1, u_vafe - 0.4, x_va + 0.4, u_vafe + 0.4)
        self.m3_line(x_va, -u_vafe - 0.4, u_vafe + 0.4, w=0.8)
        self.cut_array(VIA3, VIA, VIA_PITCH, x_va - 0.35, -u_vafe - 0.35, x_va + 0.35, -u_vafe + 0.35)
        self.cut_array(VIA2, VIA, VIA_PITCH, x_va - 0.35, u_vafe - 0.35, x_va + 0.35, u_vafe + 0.35)
        self.vafe_end[1] = x_end
        top = max(size(n)["w"] / size(n)["ng"] for n in ("XP1", "XP2", "XP3", "XP4", "XP5", "XPu", "XSu1"))
        vr_top = (P0 + top + 0.5, P0 + top + 1.7)
        tie_top = (vr_top[1] + 0.35, vr_top[1] + 0.85)
        if tie_top[1] + 0.24 > VR[0] - 0.2:
            raise SystemExit("layout/afe.py: the loop's pmos no longer fit under the vafe rail")
        for h, vr, tie in ((t, vr_top, tie_top), (b, VR, TIE)):
            for layer in (METAL1, METAL2):
                h.rect(layer, x_w + 0.3, vr[0], x_end, vr[1])
            self.cut_array(VIA1, VIA, VIA_PITCH, x_w + 0.6, min(h.y(vr[0] + 0.3), h.y(vr[1] - 0.3)),
                           x_end - 0.3, max(h.y(vr[0] + 0.3), h.y(vr[1] - 0.3)))
            self.tap("n", x_w + 0.3, min(h.y(tie[0]), h.y(tie[1])), x_end - 0.3, max(h.y(tie[0]), h.y(tie[1])))
            h.rect(METAL1, x_w + 0.3, vr[1] - 0.1, x_end - 0.3, tie[0] + 0.1)
            h.via(2, 3, x_vdd, (vr[0] + vr[1]) / 2)
        for d in (p3, p4, p1, p2, p5, pu, su1):
            t.sources_to(d, vr_top[0] + 0.1)
        t.rect(NWELL, x_w, WELL[0], x_end + 0.2, tie_top[1] + 0.24)
        b.rect(NWELL, x_w, -WELL[1], x_end + 0.2, -(TIE[0] - 0.5))
        self.m3_line(x_vdd, -(VR[0] + VR[1]) / 2 - 0.2, (vr_top[0] + vr_top[1]) / 2 + 0.2)
        self.tap_bus("vdd", x_vdd)
        u_t = (TIE[0] + TIE[1]) / 2
        for h in (t, b):
            h.rect(METAL3, x_r + 0.2, u_t - 0.15, x_nw + 0.15, u_t + 0.15)
        b.via(1, 3, x_r + 0.35, u_t)
        self.m3_line(x_nw, -u_t - 0.15, u_t + 0.15)
        # the supply pin sits where the pass device draws its current
        self.label(METAL2, "vdd", x_end - 0.8, -(VR[0] + VR[1]) / 2)
        return x_end + 1.5

    def build(self):
        x_ap = self.pads_side()
        x = self.input_column(x_ap)
        x_stages = x
        track = x_ap
        for k in range(len(self.stages)):
            x, track = self.stage(k, x, track)
        # outputs: the last track to the top edge (outp) and the bottom edge (outn)
        x_out = x + 0.3
        for s in (1, -1):
            h = Half(self, s)
            h.m2(track, x_out + 0.2, U_A)
            h.via(2, 3, x_out, U_A)
            h.m3(x_out, U_A - 0.2, RING[1])
            name = self.stages[-1]["nets"]["top" if s > 0 else "bottom"][1]
            self.label(METAL3, name, x_out, h.y(RING[1] - 0.3))
        xend = self.loop_column(x_out + 0.5)
        self.supplies(x_stages, self.vafe_end)
        self.vss_rails(0.5, xend - 0.5)
        self.draw_bus()
        self.ring(xend)
        self.label(METAL2, "vss", x_stages - 1.0, (RAIL[0] + RAIL[1]) / 2)
        self.label(METAL2, "vafe", x_stages + 1.0, (VR[0] + VR[1]) / 2)
        self.label(METAL1, "vnw", x_stages + 1.5, (TIE[0] + TIE[1]) / 2)
        self.xend = xend
        self.height = 2 * RING[1]


def main(argv):
    out = argv[1] if len(argv) > 1 else "build/gds/afe.gds"
    afe = AFE()
    afe.build()
    afe.write(out)
    print(f"wrote {out}: {afe.xend:.1f} x {afe.height:.1f} um")


if __name__ == "__main__":
    main(sys.argv)
