"""Wide-line spacing of the SG13G2 metals on a GDS: rules M1.e, M1.f, Mn.e and Mn.f.

Each rule asks for a larger space beside a wide line: where at least one of two lines
is wider than W and they run side by side for more than R, they stand at least S
apart (M1.e: 0.22 um beside 0.3 um over 1 um; Mn.e: 0.24 beside 0.39 over 1; M1.f and
Mn.f: 0.6 beside 10 over 10). S, W and R are read from the kit's rule file.

The kit's KLayout deck takes these rules as a separation between the metal and its
wide part. There the wide line's own edge in the metal lies on its edge in the wide
part and shields the gap, so two wide lines side by side are never measured: in a
scratch run of the kit's run_drc.py with its metal tables (KLayout 0.30), two 12 um
Metal2 lines 0.3 um apart passed and a 12 um line 0.3 um from a 0.7 um line was
flagged. This check measures the space of the metal alone, with the deck's parallel-run
limit, and keeps a pair where one side lies on a wide line's edge for more than R.

Run: python3 layout/wide_space.py build/gds/afe.gds [TOPCELL]
Prints one line per space too small and exits 1 if there is one, 2 if the layout, its
top cell or a rule value can't be read.
"""
import json
import os
import sys
from pathlib import Path

import klayout.db as db

# GDS layers of the SG13G2 metals (the kit's KLayout deck, layers_def.drc)
LAYERS = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
RULE_FILE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


class Unreadable(Exception):
    """The layout, its top cell or a rule value can't be read."""


def rule_values(path=None):
    """{rule name: (layer, space, width, run)} for M1.e, M1.f and M2 to M5 .e and .f."""
    if path is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise Unreadable("PDK_ROOT is not set, so the kit's rule file can't be found")
        path = Path(root) / RULE_FILE
    try:
        table = json.loads(Path(path).read_text())["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as err:
        raise Unreadable(f"rule file {path}: {err}") from None
    rules = {}
    for n, layer in LAYERS.items():
        for kind in ("e", "f"):
            key = f"M1_{kind}" if n == 1 else f"Mn_{kind}"
            try:
                values = [float(table[key + suffix]) for suffix in ("", "_w", "_cr")]
            except (KeyError, TypeError, ValueError) as err:
                raise Unreadable(f"rule file {path}: no value for {key}: {err}") from None
            rules[f"M{n}.{kind}"] = (layer, *values)
    return rules


def read_top(gds, topcell=None):
    if not Path(gds).is_file():
        raise Unreadable(f"{gds}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as err:
        raise Unreadable(f"{gds}: {err}") from None
    if topcell is None:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            raise Unreadable(f"{gds}: {len(tops)} top cells, name one")
        return layout, layout.cell(tops[0])
    cell = layout.cell(topcell)
    if cell is None:
        raise Unreadable(f"{gds}: no cell {topcell}")
    return layout, cell


def violations(gds, topcell=None, rules=None):
    """[(rule, gap um, run um, (x, y) um)] for every pair of edges closer than the rule
    allows, with one side on a wide line's edge over more than the rule's run."""
    layout, top = read_top(gds, topcell)
    rules = rule_values() if rules is None else rules
    dbu = layout.dbu
    found = []
    for name, (layer, space, width, run) in sorted(rules.items()):
        index = layout.find_layer(*layer)
        if index is None:
            continue                                   # the layout has no such metal
        metal = db.Region(top.begin_shapes_rec(index)).merged()
        half = int(round(width / 2 / dbu))
        wide_edges = metal.sized(-half).sized(half).edges()
        if wide_edges.is_empty():
            continue
        limit = int(round(space / dbu))
        run_dbu = int(round(run / dbu))
        pairs = metal.space_check(limit, False, db.Metrics.Euclidian, None, run_dbu + 1, None)
        for pair in pairs.each():
            on_wide = max((db.Edges(edge) & wide_edges).length() for edge in (pair.first, pair.second))
            if on_wide <= run_dbu:
                continue
            box = pair.bbox()
            found.append((name, pair.distance() * dbu,
                          min(pair.first.length(), pair.second.length()) * dbu,
                          (box.center().x * dbu, box.center().y * dbu)))
    return found


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python3 layout/wide_space.py GDS [TOPCELL]", file=sys.stderr)
        return 2
    try:
        found = violations(argv[1], argv[2] if len(argv) == 3 else None)
    except Unreadable as err:
        print(f"wide_space: {err}", file=sys.stderr)
        return 2
    for name, gap, run, (x, y) in found:
        print(f"{name}: {gap:.3f} um over {run:.2f} um at ({x:.3f}, {y:.3f})")
    print(f"wide_space: {argv[1]}: {len(found)} space(s) too small beside a wide line")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
