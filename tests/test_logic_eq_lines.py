"""The equaliser lines eq_o against the code on eq_code_o, on the RTL."""

import json
import os
import shutil
from pathlib import Path

import cocotb
import numpy as np
import pytest

from gustrel import training

from cocotb_harness import run_module

ROOT = Path(__file__).resolve().parents[1]
RESULT_VARIABLE = "GUSTREL_EQ_LINES_RESULT"
ADDR_EQ_CODE = 0x03
OVERRIDE = 0b010
FIRST_LOCK = training.STATE_NAMES.index("first_lock")

# eq1 at bit 0
KNOWN_LINES = {0: 0b0000000, 1: 0b0000001, 2: 0b0000011, 3: 0b0000111,
               4: 0b0001111, 5: 0b0011111, 6: 0b0111111, 7: 0b1111111}

# Up, down and across the range, each held for three cycles
OVERRIDE_CODES = [0, 1, 2, 3, 4, 5, 6, 7, 3, 0, 7, 5, 2, 6, 1, 4, 0]
# Calibration, the first lock at start codes 7, 2 and 5, the override, and the first lock again
CODE_RUNS = [0, 7, 2, 5, 0, 1, 2, 3, 4, 5, 6, 7, 3, 0, 7, 5, 2, 6, 1, 4, 0, 5]


def calibration_half_word(trims):
    """Each sampler reads ones while its trim is below zero, so calibration ends near the middle."""
    position = np.arange(16) % 4
    data = (np.array(trims[:4])[position] < 0).astype(np.uint8)
    edges = (np.array(trims[4:])[position] < 0).astype(np.uint8)
    return training.pack(data), training.pack(edges)


@cocotb.test()
async def eq_lines_sweep(dut):
    from cocotb.clock import Clock
    from cocotb.triggers import FallingEdge

    cycles = []

    async def cycle(address=training.ADDR_STATUS, value=None):
        await FallingEdge(dut.clk_i)
        cycles.append([int(dut.eq_code_o.value.to_unsigned()), int(dut.eq_o.value.to_unsigned())])
        if int(dut.cal_o.value):
            dut.dout_i.value, dut.eout_i.value = calibration_half_word(
                training.unpack_trims(int(dut.trim_o.value.to_unsigned())))
        else:
            dut.dout_i.value, dut.eout_i.value = 0, 0
        dut.reg_addr_i.value = address
        dut.reg_wdata_i.value = 0 if value is None else value
        dut.reg_write_i.value = int(value is not None)

    async def state():
        await cycle()
        return training.decode_status(int(dut.reg_rdata_o.value.to_unsigned()))["state"]

    dut.rst_ni.value = 0
    dut.dout_i.value = 0
    dut.eout_i.value = 0
    dut.reg_addr_i.value = training.ADDR_STATUS
    dut.reg_wdata_i.value = 0
    dut.reg_write_i.value = 0
    cocotb.start_soon(Clock(dut.clk_i, training.CLOCK_NS, unit="ns").start())
    for _ in range(4):
        await cycle()
    dut.rst_ni.value = 1

    # The sequencer's own codes: the start code at the first lock, rewritten while it runs
    for _ in range(400):
        if await state() == FIRST_LOCK:
            break
    else:
        raise AssertionError("calibration never ended in the first lock")
    for code in (2, 5):
        await cycle(training.ADDR_START_CODE, code)
        for _ in range(3):
            await cycle()

    # Override from the register bus, then back to the sequencer
    await cycle(training.ADDR_CONTROL, OVERRIDE)
    for code in OVERRIDE_CODES:
        await cycle(ADDR_EQ_CODE, code)
        for _ in range(2):
            await cycle()
    await cycle(training.ADDR_CONTROL, 0)
    for _ in range(3):
        await cycle()

    Path(os.environ[RESULT_VARIABLE]).write_text(json.dumps(cycles))


def sweep(work, rtl=None):
    """(eq_code_o, eq_o) in every cycle of the sweep, on the sources in rtl or the project's own."""
    sources = training.SOURCES
    if rtl is not None:
        sources = [rtl / name for name in (rtl / f"{training.TOP}.f").read_text().split()]
    result_path = work / "result.json"
    run_module("test_logic_eq_lines", work, {RESULT_VARIABLE: str(result_path)}, sources)
    assert result_path.is_file(), f"the simulation wrote no result, see {work / 'sim.log'}"
    return json.loads(result_path.read_text())


def wrong_cycles(cycles):
    return sum(lines != KNOWN_LINES[code] for code, lines in cycles)


def test_reference_lines_are_the_known_answers():
    assert {code: training.eq_lines(code) for code in range(8)} == KNOWN_LINES


def test_lines_follow_every_code_in_the_same_cycle(tmp_path):
    cycles = sweep(tmp_path)
    runs = [code for index, (code, _) in enumerate(cycles) if index == 0 or code != cycles[index - 1][0]]
    assert runs == CODE_RUNS
    assert wrong_cycles(cycles) == 0


# The check must fail on broken sources

@pytest.mark.parametrize("fault, replacement", [
    ("assign eq_code_next = eq_override_next ? eq_override_code_next : seq_eq_code_next;",
     "assign eq_code_next = eq_code_o;"),
    ("assign eq_d[k] = eq_code_next >= 3'(k);", "assign eq_d[k] = eq_code_next >= 3'(8 - k);"),
], ids=["a_cycle_late", "reversed"])
def test_wrong_lines_are_caught(tmp_path, fault, replacement):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    logic = rtl / "gustrel_logic.sv"
    text = logic.read_text()
    assert text.count(fault) == 1
    logic.write_text(text.replace(fault, replacement))
    assert wrong_cycles(sweep(tmp_path, rtl)) > 0
