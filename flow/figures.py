#!/usr/bin/env python3
"""Figures of the routed lane logic: python3 flow/figures.py FLOW_FOLDER"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PLATFORM = "ihp-sg13g2"
DESIGN = "gustrel_logic"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
EXPECTED = {
    "slow": ["setup_slack_slow_ns", "hold_slack_slow_ns"],
    "fast": ["setup_slack_fast_ns", "hold_slack_fast_ns"],
    "typ": ["power_mw", "cells", "cell_area_um2", "die_area_um2", "activity_vcd_pins", "activity_unannotated_pins"],
}
LINE = re.compile(r"^(\w+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$")
ITERATION = re.compile(r"Start \d+(?:st|nd|rd|th) (?:optimization|guides tiles) iteration")
# Pins that the VCD may leave without activity, as a share of all pins
UNANNOTATED_SHARE = 0.01


class FlowError(RuntimeError):
    pass


def corner_figures(run, corner, vcd):
    """One openroad session with one corner's Liberty loaded."""
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    liberty = Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM / "lib" / LIBERTY[corner]
    environment = dict(os.environ, RUN=str(run), CORNER=corner, GUSTREL_ROOT=str(ROOT), LIBERTY=str(liberty),
                       VCD=str(vcd))
    result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(ROOT / "flow" / "report.tcl")],
                            env=environment, capture_output=True, text=True)
    (run / f"report_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"openroad's report at {corner} exited {result.returncode}, see {run}/report_{corner}.log")
    return parse_report(result.stdout, corner)


def parse_report(text, corner):
    """The name = value lines that report.tcl prints at one corner, every one of them."""
    figures = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in EXPECTED[corner] if name not in figures]
    if missing:
        raise FlowError(f"openroad's report at {corner} printed no {', '.join(missing)}")
    if corner == "typ":
        annotated, unannotated = figures["activity_vcd_pins"], figures["activity_unannotated_pins"]
        if annotated == 0 or unannotated > UNANNOTATED_SHARE * (annotated + unannotated):
            raise FlowError(f"the VCD gave activity to {annotated:g} pins and left {unannotated:g} without, "
                            f"so the power is not the logic's own")
    return figures


def route_iterations(logs):
    """Every pass that the detailed router made, from its log.

    An antenna repair after routing runs the router again from its first pass, so
    the passes of both runs count.
    """
    path = logs / "5_2_route.log"
    if not path.is_file():
        raise FlowError(f"the detailed router's log {path} is missing")
    passes = len(ITERATION.findall(path.read_text()))
    if not passes:
        raise FlowError(f"{path} shows no optimization iteration")
    return passes


def route_violations(logs):
    """The detailed router's own count of violations after its last pass."""
    path = logs / "5_2_route.json"
    if not path.is_file():
        raise FlowError(f"the detailed router's metrics {path} are missing")
    metrics = json.loads(path.read_text())
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FlowError(f"{path} has no {key}")
    return int(metrics[key])


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    work = Path(sys.argv[1]).resolve()
    run = work / "results" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef"):
        if not (run / name).is_file():
            raise FlowError(f"the flow left no {run / name}")

    vcd = work / "activity" / "activity.vcd"
    if not vcd.is_file():
        raise FlowError(f"the gate-level run left no {vcd}")

    figures = {}
    for corner in ("slow", "fast", "typ"):
        figures.update(corner_figures(run, corner, vcd))
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    figures["route_violations"] = route_violations(logs)
    figures["route_iterations"] = route_iterations(logs)

    for name, value in figures.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow/figures.py: {error}")
