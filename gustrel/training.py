"""Training of the lane logic in Icarus, through cocotb, around the bit-level front end."""

import json
import os
import resource
from collections import deque
from pathlib import Path

import cocotb
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
TOP = "gustrel_logic"
SOURCES = [RTL / name for name in (RTL / f"{TOP}.f").read_text().split()]
CASE_VARIABLE = "GUSTREL_TRAINING_CASE"
# The logic bench's characterisation, which the routed logic's activity run shares
RECORDED_TT = ROOT / "tests" / "cases" / "characterisation_tt.json"

CLOCK_NS = 10.0
HALF_WORD = 16
PI_STEPS = 64
LOCK_WINDOW_CYCLES = 64    # the CDR's and the sequencer's lock window

# Register map
ADDR_CONTROL = 0x00
ADDR_GAINS = 0x01
ADDR_START_CODE = 0x02
ADDR_STATUS = 0x08
ADDR_ERRORS = 0x09
ADDR_CODES = 0x0A
ADDR_SCAN = 0x0E
ADDR_TIE_BREAK = 0x0F
STATE_NAMES = ("calibrate", "halt", "first_lock", "relock", "wait_sync", "probe", "score",
               "final_lock", "data_lock", "locked", "phase_probe", "tie_break")
HALT = STATE_NAMES.index("halt")


class TrainingError(RuntimeError):
    pass


def gray_to_binary(gray):
    code = gray
    shift = gray >> 1
    while shift:
        code ^= shift
        shift >>= 1
    return code


def eq_lines(code):
    """The thermometer that eq_o[7:1] must carry for an equaliser code, eq1 at bit 0."""
    return (1 << code) - 1


def unpack_trims(bus):
    """Eight signed trims from the 56-bit sign and magnitude bus, d0 first."""
    trims = []
    for sampler in range(8):
        field = (bus >> (7 * sampler)) & 0x7F
        magnitude = field & 0x3F
        trims.append(magnitude if field & 0x40 else -magnitude)
    return trims


def decode_status(status):
    return {
        "cal_fail": status & 0xFF,
        "align_fail": bool(status >> 8 & 1),
        "inverted": bool(status >> 9 & 1),
        "cdr_lock": bool(status >> 10 & 1),
        "lock": bool(status >> 11 & 1),
        "synced": bool(status >> 12 & 1),
        "state": status >> 16 & 0xF,
        "retries": status >> 20 & 0xF,
    }


def decode_tie_break(word):
    """Tie-break register: whether it ran, the two codes measured and their phase windows."""
    return {
        "tie_ran": bool(word & 1),
        "tie_codes": [word >> 4 & 0x7, word >> 8 & 0x7],
        "tie_windows": [word >> 16 & 0x3F, word >> 24 & 0x3F],
    }


def held_code(codes, window=LOCK_WINDOW_CYCLES):
    """The interpolator code at the mean of the loop's dither over the last window, and its spread.

    The lane holds one static code, and the last sample of a dither lies up to a step
    off its middle. Codes are unwrapped over 63 to 0 before the mean.
    """
    codes = np.asarray(codes, dtype=int)
    if codes.size < window:
        raise TrainingError(f"{codes.size} locked cycles traced, the held code needs {window}")
    last = codes[-window:]
    steps = (np.diff(last) + PI_STEPS // 2) % PI_STEPS - PI_STEPS // 2
    unwrapped = last[0] + np.concatenate([[0], np.cumsum(steps)])
    mean = float(np.mean(unwrapped))
    return int(np.round(mean)) % PI_STEPS, mean % PI_STEPS, int(np.ptp(unwrapped))


def load_characterisation(path):
    from gustrel import characterise

    return characterise.load(path)


def train(characterisation, work, channel="long", seed=1, ppm=0.0, sampler_offset_mv=None,
          afe_offset_mv=0.0, cal_sees_afe_offset=True, pattern="prbs7", pad_open=None,
          noise_mv_rms=None, swing=1.0, flat_equaliser=False, edge_shift_bits=0, start_code=None,
          gains=None, demux_delay=3, max_us=120.0, after_lock_cycles=300, sources=SOURCES, build_args=(), vcd=False):
    """Run the logic from reset to lock (or to max_us) on one channel and return its figures.

    characterisation is the path of a characterisation JSON file. pad_open is
    (sampler, "upper" or "lower"), swing scales the far end's level, flat_equaliser gives
    every equaliser code code 0's response, edge_shift_bits
    delays the edge words against the data words, and demux_delay is the demux
    latency in half words. sources and build_args let a netlist of the logic stand in
    for the RTL, and vcd lets its $dumpvars write VCD.
    """
    from cocotb_tools.runner import get_runner

    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    result_path = work / "result.json"
    result_path.unlink(missing_ok=True)
    case = {
        "characterisation": str(Path(characterisation).resolve()),
        "channel": channel, "seed": int(seed), "ppm": float(ppm),
        "sampler_offset_mv": None if sampler_offset_mv is None else [float(v) for v in sampler_offset_mv],
        "afe_offset_mv": float(afe_offset_mv), "cal_sees_afe_offset": bool(cal_sees_afe_offset),
        "pattern": pattern, "pad_open": None if pad_open is None else list(pad_open),
        "noise_mv_rms": noise_mv_rms, "swing": float(swing), "flat_equaliser": bool(flat_equaliser),
        "edge_shift_bits": int(edge_shift_bits),
        "start_code": start_code, "gains": gains, "demux_delay": int(demux_delay),
        "max_us": float(max_us), "after_lock_cycles": int(after_lock_cycles),
        "result": str(result_path),
    }
    load_characterisation(case["characterisation"])
    case_path = work / "case.json"
    case_path.write_text(json.dumps(case, indent=1))

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    runner = vcd_runner() if vcd else get_runner("icarus")
    runner.build(sources=list(sources), hdl_toplevel=TOP, build_dir=work / "sim_build",
                 build_args=list(build_args), timescale=("1ns", "1ps"), log_file=work / "build.log")
    python_path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    runner.test(test_module="gustrel.training", hdl_toplevel=TOP, build_dir=work / "sim_build",
                test_dir=work,
                # Assertion rewriting of every imported module costs about 13 s a run
                extra_env={CASE_VARIABLE: str(case_path), "PYTHONPATH": python_path,
                           "COCOTB_REWRITE_ASSERTION_FILES": ""},
                log_file=work / "sim.log")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    if not result_path.is_file():
        raise TrainingError(f"the simulation wrote no result, see {work / 'sim.log'}")
    result = json.loads(result_path.read_text())
    result["cpu_s"] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result["locked"]:
        held, mean, spread = held_code(result["trace"]["pi_code"][-int(after_lock_cycles):])
        result.update(held_pi_code=held, mean_pi_code=mean, pi_dither_pp=spread)
    return result


def vcd_runner():
    """Icarus with its dumps written as VCD, which OpenSTA's read_vcd reads.

    The stock runner passes vvp -none, which turns every $dumpvars off, unless it
    writes FST itself.
    """
    from cocotb_tools.runner import Icarus

    class IcarusVcd(Icarus):
        def _test_command(self):
            commands = super()._test_command()
            if not any("-none" in command for command in commands):
                raise TrainingError("the cocotb runner no longer passes vvp -none, so the VCD switch is unknown")
            return [["-vcd" if argument == "-none" else argument for argument in command] for command in commands]

    return IcarusVcd()


# Simulation side, run by cocotb inside Icarus

class DemuxModel:
    """Half words from the front end, delayed as the demux delays them."""

    def __init__(self, front_end, delay, edge_shift_bits):
        self.front_end = front_end
        zeros = np.zeros(HALF_WORD, dtype=np.uint8)
        self.queue = deque([(zeros, zeros)] * delay)
        self.edge_shift_bits = edge_shift_bits
        self.edge_previous = zeros

    def half_word(self, eq_code, pi_code, trims, cal):
        data, edges = self.front_end.half_word(eq_code, pi_code, trims, cal)
        if self.edge_shift_bits:
            stream = np.concatenate([self.edge_previous, edges])
            self.edge_previous = edges
            edges = stream[HALF_WORD - self.edge_shift_bits: 2 * HALF_WORD - self.edge_shift_bits]
        self.queue.append((data, edges))
        return self.queue.popleft()


def scaled_pulses(characterisation, channel, swing, flat_equaliser=False):
    """Pulse responses of every equaliser code and of the calibration path for a far end
    at swing times its level.

    With flat_equaliser every code gets code 0's response, so the codes can only tie.
    """
    from gustrel import pulse

    pulses = {}
    for eq_code in [*range(8), pulse.CAL]:
        source = 0 if flat_equaliser and eq_code != pulse.CAL else eq_code
        # Same response and cut as the front end builds for itself
        response = pulse.pulse_response(characterisation, channel, source, coupling=False).truncated(3e-4)
        pulses[eq_code] = pulse.PulseResponse(response.time_step, response.voltage * swing,
                                              response.coupling_tau, eq_code)
    return pulses


def pack(bits):
    return int(np.dot(bits.astype(np.int64), 1 << np.arange(bits.size, dtype=np.int64)))


def case_front_end(case):
    """The bit-level front end that a training case describes."""
    from gustrel.frontend import FrontEnd

    characterisation = load_characterisation(case["characterisation"])
    options = {}
    if case["noise_mv_rms"] is not None:
        options["noise_mv_rms"] = case["noise_mv_rms"]
    if case["swing"] != 1.0 or case["flat_equaliser"]:
        options["pulses"] = scaled_pulses(characterisation, case["channel"], case["swing"], case["flat_equaliser"])
    return FrontEnd(
        characterisation, channel=case["channel"], seed=case["seed"],
        ppm=case["ppm"], sampler_offset_mv=None if case["sampler_offset_mv"] is None else np.array(case["sampler_offset_mv"]),
        afe_offset_mv=case["afe_offset_mv"], pattern=case["pattern"],
        pad_open=None if case["pad_open"] is None else tuple(case["pad_open"]),
        cal_sees_afe_offset=case["cal_sees_afe_offset"], **options)


async def simulate(dut, case, front_end=None):
    """The logic on clk100 around a front end, from reset to lock or to the case's limit.

    front_end gives two half words a cycle from the codes, trims and cal that the
    logic drives; by default it is the one that the case describes.
    """
    from cocotb.triggers import Timer

    if front_end is None:
        front_end = case_front_end(case)
    demux = DemuxModel(front_end, case["demux_delay"], case["edge_shift_bits"])
    quarter = CLOCK_NS / 4

    def outputs():
        return (int(dut.eq_code_o.value.to_unsigned()),
                gray_to_binary(int(dut.pi_code_o.value.to_unsigned())),
                unpack_trims(int(dut.trim_o.value.to_unsigned())),
                bool(int(dut.cal_o.value)))

    # Reset with every input at a legal level
    dut.clk_i.value = 0
    dut.rst_ni.value = 0
    dut.dout_i.value = 0
    dut.eout_i.value = 0
    dut.reg_addr_i.value = ADDR_STATUS
    dut.reg_wdata_i.value = 0
    dut.reg_write_i.value = 0
    reset_cycles = 8
    setup = []
    if case["start_code"] is not None:
        setup.append((ADDR_START_CODE, int(case["start_code"])))
    if case["gains"] is not None:
        setup.append((ADDR_GAINS, int(case["gains"])))
    if setup:
        setup.append((ADDR_CONTROL, 1))

    trace = {"time_us": [], "eq_code": [], "pi_code": [], "errors": [], "state": []}
    cal_trims = None
    release_ns = None
    lock_ns = None
    locked_cycles = 0
    halt_cycles = 0
    eq_mismatch_cycles = 0
    errors = 0
    status = decode_status(0)
    max_cycles = int(case["max_us"] * 1000 / CLOCK_NS) + reset_cycles

    for cycle in range(max_cycles):
        now_ns = cycle * CLOCK_NS
        dut.clk_i.value = 1
        await Timer(quarter, "ns")

        if cycle == reset_cycles:
            dut.rst_ni.value = 1
            release_ns = now_ns + quarter
        if release_ns is not None:
            status = decode_status(int(dut.reg_rdata_o.value.to_unsigned()))
        # A write is held over the next rising edge
        dut.reg_write_i.value = 0
        writing = release_ns is not None and bool(setup) and cycle > reset_cycles + 2
        if writing:
            address, value = setup.pop(0)
            dut.reg_addr_i.value = address
            dut.reg_wdata_i.value = value
            dut.reg_write_i.value = 1
        else:
            dut.reg_addr_i.value = ADDR_ERRORS

        eq_code, pi_code, trims, cal = outputs()
        eq_mismatch_cycles += int(dut.eq_o.value.to_unsigned()) != eq_lines(eq_code)
        data, edges = demux.half_word(eq_code, pi_code, trims, cal)
        dut.dout_i.value = pack(data)
        dut.eout_i.value = pack(edges)
        await Timer(quarter, "ns")

        dut.clk_i.value = 0
        await Timer(quarter, "ns")
        if not writing:
            if release_ns is not None:
                errors = int(dut.reg_rdata_o.value.to_unsigned())
            dut.reg_addr_i.value = ADDR_STATUS
        data, edges = demux.half_word(eq_code, pi_code, trims, cal)
        dut.dout_i.value = pack(data)
        dut.eout_i.value = pack(edges)
        await Timer(quarter, "ns")

        if release_ns is None:
            continue
        trace["time_us"].append((now_ns - release_ns) / 1000)
        trace["eq_code"].append(eq_code)
        trace["pi_code"].append(pi_code)
        trace["errors"].append(errors)
        trace["state"].append(status["state"])
        if cal_trims is None and status["state"] == STATE_NAMES.index("first_lock"):
            cal_trims = trims

        lock = bool(int(dut.lock_o.value))
        if lock and lock_ns is None:
            lock_ns = now_ns
        if lock_ns is not None:
            locked_cycles += 1
            if locked_cycles > case["after_lock_cycles"]:
                break
        halt_cycles = halt_cycles + 1 if status["state"] == HALT else 0
        if halt_cycles > 500:
            break

    async def read(address):
        dut.reg_addr_i.value = address
        await Timer(1, "ns")
        return int(dut.reg_rdata_o.value.to_unsigned())

    codes = await read(ADDR_CODES)
    scan = await read(ADDR_SCAN)
    tie_break = decode_tie_break(await read(ADDR_TIE_BREAK))
    status = decode_status(await read(ADDR_STATUS))
    eq_code, pi_code, trims, cal = outputs()

    result = {
        "locked": lock_ns is not None,
        "train_us": None if lock_ns is None else (lock_ns - release_ns) / 1000,
        "eq_code": eq_code,
        "eq_mismatch_cycles": eq_mismatch_cycles,
        "trained_code": codes >> 8 & 0x7,
        "score": codes >> 24 & 0x7F,
        "open_sides": scan & 0x7F,
        **tie_break,
        "pi_code": pi_code,
        "trims": trims,
        "cal_trims": cal_trims,
        "cal_fail": status["cal_fail"],
        "align_fail": status["align_fail"],
        "inverted": status["inverted"],
        "state": STATE_NAMES[status["state"]] if status["state"] < len(STATE_NAMES) else status["state"],
        "retries": status["retries"],
        "errors": errors,
        "bits_after_lock": 32 * max(locked_cycles - 1, 0),
        "simulated_us": trace["time_us"][-1] if trace["time_us"] else 0.0,
        "trace": trace,
    }
    cocotb.log.info("training result: locked %s in %s us", result["locked"], result["train_us"])
    return result


@cocotb.test()
async def training(dut):
    case = json.loads(Path(os.environ[CASE_VARIABLE]).read_text())
    result = await simulate(dut, case)
    Path(case["result"]).write_text(json.dumps(result))
