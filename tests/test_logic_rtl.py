import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CHECKS = ROOT / "rtl" / "checks.py"


def run_checks(*steps, rtl=None, environment=None):
    command = [sys.executable, str(CHECKS), *steps]
    if rtl is not None:
        command += ["--rtl", str(rtl)]
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, {name: float(value) for name, value in figures.items()
                               if not name.startswith("synth_worst_")}


@pytest.fixture
def rtl_copy(tmp_path):
    folder = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", folder)
    return folder


def test_lint_is_clean():
    code, figures = run_checks("lint")
    assert code == 0 and figures["lint_warnings"] == 0


def test_synthesis_gives_cells_no_latches_and_a_slack():
    code, figures = run_checks("synth")
    assert code == 0
    assert figures["synth_cells"] > 1000
    assert figures["synth_latches"] == 0
    # An estimate that gates nothing, but it must be there and be a time within a period
    assert abs(figures["synth_setup_slack_slow_ns"]) < 10


def test_reset_leaves_no_unknown_output():
    code, figures = run_checks("reset")
    assert code == 0
    assert figures["reset_failures"] == 0
    assert figures["reset_checks"] >= 3000


# The checks must fail on broken sources

def test_reset_test_catches_an_unreset_register(rtl_copy):
    gearbox = rtl_copy / "gustrel_gearbox.sv"
    text = gearbox.read_text()
    assert text.count("data_q <= '0;") == 1
    gearbox.write_text(text.replace("data_q <= '0;", ""))
    code, figures = run_checks("reset", rtl=rtl_copy)
    assert code != 0 and figures["reset_failures"] > 0


def test_lint_catches_an_unused_signal(rtl_copy):
    regs = rtl_copy / "gustrel_regs.sv"
    text = regs.read_text()
    regs.write_text(text.replace("  logic        start_q,", "  logic        spare_q;\n  logic        start_q,", 1))
    code, figures = run_checks("lint", rtl=rtl_copy)
    assert code != 0 and figures["lint_warnings"] > 0


def test_missing_source_fails(rtl_copy):
    (rtl_copy / "gustrel_cdr.sv").unlink()
    code, _ = run_checks("reset", rtl=rtl_copy)
    assert code != 0


def test_synthesis_without_the_kit_fails(tmp_path):
    code, figures = run_checks("synth", environment={**os.environ, "PDK_ROOT": str(tmp_path / "nokit")})
    assert code != 0 and "synth_setup_slack_slow_ns" not in figures
