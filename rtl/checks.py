#!/usr/bin/env python3
"""Lint, synthesis and reset test of the lane logic."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

TOP = "gustrel_logic"
RTL = Path(__file__).resolve().parent
ROOT = RTL.parent
STDCELL = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell")
SLOW_LIBERTY = "sg13g2_stdcell_slow_1p08V_125C.lib"
# The platform's own list of cells that the flow never places
DONT_USE = ("sg13g2_lgcp_1", "sg13g2_sighold", "sg13g2_slgcp_1", "sg13g2_dfrbp_2")


def sources(rtl):
    """The logic's files in compile order, from the file list beside them."""
    names = (rtl / f"{TOP}.f").read_text().split()
    return [rtl / name for name in names]


def require(tool):
    path = shutil.which(tool)
    if path is None:
        raise SystemExit(f"{tool} is not installed")
    return path


def run(command, **options):
    result = subprocess.run(command, capture_output=True, text=True, **options)
    return result.returncode, result.stdout + result.stderr


def lint(rtl):
    code, output = run([require("verilator"), "--lint-only", "-Wall", "--top-module", TOP,
                        *map(str, sources(rtl))])
    warnings = len(re.findall(r"^%(Warning|Error)", output, re.MULTILINE))
    if code != 0 and warnings == 0:
        warnings = 1
    if warnings:
        print(output, file=sys.stderr)
    print(f"lint_warnings = {warnings}")
    return warnings == 0


def synth(rtl):
    """Generic synthesis with its cell count, then a quick timing estimate at the slow corner."""
    if not os.environ.get("PDK_ROOT"):
        raise SystemExit("PDK_ROOT is not set")
    kit = Path(os.environ["PDK_ROOT"]) / STDCELL
    liberty = kit / "lib" / SLOW_LIBERTY
    for view in (liberty, kit / "lef" / "sg13g2_tech.lef", kit / "lef" / "sg13g2_stdcell.lef"):
        if not view.is_file():
            raise SystemExit(f"the kit's view {view} is missing")
    with tempfile.TemporaryDirectory(dir="/tmp") as work:
        stat = Path(work) / "stat.txt"
        netlist = Path(work) / "mapped.v"
        files = " ".join(map(str, sources(rtl)))
        dont_use = " ".join(f"-dont_use {cell}" for cell in DONT_USE)
        script = (f"read_slang {files} --top {TOP}; synth -top {TOP}; check -assert; "
                  f"tee -q -o {stat} stat; "
                  f"dfflibmap -liberty {liberty} {dont_use}; abc -liberty {liberty} -D 10000 {dont_use}; "
                  f"hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; opt_clean; "
                  f"write_verilog -noattr {netlist}")
        code, output = run([require("yosys"), "-q", "-p", script], env={**os.environ, "TMPDIR": "/tmp"})
        if code != 0 or not stat.exists() or not netlist.exists():
            print(output, file=sys.stderr)
            print("synth_cells = 0")
            return False
        text = stat.read_text()
        environment = {**os.environ, "LIBERTY": str(liberty), "TECH_LEF": str(kit / "lef" / "sg13g2_tech.lef"),
                       "CELL_LEF": str(kit / "lef" / "sg13g2_stdcell.lef"), "NETLIST": str(netlist),
                       "SDC": str(ROOT / "flow" / "constraint.sdc")}
        code, timing = run([require("openroad"), "-no_init", "-no_splash", "-exit", str(rtl / "quick_sta.tcl")],
                           env=environment)
    cells = re.search(r"^\s*(\d+)\s+cells\s*$", text, re.MULTILINE)
    latches = re.findall(r"\$_DLATCH", text)
    if cells is None:
        print(text, file=sys.stderr)
        print("synth_cells = 0")
        return False
    print(f"synth_cells = {cells.group(1)}")
    print(f"synth_latches = {len(latches)}")
    slack = re.search(r"^synth_setup_slack_slow_ns = (-?[0-9.]+)$", timing, re.MULTILINE)
    if code != 0 or slack is None:
        print(timing, file=sys.stderr)
        print("the quick timing estimate gave no slack", file=sys.stderr)
        return False
    # An estimate to read before the flow: no sizing, no wires, and it gates nothing
    print(slack.group(0))
    for line in re.findall(r"^synth_worst_\w+ = .*$", timing, re.MULTILINE):
        print(line)
    return int(cells.group(1)) > 0 and not latches


def reset(rtl):
    with tempfile.TemporaryDirectory(dir="/tmp") as work:
        binary = Path(work) / "tb_reset.vvp"
        code, output = run([require("iverilog"), "-g2012", "-o", str(binary),
                            *map(str, sources(rtl)), str(rtl / "tb_reset.sv")])
        if code != 0:
            print(output, file=sys.stderr)
            print("reset_failures = 1")
            return False
        code, output = run([require("vvp"), "-n", str(binary)])
    checks = re.search(r"reset_checks = (\d+)", output)
    failures = re.search(r"reset_failures = (\d+)", output)
    if code != 0 or checks is None or failures is None or int(checks.group(1)) < 3000:
        print(output, file=sys.stderr)
        print("reset_failures = 1")
        return False
    print(f"reset_checks = {checks.group(1)}")
    print(f"reset_failures = {failures.group(1)}")
    return int(failures.group(1)) == 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("steps", nargs="+", choices=["lint", "synth", "reset"])
    parser.add_argument("--rtl", type=Path, default=RTL, help="folder holding the sources")
    arguments = parser.parse_args()
    steps = {"lint": lint, "synth": synth, "reset": reset}
    passed = [steps[name](arguments.rtl.resolve()) for name in arguments.steps]
    sys.exit(0 if all(passed) else 1)


if __name__ == "__main__":
    main()
