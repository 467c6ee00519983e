"""gustrel_cdr against its plain reference form, cycle by cycle, in Verilator."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CYCLES = 300000
SUMMARY = re.compile(r"cycles=(\d+) mismatches=(\d+) clamp_high=(\d+) clamp_low=(\d+) locked_cycles=(\d+) windows=(\d+) "
                     r"steps=(\d+) marks=(\d+) loads=(\d+) jumps=(\d+)")


def cosimulate(cdr_source, work):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH")
    build = subprocess.run(
        ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style", f"-DCYCLES={CYCLES}",
         "--top-module", "tb", "--Mdir", str(work / "obj"), "-o", "simv",
         str(ROOT / "rtl" / "gustrel_pkg.sv"), str(CASES / "cdr_equivalence_tb.sv"),
         str(CASES / "gustrel_cdr_reference.sv"), str(cdr_source)],
        capture_output=True, text=True)
    assert build.returncode == 0, build.stderr[-2000:]
    run = subprocess.run([str(work / "obj" / "simv")], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr[-2000:]
    match = SUMMARY.search(run.stdout)
    assert match, f"no summary line in the co-simulation's output: {run.stdout[-500:]}"
    return dict(zip(("cycles", "mismatches", "clamp_high", "clamp_low", "locked_cycles", "windows", "steps", "marks",
                     "loads", "jumps"), map(int, match.groups())))


def test_cdr_matches_reference(tmp_path):
    result = cosimulate(ROOT / "rtl" / "gustrel_cdr.sv", tmp_path)
    assert result["cycles"] == CYCLES
    assert result["mismatches"] == 0
    assert result["jumps"] == 0
    # Both clamps, the free case and lock windows must all occur for the match to mean anything
    assert result["clamp_high"] > CYCLES // 20 and result["clamp_low"] > CYCLES // 20
    assert result["clamp_high"] + result["clamp_low"] < CYCLES * 9 // 10
    assert result["locked_cycles"] > CYCLES // 20 and result["windows"] > 1000
    # So must offset steps, marks and loads of the learnt mean
    assert result["steps"] > CYCLES // 100 and result["marks"] > CYCLES // 100 and result["loads"] > 10


def test_planted_clamp_slip_is_seen(tmp_path):
    copy = tmp_path / "rtl"
    copy.mkdir()
    shutil.copy(ROOT / "rtl" / "gustrel_cdr.sv", copy / "gustrel_cdr.sv")
    subprocess.run(["patch", "-p1", "-s", "-i", str(CASES / "cdr_low_clamp_edge.patch")], cwd=tmp_path, check=True)
    result = cosimulate(copy / "gustrel_cdr.sv", tmp_path)
    assert result["mismatches"] > 0


def test_offset_step_without_its_guard_jumps(tmp_path):
    # An offset step that ignores the integrator's carry moves the code by two
    copy = tmp_path / "gustrel_cdr.sv"
    text = (ROOT / "rtl" / "gustrel_cdr.sv").read_text()
    guarded = "assign offset_up     = offset_move && up_ok_q && (offset_q < offset_i);"
    assert text.count(guarded) == 1
    copy.write_text(text.replace(guarded, "assign offset_up     = offset_move && (offset_q < offset_i);"))
    result = cosimulate(copy, tmp_path)
    assert result["jumps"] > 0 and result["mismatches"] > 0
