"""The CDR alone in Icarus, around a phase model that ramps like a far end off in frequency."""

import json
import os
import random
from pathlib import Path

import cocotb
import pytest
from cocotb.triggers import Timer

ROOT = Path(__file__).resolve().parents[1]
RESULT_VARIABLE = "GUSTREL_CDR_RESULT"
RAMP_VARIABLE = "GUSTREL_CDR_RAMP"

# 0011 repeated: a symmetric transition at every odd edge, 15 votes a word
DATA = sum(1 << bit for bit in range(32) if bit % 4 in (2, 3))
TRANSITIONS = [k for k in range(30) if k % 2 == 1]


def edge_word(early_edges):
    """Edge samples that vote early on the given transitions and late on the others."""
    word = 0
    for k in range(32):
        same_as_data = k in early_edges if k in TRANSITIONS else True
        bit = (DATA >> k) & 1 if same_as_data else (DATA >> (k + 1)) & 1
        word |= bit << k
    return word


async def run_loop(dut, ramp, cycles):
    """Votes early where the code lies below the far end's phase and late above it."""
    generator = random.Random(5)
    dut.clk_i.value = 0
    dut.rst_ni.value = 0
    dut.data_i.value = DATA
    dut.edge_i.value = edge_word(TRANSITIONS)
    dut.expected_i.value = 0
    dut.use_expected_i.value = 0
    dut.enable_i.value = 1
    dut.track_i.value = 1
    dut.kp_acquire_i.value = 3
    dut.ki_acquire_i.value = 10
    dut.kp_track_i.value = 5
    dut.ki_track_i.value = 12
    dut.override_i.value = 0
    dut.override_code_i.value = 0
    dut.restart_i.value = 0
    dut.learn_i.value = 0
    dut.integ_hold_i.value = 0
    dut.vote_hold_i.value = 0
    dut.offset_i.value = 0
    await Timer(3, "ns")
    dut.rst_ni.value = 1

    target = 20.0
    codes, locks, grays = [], [], []
    unwrapped = 0
    for _ in range(cycles):
        dut.clk_i.value = 1
        await Timer(5, "ns")
        code = int(dut.code_o.value.to_unsigned())
        step = (code - unwrapped % 64 + 32) % 64 - 32
        unwrapped += step
        codes.append(unwrapped)
        locks.append(int(dut.locked_o.value))
        grays.append(int(dut.gray_o.value.to_unsigned()))
        target += ramp
        early = [k for k in TRANSITIONS
                 if unwrapped + generator.gauss(0.0, 0.5) < target]
        dut.edge_i.value = edge_word(early)
        dut.clk_i.value = 0
        await Timer(5, "ns")
    return {"codes": codes, "locks": locks, "grays": grays, "target_end": target}


@cocotb.test()
async def cdr_ramp(dut):
    result = await run_loop(dut, float(os.environ[RAMP_VARIABLE]), 1500)
    Path(os.environ[RESULT_VARIABLE]).write_text(json.dumps(result))


def simulate(tmp_path, ramp):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / "gustrel_pkg.sv", ROOT / "rtl" / "gustrel_cdr.sv"], hdl_toplevel="gustrel_cdr",
                 build_dir=tmp_path / "sim_build", timescale=("1ns", "1ps"), log_file=tmp_path / "build.log")
    result_path = tmp_path / "result.json"
    runner.test(test_module="test_logic_cdr", hdl_toplevel="gustrel_cdr", build_dir=tmp_path / "sim_build",
                test_dir=tmp_path, log_file=tmp_path / "sim.log",
                extra_env={RESULT_VARIABLE: str(result_path), RAMP_VARIABLE: str(ramp),
                           "PYTHONPATH": os.pathsep.join([str(ROOT / "tests"), str(ROOT)]),
                           "COCOTB_REWRITE_ASSERTION_FILES": ""})
    return json.loads(result_path.read_text())


# A far end 100 ppm fast or slow moves 0.0512 steps a cycle
@pytest.mark.parametrize("ramp", [0.0512, -0.0512, 0.0])
def test_loop_tracks_and_locks(tmp_path, ramp):
    result = simulate(tmp_path, ramp)
    codes = result["codes"]
    assert max(abs(b - a) for a, b in zip(codes, codes[1:])) <= 1
    assert abs(codes[-1] - result["target_end"]) < 3
    assert sum(result["locks"][-640:]) > 320
    for code, gray in zip(codes[1:], result["grays"][1:]):
        assert gray == (code % 64) ^ ((code % 64) >> 1)


@pytest.mark.parametrize("ramp", [0.5, -0.5])
def test_loop_moves_the_right_way(tmp_path, ramp):
    result = simulate(tmp_path, ramp)
    codes = result["codes"]
    assert (codes[200] - codes[0]) * ramp > 50 * abs(ramp)
    assert not any(result["locks"][:128])
