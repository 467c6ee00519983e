"""The AFE layout script reads its stage sizes from the schematic."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import afe  # noqa: E402


def test_stages_follow_the_schematic_in_signal_order():
    stages = afe.read_stages(afe.SCHEMATIC, afe.AFE.STAGE_ORDER)
    assert [p["name"] for p in stages] == ["ctle1", "ctle0", "vga0", "vga0"]
    assert [p["units"] for p in stages] == [14, 12, 16, 20]
    assert stages[0]["lseg"] == 5.0 and stages[0]["wseg"] == 0.5
    assert stages[3]["wtg"] == 40.0 and stages[3]["cgate"] == 6.0


def test_a_stage_missing_from_the_schematic_fails(tmp_path):
    text = afe.SCHEMATIC.read_text()
    cut = tmp_path / "afe.sp"
    cut.write_text(text.replace("Xvga2 ", "Xvgax "))
    with pytest.raises(SystemExit, match="Xvga2"):
        afe.read_stages(cut, afe.AFE.STAGE_ORDER)


def test_the_block_is_drawn(tmp_path):
    out = tmp_path / "afe.gds"
    block = afe.AFE()
    block.build()
    block.write(out)
    assert out.stat().st_size > 100_000
    assert 150 < block.xend < 220
