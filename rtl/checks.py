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
MODULES = ("gustrel_logic", "gustrel_gearbox", "gustrel_prbs7_check", "gustrel_cdr", "gustrel_seq",
           "gustrel_regs")
RTL = Path(__file__).resolve().parent


def require(tool):
    path = shutil.which(tool)
    if path is None:
        raise SystemExit(f"{tool} is not installed")
    return path


def run(command, **options):
    result = subprocess.run(command, capture_output=True, text=True, **options)
    return result.returncode, result.stdout + result.stderr


def lint(rtl):
    sources = [rtl / f"{name}.sv" for name in MODULES]
    code, output = run([require("verilator"), "--lint-only", "-Wall", "--top-module", TOP,
                        *map(str, sources)])
    warnings = len(re.findall(r"^%(Warning|Error)", output, re.MULTILINE))
    if code != 0 and warnings == 0:
        warnings = 1
    if warnings:
        print(output, file=sys.stderr)
    print(f"lint_warnings = {warnings}")
    return warnings == 0


def synth(rtl):
    sources = [rtl / f"{name}.sv" for name in MODULES]
    with tempfile.TemporaryDirectory(dir="/tmp") as work:
        stat = Path(work) / "stat.txt"
        sources = " ".join(map(str, sources))
        script = (f"read_slang {sources} --top {TOP}; synth -top {TOP}; check -assert; "
                  f"tee -q -o {stat} stat")
        code, output = run([require("yosys"), "-q", "-p", script], env={**os.environ, "TMPDIR": "/tmp"})
        if code != 0 or not stat.exists():
            print(output, file=sys.stderr)
            print("synth_cells = 0")
            return False
        text = stat.read_text()
    cells = re.search(r"^\s*(\d+)\s+cells\s*$", text, re.MULTILINE)
    latches = re.findall(r"\$_DLATCH", text)
    if cells is None:
        print(text, file=sys.stderr)
        print("synth_cells = 0")
        return False
    print(f"synth_cells = {cells.group(1)}")
    print(f"synth_latches = {len(latches)}")
    return int(cells.group(1)) > 0 and not latches


def reset(rtl):
    sources = [rtl / f"{name}.sv" for name in MODULES]
    with tempfile.TemporaryDirectory(dir="/tmp") as work:
        binary = Path(work) / "tb_reset.vvp"
        code, output = run([require("iverilog"), "-g2012", "-o", str(binary),
                            str(rtl / "tb_reset.sv"), *map(str, sources)])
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
