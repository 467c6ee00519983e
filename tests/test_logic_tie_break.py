"""The tie-break by phase window and the scan registers, on a far end with known windows."""

import json
import os
from pathlib import Path

import cocotb
import numpy as np
import pytest

from gustrel import prbs, training

from cocotb_harness import run_module

CASE_VARIABLE = "GUSTREL_TIE_CASE"
LOCK_CODE = 20
DAC_END = 63
PHASE_PROBE = training.STATE_NAMES.index("phase_probe")


class KnownFarEnd:
    """PRBS7 through ideal samplers that decide right only inside given windows.

    phase_windows maps an equaliser code to the clean steps below and above the lock
    code, and trim_windows maps (code, sampler) to the lowest and highest right trim;
    every other trim is right. Outside its windows a sampler gets one bit in eight
    wrong, which fails every probe but leaves the votes and the checker working. The
    edge samples vote the code towards the lock code, which moves by drift steps a
    cycle, and they alternate at the lock code itself. During calibration a sampler
    reads ones while its trim is below zero.
    """

    def __init__(self, phase_windows, trim_windows=None, drift=0.0):
        self.phase_windows = phase_windows
        self.trim_windows = trim_windows or {}
        self.drift = drift
        self.period = prbs.prbs7(prbs.PERIOD)
        self.calls = 0
        self.position = 0
        self.rng = np.random.default_rng(3)

    def half_word(self, eq_code, pi_code, trims, cal):
        self.calls += 1
        position = np.arange(16) % 4
        if cal:
            return ((np.array(trims[:4])[position] < 0).astype(np.uint8),
                    (np.array(trims[4:])[position] < 0).astype(np.uint8))
        index = self.position + np.arange(17)
        self.position += 16
        bits = self.period[index % prbs.PERIOD]
        lock = LOCK_CODE + self.drift * self.calls / 2
        offset = (pi_code - lock + 32) % 64 - 32
        down, up = self.phase_windows[eq_code]
        right = np.full(16, -down <= offset <= up)
        for sampler in range(4):
            low, high = self.trim_windows.get((eq_code, sampler), (-DAC_END, DAC_END))
            right[position == sampler] &= low <= trims[sampler] <= high
        wrong = ~right & (self.rng.random(16) < 1 / 8)
        data = np.where(wrong, 1 - bits[:16], bits[:16]).astype(np.uint8)
        if abs(offset) < 0.5:
            late = np.arange(16) % 2 == self.calls % 2
        else:
            late = np.full(16, offset > 0)
        edges = np.where(late, bits[1:], bits[:16]).astype(np.uint8)
        return data, edges


@cocotb.test()
async def tie_break(dut):
    case = json.loads(Path(os.environ[CASE_VARIABLE]).read_text())
    front_end = KnownFarEnd({int(code): window for code, window in case["phase_windows"].items()},
                            {(int(key.split(",")[0]), int(key.split(",")[1])): window
                             for key, window in case["trim_windows"].items()}, case["drift"])
    run = {"demux_delay": 3, "edge_shift_bits": 0, "start_code": None, "gains": None, "max_us": 90.0,
           "after_lock_cycles": 100}
    result = await training.simulate(dut, run, front_end=front_end)
    Path(case["result"]).write_text(json.dumps(result))


def train_known(tmp_path, phase_windows, trim_windows=None, drift=0.0):
    tmp_path.mkdir(parents=True, exist_ok=True)
    case_path = tmp_path / "case.json"
    result_path = tmp_path / "result.json"
    case_path.write_text(json.dumps({
        "phase_windows": {str(code): window for code, window in phase_windows.items()},
        "trim_windows": {f"{code},{sampler}": window for (code, sampler), window in (trim_windows or {}).items()},
        "drift": drift, "result": str(result_path)}))
    run_module("test_logic_tie_break", tmp_path, {CASE_VARIABLE: str(case_path)})
    assert result_path.is_file(), f"the simulation wrote no result, see {tmp_path / 'sim.log'}"
    return json.loads(result_path.read_text())


def steps(codes):
    codes = np.asarray(codes)
    return np.abs((np.diff(codes) + 32) % 64 - 32)


# Register packing

def test_tie_break_register_fields():
    word = 1 | (5 << 4) | (2 << 8) | (17 << 16) | (9 << 24)
    assert training.decode_tie_break(word) == {"tie_ran": True, "tie_codes": [5, 2], "tie_windows": [17, 9]}
    assert training.decode_tie_break(word & ~1)["tie_ran"] is False


def test_phase_probe_has_a_state_name():
    assert training.STATE_NAMES[-2:] == ("phase_probe", "tie_break")


# Whole training on the known far end

def test_tie_goes_to_the_wider_phase_window(tmp_path):
    # Every side of every code opens past the DAC but for two, so six codes tie
    windows = {code: (6, 6) for code in range(8)}
    windows[0] = (4, 5)
    windows[1] = (5, 6)
    closed = {(3, 2): (-DAC_END, 20), (5, 0): (-30, DAC_END)}
    result = train_known(tmp_path, windows, closed)
    assert result["locked"] and result["train_us"] < 90
    assert result["open_sides"] == 62
    assert result["tie_ran"] and result["tie_codes"] == [0, 1]
    assert result["tie_windows"] == [9, 11]
    assert result["trained_code"] == 1 and result["eq_code"] == 1


def test_equal_phase_windows_keep_the_lower_code(tmp_path):
    windows = {code: (5, 5) for code in range(8)}
    windows[2] = (7, 7)
    closed = {(0, 1): (-DAC_END, 40)}
    result = train_known(tmp_path, windows, closed)
    assert result["locked"] and result["open_sides"] == 63
    assert result["tie_codes"] == [1, 2] and result["tie_windows"] == [10, 14]
    assert result["trained_code"] == 2
    windows[2] = (5, 5)
    result = train_known(tmp_path / "equal", windows, closed)
    assert result["tie_codes"] == [1, 2] and result["tie_windows"] == [10, 10]
    assert result["trained_code"] == 1


def test_code_moves_one_step_a_cycle_while_the_offset_moves(tmp_path):
    # 0.05 steps a cycle is a far end 98 ppm fast, so the integrator carries the
    # phase about once a probe while the offset steps
    result = train_known(tmp_path, {code: (6, 6) for code in range(8)}, drift=-0.05)
    assert result["locked"] and result["tie_ran"]
    trace = result["trace"]
    assert steps(trace["pi_code"]).max() <= 1
    state = np.asarray(trace["state"])
    probe = np.flatnonzero(state == PHASE_PROBE)
    moved = steps(np.asarray(trace["pi_code"])[probe])
    assert probe.size > 500 and moved.sum() > 100
    # A probe's 8-word bursts sweep 0.4 steps of the moving far end
    assert all(10 <= window <= 12 for window in result["tie_windows"])


def test_closed_windows_a_step_apart_tie(tmp_path):
    # The scan finds a side to one step, so widths of 60 and 61 tie and 60 and 62 do not
    windows = {code: (6, 6) for code in range(8)}
    closed = {(code, 0): (-20, 20) for code in range(8)}
    closed[(2, 0)] = (-30, 30)
    closed[(3, 0)] = (-30, 31)
    result = train_known(tmp_path, windows, closed)
    assert result["locked"] and result["open_sides"] == 48
    assert result["tie_ran"] and result["tie_codes"] == [2, 3]
    assert result["trained_code"] == 2
    closed[(3, 0)] = (-30, 32)
    result = train_known(tmp_path / "wider", windows, closed)
    assert result["locked"] and not result["tie_ran"]
    assert result["trained_code"] == 3 and result["score"] == 62
