"""Builds the logic in Icarus and runs one cocotb test module of this folder on it."""
import os
from pathlib import Path

from gustrel import training

ROOT = Path(__file__).resolve().parents[1]


def run_module(module, work, environment, sources=None):
    """Build `sources` (the logic's by default) in `work` and run the test module `module` there;
    `environment` carries the module's own variables."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=training.SOURCES if sources is None else sources, hdl_toplevel=training.TOP,
                 build_dir=work / "sim_build", timescale=("1ns", "1ps"), log_file=work / "build.log")
    runner.test(test_module=module, hdl_toplevel=training.TOP, build_dir=work / "sim_build",
                test_dir=work, log_file=work / "sim.log",
                extra_env={**environment,
                           "PYTHONPATH": os.pathsep.join([str(ROOT / "tests"), str(ROOT)]),
                           "COCOTB_REWRITE_ASSERTION_FILES": ""})
