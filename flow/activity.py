#!/usr/bin/env python3
"""Switching activity of the routed logic: python3 flow/activity.py FLOW_FOLDER

The routed netlist runs in Icarus on the kit's cell models, driven by the logic
bench's long-channel training case, from reset through lock and on for a
stretch of locked PRBS7, and leaves activity.vcd for OpenSTA's read_vcd.
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gustrel import training  # noqa: E402

PLATFORM = "ihp-sg13g2"
DESIGN = "gustrel_logic"
CELLS = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
LOCKED_CYCLES = 1000


class ActivityError(RuntimeError):
    pass


def gate_level_run(netlist, work):
    """The logic bench's train_long case on the netlist; returns the training result."""
    if not os.environ.get("PDK_ROOT"):
        raise ActivityError("PDK_ROOT is not set")
    models = Path(os.environ["PDK_ROOT"]) / CELLS
    sources = [models / "sg13g2_udp.v", models / "sg13g2_stdcell.v", netlist, ROOT / "flow" / "activity_dump.v"]
    for source in sources:
        if not source.is_file():
            raise ActivityError(f"{source} is missing")
    vcd = work / "activity.vcd"
    vcd.unlink(missing_ok=True)
    result = training.train(training.RECORDED_TT, work, channel="long", seed=1, after_lock_cycles=LOCKED_CYCLES,
                            sources=sources, build_args=["-s", "activity_dump"], vcd=True)
    if not result["locked"] or result["errors"] != 0:
        raise ActivityError(f"the routed logic did not train cleanly: locked {result['locked']}, "
                            f"errors {result['errors']}")
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise ActivityError(f"the gate-level run left no {vcd}")
    return result


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    work = Path(sys.argv[1]).resolve()
    netlist = work / "results" / PLATFORM / DESIGN / "base" / "6_final.v"
    if not netlist.is_file():
        raise ActivityError(f"the flow left no {netlist}")
    result = gate_level_run(netlist, work / "activity")
    print(f"activity_train_us = {result['train_us']:g}")
    print(f"activity_cycles = {len(result['trace']['time_us'])}")
    print(f"activity_locked_bits = {result['bits_after_lock']}")
    print(f"activity_cpu_s = {result['cpu_s']:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ActivityError, training.TrainingError) as error:
        sys.exit(f"flow/activity.py: {error}")
