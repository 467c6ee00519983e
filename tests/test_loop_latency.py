"""The CDR loop's latency, read from the RTL through the demux model, against the model's."""

import json
import os
from pathlib import Path

import cocotb
import numpy as np

from gustrel import cdr, training

from cocotb_harness import run_module

RESULT_VARIABLE = "GUSTREL_LATENCY_RESULT"
TRIGGER_CYCLE = 300   # inside the first lock, after calibration


class StepFrontEnd:
    """A quiet line that turns into 0011 with every edge sample early at a known cycle.

    During calibration each sampler reads ones while its trim lies below a zero
    offset, so the search ends near the middle and the sequencer goes on to lock.
    """

    def __init__(self, trigger_cycle):
        self.trigger_cycle = trigger_cycle
        self.calls = 0
        self.codes = {}

    def half_word(self, eq_code, pi_code, trims, cal):
        cycle, half = divmod(self.calls, 2)
        self.calls += 1
        self.codes[cycle] = pi_code
        position = np.arange(16) % 4
        if cal:
            data = (np.array(trims[:4])[position] < 0).astype(np.uint8)
            edges = (np.array(trims[4:])[position] < 0).astype(np.uint8)
            return data, edges
        if cycle < self.trigger_cycle:
            zeros = np.zeros(16, dtype=np.uint8)
            return zeros, zeros
        bit = 16 * half + np.arange(16)
        data = (bit % 4 >= 2).astype(np.uint8)
        # An edge sample equal to the bit before it votes early on every transition
        return data, data.copy()


def measured_latency(codes, trigger_cycle):
    """Cycles from the trigger to the first cycle whose code differs from the quiet line's."""
    quiet = codes[trigger_cycle]
    if any(codes[cycle] != quiet for cycle in range(trigger_cycle - 100, trigger_cycle)):
        raise AssertionError("the code moved on the quiet line")
    moved = [cycle for cycle in sorted(codes) if cycle > trigger_cycle and codes[cycle] != quiet]
    if not moved:
        raise AssertionError("the code never moved after the trigger")
    return moved[0] - trigger_cycle


@cocotb.test()
async def loop_latency(dut):
    case = {"demux_delay": 3, "edge_shift_bits": 0, "start_code": None, "gains": None,
            "max_us": 5.0, "after_lock_cycles": 0}
    front_end = StepFrontEnd(TRIGGER_CYCLE)
    await training.simulate(dut, case, front_end=front_end)
    Path(os.environ[RESULT_VARIABLE]).write_text(json.dumps(
        {"latency": measured_latency(front_end.codes, TRIGGER_CYCLE)}))


def test_measured_latency_counts_from_the_trigger():
    codes = {cycle: 5 for cycle in range(400)}
    for cycle in range(304, 400):
        codes[cycle] = 6
    assert measured_latency(codes, 300) == 4
    codes[250] = 7
    try:
        measured_latency(codes, 300)
    except AssertionError:
        return
    raise AssertionError("a code that moved before the trigger was not seen")


def test_model_latency_is_the_rtl_loop_latency(tmp_path):
    result_path = tmp_path / "result.json"
    run_module("test_loop_latency", tmp_path, {RESULT_VARIABLE: str(result_path)})
    assert result_path.is_file(), f"the simulation wrote no result, see {tmp_path / 'sim.log'}"
    assert json.loads(result_path.read_text())["latency"] == cdr.LATENCY_CYCLES
