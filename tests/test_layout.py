"""The AFE layout script reads its sizes from the schematic."""
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import afe  # noqa: E402


def instance_param(name, key):
    text = afe.SCHEMATIC.read_text()
    line = re.search(rf"^{name} .*$", text, re.M).group(0)
    return float(re.search(rf"\b{key}=([\d.]+)", line).group(1))


def test_values_and_expressions():
    assert afe.value("0.13u") == pytest.approx(0.13)
    assert afe.value("{units*1.5u}", {"units": 6}) == pytest.approx(9.0)
    assert afe.value("{max(1,flat/2)}", {"flat": 2}) == 1


def test_stages_follow_the_schematic_in_signal_order():
    stages = afe.read_stages(afe.SCHEMATIC, afe.AFE.STAGE_ORDER)
    assert [p["name"] for p in stages] == afe.AFE.STAGE_ORDER
    assert [p["nets"]["top"][1] for p in stages] == ["c1n", "c2p", "v1n", "outp"]
    assert [p["nets"]["bottom"][1] for p in stages] == ["c1p", "c2n", "v1p", "outn"]
    assert stages[0]["drains"] == {"top": ("m1n", "m1p"), "bottom": ("m2n", "m2p")}
    switches = stages[0]["switches"]
    assert (switches["n"]["gate"], switches["p"]["gate"]) == ("calb", "cal")
    assert switches["n"]["w"] == pytest.approx(instance_param("XMsn1", "w"))
    assert switches["p"]["w"] == pytest.approx(instance_param("XMsp1", "w"))
    assert (switches["n"]["ng"], switches["p"]["ng"]) == (instance_param("XMsn1", "ng"), instance_param("XMsp1", "ng"))
    for p in stages[1:]:
        assert p["switches"] is None
        assert p["drains"] == {side: (out, out) for side, (_, out) in p["nets"].items()}
    for p in stages:
        assert p["units"] == instance_param(p["name"], "units")
        assert p["gm"] == (pytest.approx(1.0), pytest.approx(3.0), p["units"] // 2)
        assert p["rflat"]["l"] == pytest.approx(instance_param(p["name"], "lflat"))
        assert p["flat"][2] == max(1, int(instance_param(p["name"], "flat")) // 2)


def test_a_stage_missing_from_the_schematic_fails(tmp_path):
    text = afe.SCHEMATIC.read_text()
    cut = tmp_path / "afe.sp"
    cut.write_text(text.replace("Xvga2 ", "Xvgax "))
    with pytest.raises(SystemExit, match="Xvga2"):
        afe.read_stages(cut, afe.AFE.STAGE_ORDER)


def test_slices_hang_on_their_stages_outputs():
    stages = afe.read_stages(afe.SCHEMATIC, afe.AFE.STAGE_ORDER)
    slices = afe.read_slices(afe.Netlist(), stages)
    codes = {k: [sel for sel, _, _ in slices[(k, "top")]] for k in range(4)}
    assert codes == {0: ["eq1", "eq5"], 1: ["eq2", "eq6"], 2: ["eq3", "eq7"], 3: ["eq4"]}
    assert all(sel + "b" == selb for group in slices.values() for sel, selb, _ in group)
    size = slices[(0, "top")][0][2]
    assert (size["n"], size["p"], size["r"]["l"]) == (pytest.approx(3.0), pytest.approx(9.0), pytest.approx(12.0))
    assert (size["sn"], size["sp"]) == (pytest.approx(6.0), pytest.approx(9.0))


def test_the_block_is_drawn(tmp_path):
    out = tmp_path / "afe.gds"
    block = afe.AFE()
    block.build()
    block.write(out)
    assert out.stat().st_size > 100_000
    assert 150 < block.xend < 220
    assert block.height < 60
