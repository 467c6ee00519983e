"""The wide-line spacing check (layout/wide_space.py) on layouts with a known answer,
on bad input, and on the drawn AFE."""
import json
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import afe  # noqa: E402
import wide_space  # noqa: E402

M1, M2, M3, M5 = (8, 0), (10, 0), (30, 0), (67, 0)


def write(path, shapes, cell="t"):
    """shapes: [(layer, (x0, y0, x1, y1)) or (layer, [(x, y), ...])] in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, shape in shapes:
        index = layout.layer(*layer)
        if isinstance(shape, tuple):
            top.shapes(index).insert(db.DBox(*shape))
        else:
            top.shapes(index).insert(db.DPolygon([db.DPoint(x, y) for x, y in shape]))
    layout.write(str(path))
    return path


def found(tmp_path, shapes):
    return wide_space.violations(write(tmp_path / "t.gds", shapes))


def test_the_kit_values_are_read():
    rules = wide_space.rule_values()
    assert rules["M1.e"] == (M1, pytest.approx(0.22), pytest.approx(0.3), pytest.approx(1.0))
    assert rules["M1.f"] == (M1, pytest.approx(0.6), pytest.approx(10.0), pytest.approx(10.0))
    assert rules["M3.e"] == (M3, pytest.approx(0.24), pytest.approx(0.39), pytest.approx(1.0))
    assert rules["M5.f"] == (M5, pytest.approx(0.6), pytest.approx(10.0), pytest.approx(10.0))
    assert len(rules) == 10


def test_two_wide_lines_too_close_are_caught(tmp_path):
    hits = found(tmp_path, [(M2, (0, 0, 12, 12)), (M2, (0, 12.3, 12, 24.3))])
    assert [(name, round(gap, 3), round(run, 2)) for name, gap, run, _ in hits] == [("M2.f", 0.3, 12.0)]
    x, y = hits[0][3]
    assert (x, y) == (pytest.approx(6.0), pytest.approx(12.15))


@pytest.mark.parametrize("order", ["wide below", "wide above"])
def test_a_wide_line_beside_a_narrow_one(tmp_path, order):
    wide, narrow = (0, 0, 12, 12), (0, 12.3, 12, 13.0)
    if order == "wide above":
        wide, narrow = (0, 1.0, 12, 13.0), (0, 0, 12, 0.7)
    hits = found(tmp_path, [(M3, narrow), (M3, wide)])
    assert [(name, round(gap, 3)) for name, gap, _, _ in hits] == [("M3.f", 0.3)]


def test_the_limit_is_the_rule_value(tmp_path):
    assert found(tmp_path, [(M2, (0, 0, 12, 12)), (M2, (0, 12.6, 12, 24.6))]) == []
    hits = found(tmp_path, [(M2, (0, 0, 12, 12)), (M2, (0, 12.595, 12, 24.595))])
    assert [(name, round(gap, 3)) for name, gap, _, _ in hits] == [("M2.f", 0.595)]


def test_a_short_run_or_narrow_lines_need_no_wide_space(tmp_path):
    # 9 um of parallel run, under the 10 um of M2.f
    assert found(tmp_path, [(M2, (0, 0, 12, 12)), (M2, (3, 12.3, 15, 24.3))]) == []
    # two 9.5 um lines: neither is wider than 10 um
    assert found(tmp_path, [(M2, (0, 0, 12, 9.5)), (M2, (0, 9.8, 12, 19.3))]) == []


def test_the_e_rules(tmp_path):
    lines = [(M1, (0, 0, 3, 0.5)), (M1, (0, 0.715, 3, 1.215)),        # M1.e 0.22 beside 0.3
             (M5, (10, 0, 13, 0.5)), (M5, (10, 0.715, 13, 1.215)),    # Mn.e 0.24 beside 0.39
             (M5, (20, 0, 23, 0.35)), (M5, (20, 0.565, 23, 0.915))]   # 0.35 um lines: no wide one
    hits = found(tmp_path, lines)
    assert [(name, round(gap, 3)) for name, gap, _, _ in hits] == [("M1.e", 0.215), ("M5.e", 0.215)]


def test_the_loop_capacitors_plates_as_first_drawn(tmp_path):
    # XCd's plate with its strap to XCr's, and XCc's plate, 0.25 um apart
    shapes = [(M5, [(153.43, -26.6), (153.43, 16.05), (164.63, 16.05), (164.63, 4.6),
                    (184.63, 4.6), (184.63, -26.6)]),
              (M5, (168.43, 4.85, 184.63, 21.05))]
    hits = found(tmp_path, shapes)
    assert [(name, round(gap, 3), round(run, 2)) for name, gap, run, _ in hits] == [("M5.f", 0.25, 16.2)]
    assert hits[0][3][1] == pytest.approx(4.725)


def test_a_missing_or_garbled_layout_fails(tmp_path):
    with pytest.raises(wide_space.Unreadable, match="no such file"):
        wide_space.violations(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(wide_space.Unreadable):
        wide_space.violations(garbled)
    gds = write(tmp_path / "t.gds", [(M2, (0, 0, 1, 1))])
    with pytest.raises(wide_space.Unreadable, match="no cell afe"):
        wide_space.violations(gds, "afe")


def test_a_missing_rule_value_fails(tmp_path):
    rules = json.loads((Path(os.environ["PDK_ROOT"]) / wide_space.RULE_FILE).read_text())
    del rules["drc_rules"]["Mn_f_cr"]
    cut = tmp_path / "rules.json"
    cut.write_text(json.dumps(rules))
    with pytest.raises(wide_space.Unreadable, match="Mn_f"):
        wide_space.rule_values(cut)


def test_the_command_exits_by_its_result(tmp_path):
    script = ROOT / "layout" / "wide_space.py"
    bad = write(tmp_path / "bad.gds", [(M2, (0, 0, 12, 12)), (M2, (0, 12.3, 12, 24.3))])
    good = write(tmp_path / "good.gds", [(M2, (0, 0, 12, 12)), (M2, (0, 12.6, 12, 24.6))])
    run = lambda *args: subprocess.run([sys.executable, str(script), *map(str, args)], capture_output=True, text=True)
    result = run(bad)
    assert result.returncode == 1 and "M2.f: 0.300 um" in result.stdout
    assert run(good).returncode == 0
    assert run(tmp_path / "none.gds").returncode == 2


def test_the_drawn_afe_keeps_its_wide_line_spaces(tmp_path):
    out = tmp_path / "afe.gds"
    block = afe.AFE()
    block.build()
    block.write(out)
    assert wide_space.violations(out, "afe") == []
