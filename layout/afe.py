"""Gustrel AFE layout: writes build/gds/afe.gds with gdstk.

The devices of circuits/afe/*.sp are drawn here as shapes on the SG13G2 layers and
wired by explicit paths. Rule values are from the kit's layout rules (SG13G2 layout
rules, sections Activ, GatPoly, pSD, Cont, Metal1-5, Via1-4, TopVia1, TopMetal1, MIM,
Rppd and Rhigh); DRC, LVS and extraction are signoff's.

The stages' sizes are read from the schematic. The few devices outside the stages
(coupling and replica capacitors, rhigh, mute, replica and code inverters) are drawn at
the sizes written here, which LVS holds to the schematic's.

Run: python3 layout/afe.py [build/gds/afe.gds]
"""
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


def snap(v):
    return round(v / GRID) * GRID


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
        cut = [VIA1, VIA2, VIA3, VIA4][lo - 1]
        n = self.cut_array(cut, VIA, VIA_PITCH, x0, y0, x1, y1)
        self.rect(METALS[lo - 1], x0 - ENC, y0 - ENC, x1 + ENC, y1 + ENC)
        self.rect(METALS[lo], x0 - ENC, y0 - ENC, x1 + ENC, y1 + ENC)
        return n

    def stack(self, lo, hi, x0, y0, x1, y1):
        """Vias from metal lo up to metal hi over one field (hi <= 5)."""
        for m in range(lo, hi):
            self.via(m, x0, y0, x1, y1)

    # ---- devices ----------------------------------------------------------------------
    def mos(self, kind, x, y, wf, nf, l=L_MIN, flip=False):
        """A multi-finger transistor, fingers vertical, Activ from (x, y) upwards by wf
        (downwards when flip). Returns the source/drain strip x ranges (alternating,
        first is a source), the Activ box and the y of its far and near gate ends."""
        sgn = -1 if flip else 1
        ya, yb = sorted((y, y + sgn * wf))
        pitch = SD + l
        xa = x
        xb = x + nf * pitch + SD
        self.rect(ACTIV, xa, ya, xb, yb)
        strips = []
        for i in range(nf + 1):
            sx = x + i * pitch
            strips.append((sx, sx + SD))
            self.contacts(sx + 0.11, ya + 0.07, sx + SD - 0.11, yb - 0.07)
            self.rect(METAL1, sx + 0.085, ya, sx + SD - 0.085, yb)     # 0.21 wide: takes a Via1
        for i in range(nf):
            gx = x + SD + i * pitch
            self.rect(GATPOLY, gx, ya - GATE_EXT, gx + l, yb + GATE_EXT)
        if kind == "p":
            self.rect(PSD, xa - 0.18, ya - 0.30, xb + 0.18, yb + 0.30)
            self.rect(NWELL, xa - 0.31, ya - 0.31, xb + 0.31, yb + 0.31)
        return {"strips": strips, "box": (xa, ya, xb, yb), "pitch": pitch}

    def gate_bar(self, dev, side, l=L_MIN, left=0.0, right=0.0):
        """Poly bar joining every finger on `side` ('top' or 'bottom'), 0.22 um off the
        Activ (Gat.d, Cnt.e), with contacts and a Metal1 strip over it. It reaches `left`
        and `right` beyond the outer gates. Returns the Metal1 box of the bar."""
        xa, ya, xb, yb = dev["box"]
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
        TopMetal1 over the Vmim field 0.48 inside. Returns (bottom M5, top TM1) boxes."""
        self.rect(MIM, x, y, x + w, y + l)
        bot = self.rect(METAL5, x - 0.6, y - 0.6, x + w + 0.6, y + l + 0.6)
        self.cut_array(VMIM, 0.42, 1.26, x + 0.9, y + 0.9, x + w - 0.9, y + l - 0.9)
        top = self.rect(TOPMETAL1, x + 0.48, y + 0.48, x + w - 0.48, y + l - 0.48)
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
# Floorplan
#
# Signal flows left to right: pads' side (coupling capacitors and rhigh), the input column
# (calibration mute, bias replica), then the four stages. Each stage is two halves
# mirrored about the horizontal centre line, which carries the vss rail and its substrate
# ties; the vdd rails with their well ties run along the top and bottom edges. The top half
# of every stage holds the top track (inp, ap, c1n, c2p, v1n, outp) and the bottom half the
# bottom track (inn, an, c1p, c2n, v1p, outn), so no signal crosses the centre between
# stages; only the cross-coupled inverters cross it, on two Metal3 lines.
#
# In a half, u is the distance from the centre line. The nmos row has its Activ tops at
# U_NT, the pmos row its Activ bottoms at U_PB; between them is the gap with the gate bars
# and the Metal2 tracks. Metal1 is local, Metal2 runs horizontally, Metal3 vertically,
# Metal4 joins the VGA code lines, and Metal5 with TopMetal1 carries the MIM capacitors.

U_RAIL = 0.9        # vss rail half width (Metal1 and Metal2, 1.8 um)
U_NT = 6.5          # nmos Activ tops: 1.5 um above the rail plus the widest finger (5 um)
U_PB = 9.5          # pmos Activ bottoms: gap of 3 um for bars and two Metal2 tracks
U_VR = 15.0         # vdd rail bottom: above the widest pmos finger (5 um) and 0.5 um
U_TOP = 16.8        # vdd rail top (1.8 um)
U_A = U_NT + 1.1    # track A: a stage's output to the next stage's input
U_C = U_NT + 1.9    # track C: the code inverter's output (top half only)
U_NBAR = U_NT + 0.37   # nmos gate bar centre
U_PBAR = U_PB - 0.37   # pmos gate bar centre
RING_U = 18.4       # substrate tie ring, inner edge (outside the coupling caps' plates)
RING_W = 1.0


class Half:
    """Drawing in a half's (x, u) frame: y = s * u, s = +1 for the top half, -1 below."""

    def __init__(self, lay, s):
        self.L = lay
        self.s = s

    def y(self, u):
        return self.s * u

    def rect(self, layer, x0, u0, x1, u1):
        return self.L.rect(layer, x0, self.y(u0), x1, self.y(u1))

    def via(self, lo, hi, x, u, half=0.095):
        """Single-cut via stack from metal lo to metal hi centred on (x, u)."""
        for m in range(lo, hi):
            self.L.via(m, x - half, self.y(u) - half, x + half, self.y(u) + half)

    def bar_via(self, hi, x, u):
        """Via stack from a gate bar's Metal1 up to metal hi. The bar (0.26 um) is the
        Metal1 pad (V1.c 0.01, V1.c1 0.05 along the bar), so no wider pad comes within
        M1.b of the strips 0.22 um below it."""
        y = self.y(u)
        self.L.rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.L.rect(METAL2, x - 0.195, y - 0.195, x + 0.195, y + 0.195)
        for m in range(2, hi):
            self.L.via(m, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def m3(self, x, u0, u1, w=0.3):
        return self.rect(METAL3, x - w / 2, u0, x + w / 2, u1)

    def m2(self, x0, x1, u, w=0.4):
        return self.rect(METAL2, x0, u - w / 2, x1, u + w / 2)

    def nmos(self, x, wf, nf, left=0.0, right=0.0, top=U_NT):
        d = self.L.mos("n", x, self.y(top - wf), wf, nf, flip=self.s < 0)
        d["bar"] = self.L.gate_bar(d, "top" if self.s > 0 else "bottom", left=left, right=right)
        d["u"] = (top - wf, top)
        return d

    def pmos(self, x, wf, nf, left=0.0, right=0.0, bottom=U_PB):
        d = self.L.mos("p", x, self.y(bottom), wf, nf, flip=self.s < 0)
        d["bar"] = self.L.gate_bar(d, "bottom" if self.s > 0 else "top", left=left, right=right)
        d["u"] = (bottom, bottom + wf)
        return d

    def sources_to_rail(self, d, kind, parity=0):
        """Metal1 from every strip of `parity` to the rail of its row."""
        u0, u1 = d["u"]
        for i, (sx0, sx1) in enumerate(d["strips"]):
            if i % 2 == parity:
                if kind == "n":
                    self.rect(METAL1, sx0 + 0.085, U_RAIL - 0.1, sx1 - 0.085, u0)
                else:
                    self.rect(METAL1, sx0 + 0.085, u1, sx1 - 0.085, U_VR + 0.1)

    def strap(self, devs, parity, u, x_from=None, x_to=None):
        """Metal2 strap at u over the strips of `parity`, with a Via1 on each, optionally
        stretched to x_from or x_to. Returns the strap's x range."""
        xs = []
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


SCHEMATIC = Path(__file__).resolve().parent.parent / "circuits" / "afe" / "afe.sp"


def read_stages(path, order):
    """The afe_stage instances of the schematic with their sizes (um, or counts), so the
    drawing follows circuits/afe/afe.sp and never repeats its numbers."""
    text = Path(path).read_text().replace("\n+", " ")
    found = {}
    for line in text.splitlines():
        f = line.split("$")[0].split()
        if f and f[0] in order and "afe_stage" in f:
            code = f[f.index("afe_stage") - 3]       # ports: inp inn outp outn boost vdd vss
            vals = dict(a.split("=") for a in f if "=" in a)
            p = {k: float(v.rstrip("u")) for k, v in vals.items()}
            p["units"], p["load"] = int(p["units"]), int(p["load"])
            p["name"] = code
            found[f[0]] = p
    missing = [n for n in order if n not in found]
    if missing:
        raise SystemExit(f"layout/afe.py: {path} lacks the stage(s) {missing}")
    return [found[n] for n in order]


def mos_width(nf, l=L_MIN):
    return nf * (SD + l) + SD


class AFE(Layout):
    """The whole block, built from the stage and input-section drawers below."""

    STAGE_ORDER = ["Xctle1", "Xctle2", "Xvga1", "Xvga2"]   # signal order
    CAP_W, CAP_L = 52.0, 13.0      # coupling capacitors (XCcp, XCcn)
    RHIGH_L = 37.0                 # each of the two rhigh segments of XRbp and XRbn
    REP_CAP = 10.0                 # XCd of the replica

    def __init__(self, schematic=SCHEMATIC):
        super().__init__("afe")
        self.code_lines = {}       # port name -> list of Metal3 line x (boost inputs)
        self.stages = read_stages(schematic, self.STAGE_ORDER)

    # ---- one stage ------------------------------------------------------------------
    def stage(self, X, p, prev_track):
        """Draws one afe_stage from x = X. prev_track: x where the previous track A ends
        (the input arrives there on Metal2 in both halves). Returns (end x, track A start)."""
        nu, nl = p["units"] // 2, p["load"] // 2
        wt = p["wtg"] / 8.0
        x_gj = X + 0.65                          # input jumper (n bar to p bar)
        x_gm = X + 1.0
        gm_end = x_gm + mos_width(nu)
        x_o, x_1, x_2 = gm_end + 0.5, gm_end + 1.2, gm_end + 1.9
        x_cr = gm_end + 2.6
        x_cj = gm_end + 2.55                     # cross jumper
        cr_end = x_cr + mos_width(1)
        x_ld = cr_end + 0.8
        ld_end = x_ld + mos_width(nl)
        x_jl = ld_end + 0.6                      # load gate line
        x_tg = ld_end + 1.2
        tg_end = x_tg + mos_width(8)
        x_b, x_bb = x_tg + 1.4, x_tg + 2.6       # code and inverted code lines
        x_mid = tg_end + 0.6
        x_rs = tg_end + 1.6
        x_rf = x_rs + p["lseg"] + 0.56
        x_inv = x_rf + p["lfix"] + 1.2
        end = x_inv + mos_width(1) + 1.0
        for s in (1, -1):
            h = Half(self, s)
            # gm inverter: gate bar reaches left to the input jumper
            gn = h.nmos(x_gm, 2.0, nu, left=x_gm + SD - (x_gj - 0.15))
            gp = h.pmos(x_gm, 3.0, nu, left=x_gm + SD - (x_gj - 0.15))
            h.rect(METAL1, x_gj - 0.15, U_NT + 0.24, x_gj + 0.15, U_PB - 0.24)
            h.m2(prev_track, x_gj + 0.2, U_A)
            h.via(1, 2, x_gj, U_A)
            # cross-coupled inverter: bars reach left over the two crossing lines
            reach = x_cr + SD - (x_1 - 0.3)
            cn = h.nmos(x_cr, p["cross"], 1, left=reach)
            cp = h.pmos(x_cr, p["cross"] * 1.5, 1, left=reach)
            h.rect(METAL1, x_cj - 0.15, U_NT + 0.24, x_cj + 0.15, U_PB - 0.24)
            # active-inductor load: bars reach right to the load gate line
            ln = h.nmos(x_ld, 2.0, nl, right=x_jl + 0.3 - (ld_end - SD))
            lp = h.pmos(x_ld, 3.0, nl, right=x_jl + 0.3 - (ld_end - SD))
            for d in (gn, cn, ln):
                h.sources_to_rail(d, "n")
            for d in (gp, cp, lp):
                h.sources_to_rail(d, "p")
            # drains: the half's output on two Metal2 straps joined by a Metal3 line at x_o
            h.strap([gn, cn, ln], 1, U_NT - 0.25, x_from=x_o)
            h.strap([gp, cp, lp], 1, U_PB + 0.25, x_from=x_o)
            h.m3(x_o, U_NT - 0.25, U_PB + 0.25)
            h.via(2, 3, x_o, U_NT - 0.25)
            h.via(2, 3, x_o, U_PB + 0.25)
            h.via(2, 3, x_o, U_A)
            # transmission gate: even strips mid, odd strips the load gate
            tn = h.nmos(x_tg, wt, 8)
            tp = h.pmos(x_tg, wt, 8)
            u_gn, u_mn = U_NT - wt + 0.3, U_NT - 0.3
            u_gp, u_mp = U_PB + wt - 0.3, U_PB + 0.3
            h.strap([tn], 1, u_gn, x_from=x_jl, x_to=x_rs - 0.28)
            h.strap([tn], 0, u_mn, x_to=x_rf - 0.28)
            h.strap([tp], 1, u_gp, x_from=x_jl)
            h.strap([tp], 0, u_mp, x_to=x_mid)
            h.m3(x_jl, min(u_gn, 0.3 + p["cgate"] / 2), u_gp)    # down to the capacitor's island
            for u in (u_gn, u_gp):
                h.via(2, 3, x_jl, u)
            for u in (U_NBAR, U_PBAR):
                h.bar_via(3, x_jl, u)
            h.m3(x_mid, u_mn, u_mp)
            h.via(2, 3, x_mid, u_mn)
            h.via(2, 3, x_mid, u_mp)
            # boost segment Rs (mid to gate) and fixed part Rf (out to mid), horizontal
            rs = self.resistor("rppd", x_rs, h.y(u_gn) - p["wseg"] / 2, p["wseg"], p["lseg"], horizontal=True)
            rf = self.resistor("rppd", x_rf, h.y(u_mn) - p["wfix"] / 2, p["wfix"], p["lfix"], horizontal=True)
            self.via(1, x_rs - 0.375, h.y(u_gn) - 0.095, x_rs - 0.185, h.y(u_gn) + 0.095)
            self.via(1, x_rf - 0.375, h.y(u_mn) - 0.095, x_rf - 0.185, h.y(u_mn) + 0.095)
            hx = x_rs + p["lseg"] + 0.15
            h.rect(METAL1, hx, u_gn, hx + 0.26, u_mn)          # Rs mid head up to Rf mid head
            ox = x_rf + p["lfix"] + 0.28
            h.rect(METAL1, ox - 0.13, u_mn, ox + 0.13, U_A)     # Rf out head up to track A
            h.via(1, 2, ox, U_A)
            # load gate capacitor over the transmission gate: bottom plate to the vss rail
            c = p["cgate"]
            mx0 = x_tg + 1.0
            self.mim(mx0, min(h.y(0.6), h.y(0.6 + c)), c, c)
            uc = 0.6 + c / 2
            h.via(2, 5, mx0 + c - 0.3, 0.45)                   # bottom plate to the rail's Metal2
            h.via(3, 5, x_jl, uc)                               # top plate down to the gate line
            self.via(5, x_jl - 0.21, h.y(uc) - 0.21, x_jl + 0.21, h.y(uc) + 0.21)
            self.rect(TOPMETAL1, x_jl - 0.63, h.y(uc - 0.82), mx0 + 1.0, h.y(uc + 0.82))
            # cross-coupling: this half's cross gate to the other half's nmos drain strap
            xl = x_1 if s > 0 else x_2
            h.bar_via(3, xl, U_NBAR)
            self.rect(METAL3, xl - 0.15, h.y(U_NBAR), xl + 0.15, -h.y(U_NT - 0.25))
            self.via(2, xl - 0.095, -h.y(U_NT - 0.25) - 0.095, xl + 0.095, -h.y(U_NT - 0.25) + 0.095)
        # code inverter in the top half, and the code lines over the transmission gates
        h = Half(self, 1)
        vn = h.nmos(x_inv, 0.5, 1)
        vp = h.pmos(x_inv, 1.0, 1, left=x_inv + SD - (x_tg + SD))   # boost bar joins the tg's p bar
        h.rect(METAL1, x_inv + SD - 0.02, U_NT + 0.24, x_inv + SD + 0.28, U_PB - 0.24)
        h.sources_to_rail(vn, "n")
        h.sources_to_rail(vp, "p")
        xd = (vn["strips"][1][0] + vn["strips"][1][1]) / 2
        h.via(1, 3, xd, U_NT - 0.25)
        h.via(1, 3, xd, U_PB + 0.25)
        h.m3(xd, U_NT - 0.25, U_PB + 0.25)
        h.via(2, 3, xd, U_C)
        h.m2(x_bb - 0.2, xd + 0.2, U_C)
        h.via(2, 3, x_bb, U_C)
        self.rect(METAL3, x_bb - 0.15, -U_NBAR, x_bb + 0.15, U_C + 0.15)
        for s in (1, -1):
            Half(self, s).bar_via(3, x_bb, U_NBAR)
        # code input line: both p bars, up to the top edge for the port
        self.rect(METAL3, x_b - 0.15, -U_PBAR, x_b + 0.15, RING_U + RING_W)
        for s in (1, -1):
            Half(self, s).bar_via(3, x_b, U_PBAR)
        self.code_lines.setdefault(p["name"], []).append(x_b)
        return end, x_o

    # ---- rails, ring and straps ---------------------------------------------------------
    def rails(self, x0, x1, vdd=True):
        """Centre vss rail with its substrate ties; vdd rails with well ties on both edges,
        and the nwell of both pmos rows. Each rail is 1.8 um of Metal1 over 1.8 um of
        Metal2: the AFE draws 4.8 mA at tt and 8.7 mA at fast (afe_boost, extracted),
        2.4 mA per um of rail width at most if all of it entered at one end
        (doc/notes/afe_layout.md)."""
        self.rect(METAL1, x0, -U_RAIL, x1, U_RAIL)
        self.rect(METAL2, x0, -U_RAIL, x1, U_RAIL)
        self.cut_array(VIA1, VIA, VIA_PITCH, x0 + 0.3, -0.5, x1 - 0.3, 0.5)
        self.tap("p", x0 + 0.3, -0.4, x1 - 0.3, 0.4)
        if not vdd:
            return
        for s in (1, -1):
            h = Half(self, s)
            h.rect(METAL1, x0, U_VR, x1, U_TOP)
            h.rect(METAL2, x0, U_VR, x1, U_TOP)
            self.cut_array(VIA1, VIA, VIA_PITCH, x0 + 0.3, h.y(U_VR + 0.5), x1 - 0.3, h.y(U_TOP - 0.5))
            self.tap("n", x0 + 0.3, min(h.y(U_VR + 0.45), h.y(U_TOP - 0.45)),
                     x1 - 0.3, max(h.y(U_VR + 0.45), h.y(U_TOP - 0.45)))
            h.rect(NWELL, x0, U_PB - 0.62, x1, U_TOP + 0.3)
            h.rect(PSD, x0, U_PB - 0.62, x1, U_VR - 0.3)

    def vdd_strap(self, x):
        """Metal4 strap from the bottom vdd rail to the top one, over the centre."""
        self.rect(METAL4, x - 0.5, -U_TOP, x + 0.5, U_TOP)
        for s in (1, -1):
            self.stack(2, 4, x - 0.35, s * (U_VR + 0.9) - 0.35, x + 0.35, s * (U_VR + 0.9) + 0.35)

    def ring(self, x1):
        """Substrate tie ring around the block (vss)."""
        u0, u1 = RING_U, RING_U + RING_W
        self.tap("p", 0, -u1, RING_W, u1)
        self.tap("p", x1 - RING_W, -u1, x1, u1)
        for y0, y1 in ((u0, u1), (-u1, -u0)):
            self.rect(ACTIV, RING_W, y0, x1 - RING_W, y1)
            self.rect(PSD, RING_W, y0 - 0.03, x1 - RING_W, y1 + 0.03)
            self.contacts(RING_W + 0.3, y0 + 0.08, x1 - RING_W - 0.3, y1 - 0.08)
        self.rect(METAL1, 0.03, u0 + 0.03, x1 - 0.03, u1 - 0.03)
        self.rect(METAL1, 0.03, -u1 + 0.03, x1 - 0.03, -u0 - 0.03)

    # ---- pads' side and input column ------------------------------------------------------
    def inputs(self):
        """Coupling capacitors, rhigh, calibration mute and bias replica. Returns the x
        where the stages start and where track A starts (Metal3 line of ap and an)."""
        cx0, cy0 = 2.6, 4.0
        x_ap = 56.6        # ap (top) and an (bottom) lines
        x_an2 = 57.4       # an up to the mute devices in the top half
        x_rep = 58.0       # vbias
        x_cal, x_calb = 59.9, 62.5
        for s in (1, -1):
            h = Half(self, s)
            # coupling capacitor: bottom plate (Metal5) on the pad, top plate to the amplifier
            self.mim(cx0, min(h.y(cy0), h.y(cy0 + self.CAP_L)), self.CAP_W, self.CAP_L)
            self.label(METAL5, "inp" if s > 0 else "inn", cx0 + 1.0, h.y(cy0 + self.CAP_L / 2))
            # top plate over to the ap / an line
            ui = cy0 + self.CAP_L / 2
            self.rect(TOPMETAL1, cx0 + self.CAP_W - 1.0, h.y(ui - 0.82), x_ap + 0.63, h.y(ui + 0.82))
            self.via(5, x_ap - 0.21, h.y(ui) - 0.21, x_ap + 0.21, h.y(ui) + 0.21)
            h.via(3, 5, x_ap, ui)
            # rhigh: two segments in series, ap (outer right head) to vbias (inner right head)
            rx = 17.0
            self.resistor("rhigh", rx, h.y(2.75) - 0.25, 0.5, self.RHIGH_L, horizontal=True)
            self.resistor("rhigh", rx, h.y(1.35) - 0.25, 0.5, self.RHIGH_L, horizontal=True)
            h.rect(METAL1, rx - 0.41, 1.35, rx - 0.15, 2.75)                     # the link
            hx = rx + self.RHIGH_L + 0.15
            h.rect(METAL1, hx, 2.6, x_ap + 0.2, 2.9)                            # ap head to the line
            h.via(1, 3, x_ap, 2.75)
            h.m3(x_ap, 2.4, ui + 0.3 if s < 0 else U_PB + 1.8)
            h.via(2, 3, x_ap, U_A)
        self.rect(METAL1, 54.15, -1.35, 54.41, 1.35)                               # vbias heads joined
        self.tap("p", 1.0, -0.4, 52.0, 0.4)
        self.rect(METAL1, 0.5, -0.37, 1.5, 0.37)                                 # to the ring
        # an up to the top half's mute devices
        self.rect(METAL3, x_an2 - 0.15, -U_A, x_an2 + 0.15, U_PB + 0.4)
        self.via(2, x_an2 - 0.095, -U_A - 0.095, x_an2 + 0.095, -U_A + 0.095)
        # calibration mute (top half): n gate cal, p gate calb, strips alternate ap and an
        t = Half(self, 1)
        mn = t.nmos(59.0, 2.0, 4)
        mp = t.pmos(59.0, 2.0, 8)
        t.strap([mn], 0, U_NT - 1.6, x_from=x_ap)
        t.strap([mn], 1, U_NT - 0.4, x_from=x_an2)
        t.strap([mp], 0, U_PB + 1.6, x_from=x_ap)
        t.strap([mp], 1, U_PB + 0.4, x_from=x_an2)
        t.via(2, 3, x_ap, U_NT - 1.6)
        t.via(2, 3, x_ap, U_PB + 1.6)
        t.via(2, 3, x_an2, U_NT - 0.4)
        t.via(2, 3, x_an2, U_PB + 0.4)
        t.bar_via(3, x_cal, U_NBAR)
        t.bar_via(3, x_calb, U_PBAR)
        # replica and calibration inverter (bottom half)
        b = Half(self, -1)
        rn = b.nmos(58.4, 2.0, 1, left=58.4 + SD - (x_rep - 0.15))
        rp = b.pmos(58.4, 3.0, 1, left=58.4 + SD - (x_rep - 0.15))
        b.rect(METAL1, x_rep - 0.15, U_NT + 0.24, x_rep + 0.15, U_PB - 0.24)
        b.sources_to_rail(rn, "n")
        b.sources_to_rail(rp, "p")
        b.strap([rn], 1, U_NT - 0.25, x_from=x_rep)
        b.strap([rp], 1, U_PB + 0.25, x_from=x_rep)
        b.m3(x_rep, 1.15, U_PB + 0.25)
        for u in (U_NT - 0.25, U_PB + 0.25):
            b.via(2, 3, x_rep, u)
        b.bar_via(3, x_rep, U_NBAR)
        self.via(1, 54.185, -1.445, 54.375, -1.255)
        b.m2(54.1, x_rep + 0.2, 1.35)
        b.via(2, 3, x_rep, 1.35)
        ci_x = 60.9
        cn = b.nmos(ci_x, 0.5, 1, left=ci_x + SD - (x_cal - 0.3))
        cp = b.pmos(ci_x, 1.0, 1, left=ci_x + SD - (x_cal - 0.3))
        b.rect(METAL1, ci_x + SD - 0.02, U_NT + 0.24, ci_x + SD + 0.28, U_PB - 0.24)
        b.sources_to_rail(cn, "n")
        b.sources_to_rail(cp, "p")
        b.strap([cn], 1, U_NT - 0.25, x_to=x_calb)
        b.strap([cp], 1, U_PB + 0.25, x_to=x_calb)
        b.via(2, 3, x_calb, U_NT - 0.25)
        b.via(2, 3, x_calb, U_PB + 0.25)
        b.bar_via(3, x_cal, U_NBAR)
        self.rect(METAL3, x_cal - 0.15, -U_NBAR, x_cal + 0.15, RING_U + RING_W)
        self.rect(METAL3, x_calb - 0.15, -(U_PB + 0.25), x_calb + 0.15, U_PBAR)
        self.label(METAL3, "cal", x_cal, RING_U + RING_W - 0.3)
        # replica decoupling capacitor over the bottom half of the column
        mx0, c = 59.5, self.REP_CAP
        self.mim(mx0, -0.6 - c, c, c)
        b.via(2, 5, mx0 + c - 0.3, 0.45)
        uc = 0.6 + c / 2
        b.via(3, 5, x_rep, uc)
        self.via(5, x_rep - 0.21, -uc - 0.21, x_rep + 0.21, -uc + 0.21)
        self.rect(TOPMETAL1, x_rep - 0.63, -uc - 0.82, mx0 + 1.0, -uc + 0.82)
        self.rails(55.0, 70.6)
        self.vdd_strap(64.5)
        return 70.6, x_ap

    def build(self):
        x, track = self.inputs()
        for p in self.stages:
            end, track = self.stage(x, p, track)
            self.rails(x, end)
            self.vdd_strap(end - 0.6)
            x = end
        # outputs: track A of the last stage to the right edge
        xend = x + 2.0
        for s in (1, -1):
            h = Half(self, s)
            h.m2(track, xend - 1.2, U_A)
            self.label(METAL2, "outp" if s > 0 else "outn", xend - 1.5, h.y(U_A))
        self.rect(METAL1, x - 0.1, -U_RAIL, xend - 0.5, U_RAIL)   # centre rail to the ring
        self.ring(xend)
        # code ports: Metal3 lines to the top edge; the two VGA stages share vga0 on Metal4
        for name, xs in self.code_lines.items():
            if len(xs) > 1:
                self.rect(METAL4, min(xs) - 0.3, RING_U + 0.2, max(xs) + 0.3, RING_U + 0.8)
                for xl in xs:
                    self.via(3, xl - 0.095, RING_U + 0.405, xl + 0.095, RING_U + 0.595)
            self.label(METAL3, name, xs[0], RING_U + RING_W - 0.3)
        self.label(METAL2, "vdd", 66.0, U_VR + 0.9)
        self.label(METAL2, "vss", 66.0, 0.0)
        self.xend = xend


def main(argv):
    out = argv[1] if len(argv) > 1 else "build/gds/afe.gds"
    afe = AFE()
    afe.build()
    afe.write(out)
    print(f"wrote {out}: {afe.xend:.1f} x {2 * (RING_U + RING_W):.1f} um")


if __name__ == "__main__":
    main(sys.argv)
