import json
from pathlib import Path

import numpy as np
import pytest

from gustrel import afe_char as afe
from gustrel import char_common as common
from gustrel import characterise as ch
from gustrel import pi_char as pi
from gustrel import sampler_char as smp
from gustrel.char_common import CharacterisationError

UI = 312.5e-12
PERIOD = 4 * UI


# threshold

def test_bisection_finds_each_threshold_in_both_directions():
    truth = {0: 0.0012, 63: 0.118, -63: -0.121}
    calls = []

    def decide(inputs):
        calls.append(len(inputs))
        return [level > truth[code] for code, level in inputs]

    found = smp.bisect_thresholds(decide, {code: code * 2e-3 for code in truth}, 50e-3, 10)
    for code, value in truth.items():
        assert found[code] == pytest.approx(value, abs=0.1e-3)
    assert calls == [3] * 10


def test_bisection_fails_when_the_threshold_is_outside_the_span():
    with pytest.raises(CharacterisationError):
        smp.bisect_thresholds(lambda inputs: [level > 0.2 for _, level in inputs], {63: 0.126}, 50e-3, 8)
    with pytest.raises(CharacterisationError):
        smp.bisect_thresholds(lambda inputs: [level > -0.2 for _, level in inputs], {-63: -0.126}, 50e-3, 8)


def test_trim_table_interpolates_between_measured_codes():
    thresholds = {-63: -0.12, -16: -0.03, 0: 0.001, 16: 0.032, 63: 0.118}
    table = smp.trim_table(thresholds)
    assert table.shape == (127,)
    assert table[63] == pytest.approx(0.001)
    assert table[0] == pytest.approx(-0.12)
    assert table[63 + 8] == pytest.approx((0.001 + 0.032) / 2)


def test_trim_table_keeps_a_reversed_dac():
    table = smp.trim_table({-63: 0.12, 0: 0.0, 63: -0.12})
    assert table[0] == pytest.approx(0.12) and table[-1] == pytest.approx(-0.12)


def test_threshold_search_retries_over_the_whole_reach():
    # a reversed DAC of 2 mV a code: every code but 0 lies outside its expected window
    law = {code: -2e-3 * code for code in (0, 16, 63, -16, -63)}
    guesses = {code: 2e-3 * code for code in law}
    found = smp.search_thresholds(lambda inputs: [level > law[code] for code, level in inputs], guesses)
    for code, threshold in law.items():
        assert found[code] == pytest.approx(threshold, abs=1e-3)


def test_threshold_search_fails_beyond_the_whole_reach():
    guesses = {0: 0.0, 63: 0.126}
    with pytest.raises(CharacterisationError):
        smp.search_thresholds(lambda inputs: [level > 0.8 for _, level in inputs], guesses)


@pytest.mark.parametrize("thresholds", [
    {0: 0.0, 16: 0.03, 63: 0.12},                    # an end is missing
    {-63: -0.12, 0: 0.0, 16: -0.01, 63: 0.12},       # turns back
])
def test_trim_table_refuses_bad_measurements(thresholds):
    with pytest.raises(CharacterisationError):
        smp.trim_table(thresholds)


# decision before reset

def strongarm_cycle(swing, vdd=1.2, evaluates=True, clock_edges=1):
    """One clock pulse; xp - xm ramps to swing by the falling edge, then reverses as the reset pulls both up."""
    times = np.arange(0, 1.2e-9, 1e-12)
    clock = np.zeros_like(times)
    for index in range(clock_edges):
        rise = 0.3e-9 + index * 0.4e-9
        clock += vdd * np.clip((times - rise) / 60e-12, 0, 1) * np.clip((rise + 0.36e-9 - times) / 60e-12 + 1, 0, 1)
    fall = 0.3e-9 + 0.36e-9 + 0.1 * 60e-12                # clock at 0.9 vdd on its way down
    evaluating = (times > 0.33e-9) & (times < fall)
    common = vdd - (0.3 if evaluates else 0.01) * evaluating
    differential = swing * np.clip((times - 0.33e-9) / (fall - 0.33e-9), 0, 1)
    differential = np.where(times > fall, -differential, differential)
    return times, clock, common - differential / 2, common + differential / 2


@pytest.mark.parametrize("swing", [0.04, -0.04, 0.9e-3, -0.9e-3])
def test_decision_reads_the_strongarm_before_reset(swing):
    times, clock, minus, plus = strongarm_cycle(swing)
    one, differential = smp.decision_before_reset(times, clock, minus, plus, 1.2)
    assert one == (swing > 0)
    assert differential == pytest.approx(swing, rel=0.05)


def test_decision_fails_when_the_strongarm_did_not_evaluate():
    times, clock, minus, plus = strongarm_cycle(0.04, evaluates=False)
    with pytest.raises(CharacterisationError):
        smp.decision_before_reset(times, clock, minus, plus, 1.2)


def test_decision_needs_exactly_one_clock_pulse():
    times, clock, minus, plus = strongarm_cycle(0.04, clock_edges=2)
    with pytest.raises(CharacterisationError):
        smp.decision_before_reset(times, clock, minus, plus, 1.2)
    with pytest.raises(CharacterisationError):
        smp.decision_before_reset(times, np.zeros_like(times), minus, plus, 1.2)


# clock to q

def clock_to_q_run(delay_of, vdd=1.2, preset_delay=300e-12, start=0.0):
    """q for the bench's input sequence: each cycle moves q to its decision delay_of(amplitude) after the edge."""
    cycles = 4 * len(smp.CLOCK_TO_Q_MV)
    times = np.arange(0, smp.SAMPLER_CLOCK_START + (cycles + 1) * PERIOD, 1e-12)
    edges = smp.SAMPLER_CLOCK_START + pi.CLOCK_EDGE / 2 + np.arange(cycles) * PERIOD
    clock = np.zeros_like(times)
    q = np.full_like(times, start)
    for index, edge in enumerate(edges):
        clock[(times >= edge) & (times < edge + PERIOD / 2)] = vdd
        amplitude = smp.CLOCK_TO_Q_MV[index // 4]
        delay = preset_delay if index % 2 == 0 else delay_of(amplitude)
        if delay is not None:
            q[times >= edge + delay] = vdd if index % 4 in (1, 2) else 0.0
    return times, clock, q


def test_clock_to_q_per_amplitude():
    delay_of = lambda amplitude: 300e-12 + 40e-12 * np.log(80.0 / amplitude)
    delays = smp.clock_to_q_delays(*clock_to_q_run(delay_of), 1.2)
    for amplitude in smp.CLOCK_TO_Q_MV:
        assert delays[amplitude] == pytest.approx(delay_of(amplitude), abs=2e-12)


def test_clock_to_q_keeps_a_missed_decision_missed():
    delays = smp.clock_to_q_delays(*clock_to_q_run(lambda amplitude: None if amplitude < 8 else 400e-12), 1.2)
    assert delays[5.0] is None
    assert delays[10.0] == pytest.approx(400e-12, abs=2e-12)


@pytest.mark.parametrize("delay_of", [
    lambda amplitude: None if amplitude == 40.0 else 400e-12,     # a larger input missed
    lambda amplitude: None if amplitude > 10 else 400e-12,         # only the small ones resolved
])
def test_clock_to_q_refuses_an_inconsistent_run(delay_of):
    with pytest.raises(CharacterisationError):
        smp.clock_to_q_delays(*clock_to_q_run(delay_of), 1.2)


def test_clock_to_q_fails_when_the_preset_did_not_set_q():
    with pytest.raises(CharacterisationError, match="did not set q"):
        smp.clock_to_q_delays(*clock_to_q_run(lambda amplitude: 400e-12, preset_delay=None, start=1.2), 1.2)


def test_sensitivity_from_the_inputs_that_resolved_before_the_clock_fell():
    tau, intercept = 50e-12, 450e-12                 # 1 mV resolves at 450 ps
    delays = {amplitude: intercept - tau * np.log(amplitude) for amplitude in (5.0, 10.0, 20.0, 40.0, 80.0)}
    expected = np.exp(-(PERIOD / 2 - intercept) / tau)
    assert smp.sensitivity_mv(delays)[0] == pytest.approx(expected, rel=1e-6)
    assert smp.sensitivity_mv(delays)[1] == pytest.approx(tau)

    # the late ones finish in the latch after reset and stay out of the fit
    late = {5.0: None, 10.0: 900e-12}
    late.update({amplitude: 700e-12 - 60e-12 * np.log(amplitude / 5.0) for amplitude in (20.0, 40.0, 80.0)})
    sensitivity, _ = smp.sensitivity_mv(late)
    assert sensitivity == pytest.approx(5.0 * np.exp((700e-12 - PERIOD / 2) / 60e-12), rel=1e-6)
    assert 10.0 < sensitivity < 40.0


def test_sensitivity_refuses_a_missed_input_above_it():
    delays = {5.0: 500e-12, 10.0: 480e-12, 20.0: None, 40.0: 440e-12, 80.0: 420e-12}
    with pytest.raises(CharacterisationError):
        smp.sensitivity_mv(delays)
    with pytest.raises(CharacterisationError):
        smp.sensitivity_mv({5.0: None, 10.0: 900e-12, 20.0: 800e-12, 40.0: 700e-12, 80.0: 600e-12})


# regeneration

def test_regeneration_recovers_tau_and_intercept():
    delays = {amplitude: 80e-12 + 15e-12 * np.log(1.0 / amplitude) for amplitude in (2.0, 10.0, 50.0)}
    tau, intercept = smp.regeneration(delays)
    assert tau == pytest.approx(15e-12)
    assert intercept == pytest.approx(80e-12)


def test_regeneration_refuses_a_delay_that_falls_with_input():
    with pytest.raises(CharacterisationError):
        smp.regeneration({2.0: 50e-12, 50.0: 90e-12})


# AFE large signal

def test_tanh_level_recovers_the_saturation():
    linear = np.linspace(-1.5, 1.5, 301)
    assert afe.tanh_level(linear, 0.6 * np.tanh(linear / 0.6)) == pytest.approx(0.6, rel=1e-3)


def test_tanh_level_refuses_a_flat_output():
    with pytest.raises(CharacterisationError):
        afe.tanh_level(np.linspace(-1, 1, 11), np.zeros(11))


def test_transition_delay_sign_and_size():
    times = np.arange(0, 4e-9, 1e-12)
    reference = np.sin(2 * np.pi * 1e9 * times)
    later = np.sin(2 * np.pi * 1e9 * (times - 23e-12))
    assert afe.transition_delay(times, reference, later, 0.1e-9) == pytest.approx(23e-12, abs=0.1e-12)
    assert afe.transition_delay(times, later, reference, 0.1e-9) == pytest.approx(-23e-12, abs=0.1e-12)


def test_linear_response_of_a_flat_transfer_is_the_source():
    frequency = (1.0 / (127 * UI)) * np.arange(1, 401)
    transfer = np.full(400, 0.5 + 0j)
    bits = [1, 1, 0, 0, 1, 0, 1, 0]
    times = np.arange(0, 4e-9, 2e-12)
    wave = afe.linear_response(frequency, transfer, bits, times)
    source = afe.source_wave(bits, times)
    # the missing DC term leaves the mean of the source over one grid period
    mean = np.mean(afe.source_wave(bits, np.arange(16 * 400) / (16 * 400) / frequency[0]))
    middle = (times > 1.0e-9) & (times < 3.0e-9)
    assert np.max(np.abs(wave[middle] - 0.5 * (source[middle] - mean))) < 0.05


def test_linear_response_delay_follows_a_phase_ramp():
    frequency = (1.0 / (127 * UI)) * np.arange(1, 401)
    transfer = np.exp(-2j * np.pi * frequency * 50e-12)
    bits = [1, 1, 0, 0, 1, 0, 1, 0]
    times = np.arange(0, 4e-9, 1e-12)
    source = afe.source_wave(bits, times)
    wave = afe.linear_response(frequency, transfer, bits, times)
    mean = np.mean(afe.source_wave(bits, np.arange(16 * 400) / (16 * 400) / frequency[0]))
    assert afe.transition_delay(times, source - mean, wave, 0.5e-9) == pytest.approx(50e-12, abs=2.5e-12)


# idle check

def test_idle_check_passes_a_flat_bias_and_fails_a_drift():
    times = np.linspace(0, 1e-9, 101)
    common.check_idle(times, {"bias": np.full(101, 0.5)}, 0.1e-9, 0.9e-9, "test")
    with pytest.raises(CharacterisationError):
        common.check_idle(times, {"bias": 0.5 + 2e-3 * times / 1e-9}, 0.1e-9, 0.9e-9, "test")


# interpolator

def synthetic_pi_table(schedule, phase_of, vdd=1.2, step=0.25e-12, ratio=0.0, delay=3, odd_of=None):
    """Square clocks whose edges sit at phase_of(code) (ph1's at odd_of(code)) after the I clock source's
    mid-rail time, each new code approached by a fraction ratio of the rest a period."""
    if odd_of is None:
        odd_of = lambda code: (phase_of(code) + PERIOD / 8) % PERIOD
    count = len(schedule) + 1
    times = np.arange(0, pi.PI_CLOCK_START + count * PERIOD, step)
    clock_edges = pi.PI_CLOCK_START + pi.CLOCK_EDGE / 2 + np.arange(count) * PERIOD
    table = {"time": times}

    def square(edges):
        wave = np.zeros_like(times)
        for edge in edges:
            wave[(times >= edge) & (times < edge + PERIOD / 2)] = vdd
        return wave

    table["v(ckip)"] = square(clock_edges)
    for name, (kind, offset) in pi.PI_OUTPUTS.items():
        of = odd_of if kind == "odd" else phase_of
        edges, error, previous = [], 0.0, None
        # the pins change three quarters of a period after the I clock and reach the outputs on the edge delay periods after it
        for index, edge in enumerate(clock_edges):
            code = schedule[min(max(index - delay, 0), len(schedule) - 1)]
            phase = of((code + offset) % 64)
            if previous is not None and code != previous[0]:
                error = ratio * pi.circular(previous[1] - phase)
            elif previous is not None:
                error *= ratio
            previous = (code, phase)
            edges.append(edge + phase + error)
        table[f"v({name})"] = square(np.array(edges))
    return table


def even_phase(code):
    return (100e-12 + code * PERIOD / 64 + 3e-12 * np.sin(code)) % PERIOD


def test_pi_reduction_reads_every_output_at_each_hold():
    schedule = pi.pi_schedule()
    odd_of = lambda code: (even_phase(code) + PERIOD / 8 - 30e-12) % PERIOD
    readings = pi.reduce_pi(synthetic_pi_table(schedule, even_phase, odd_of=odd_of), schedule, 1.2)
    assert sorted(readings) == sorted(pi.PI_CODES)
    for code, outputs in readings.items():
        assert sorted(outputs) == [f"ph{index}" for index in range(8)]
        assert pi.circular(outputs["ph2"] - even_phase(code + 16)) == pytest.approx(0, abs=1.5e-12)
        assert pi.circular(outputs["ph3"] - odd_of(code + 16)) == pytest.approx(0, abs=1.5e-12)


def test_labelled_phases_split_even_and_odd_outputs():
    schedule = pi.pi_schedule()
    odd_of = lambda code: (even_phase(code) + PERIOD / 8 + 20e-12) % PERIOD
    readings = pi.reduce_pi(synthetic_pi_table(schedule, even_phase, odd_of=odd_of), schedule, 1.2)
    even, sources = pi.labelled(readings, "even")
    odd, odd_sources = pi.labelled(readings, "odd")
    assert sorted(even) == sorted(odd) == [0, 8, 16, 24, 32, 40, 48, 56]
    assert sources[24] == "ph2" and odd_sources[24] == "ph3" and sources[0] == "ph0"
    for code in even:
        assert pi.circular(even[code] - even_phase(code)) == pytest.approx(0, abs=1.5e-12)
        assert pi.circular(odd[code] - odd_of(code)) == pytest.approx(0, abs=1.5e-12)


@pytest.mark.parametrize("late_ps, late_output", [(25.0, "ph3"), (-25.0, "ph3"), (12.0, "ph4"), (-12.0, "ph6")])
def test_phase_spacing_finds_the_worst_output(late_ps, late_output):
    outputs = {f"ph{index}": (300e-12 + index * PERIOD / 8) % PERIOD for index in range(8)}
    outputs[late_output] += late_ps * 1e-12
    spacing = pi.phase_spacing({5: outputs, 13: {name: value + 1e-12 for name, value in outputs.items()}})
    # a moved even phase also moves the even phases' mean by a quarter of it
    expected = abs(late_ps) * (0.75 if int(late_output[2:]) % 2 == 0 else 1.0)
    assert spacing[5] * 1e12 == pytest.approx(expected, abs=0.01)
    assert spacing[13] == pytest.approx(spacing[5], abs=1e-15)


def test_phase_spacing_needs_all_eight_outputs():
    outputs = {f"ph{index}": index * PERIOD / 8 for index in range(7)}
    with pytest.raises(CharacterisationError):
        pi.phase_spacing({0: outputs})


@pytest.mark.parametrize("delay", [2, 4])
def test_pi_latency_is_the_latest_output_from_the_pins(delay):
    # a two-code move wraps no output past the period, which the synthetic clocks cannot draw
    schedule = pi.pi_schedule(codes=(0, 2))
    table = synthetic_pi_table(schedule, even_phase, delay=delay)
    readings = pi.reduce_pi(table, schedule, 1.2)
    change = schedule.index(2)
    latest = max(readings[2].values())
    expected = pi.PI_CLOCK_START + pi.CLOCK_EDGE / 2 + (change + delay) * PERIOD + latest - pi.change_time(change)
    assert pi.code_latency(table, schedule, readings, 1.2) == pytest.approx(expected, abs=0.5e-12)
    assert pi.code_latency(table, [0, 0, 0], {0: readings[0]}, 1.2) is None


def test_pi_latency_fails_where_an_output_never_takes_the_new_code():
    schedule = pi.pi_schedule()
    table = synthetic_pi_table(schedule, even_phase)
    readings = pi.reduce_pi(table, schedule, 1.2)
    readings[8] = dict(readings[8], ph3=(readings[8]["ph3"] + PERIOD / 2) % PERIOD)
    with pytest.raises(CharacterisationError):
        pi.code_latency(table, schedule, readings, 1.2)


def test_pi_result_carries_both_tables_and_a_later_hold_wins():
    schedule = pi.pi_schedule()
    readings = pi.reduce_pi(synthetic_pi_table(schedule, even_phase), schedule, 1.2)
    drift = {name: 0.0 for name in pi.PI_OUTPUTS}
    result = pi.pi_result(readings, drift, "tt", 3e-9)
    assert len(result["phase_ps"]) == len(result["odd_phase_ps"]) == 64
    lead = (np.array(result["odd_phase_ps"]) - np.array(result["phase_ps"])) % 1250
    assert lead == pytest.approx(156.25, abs=1.5)
    assert result["odd_lead_error_ps"] == pytest.approx(0.0, abs=1.5)

    moved = {name: (phase + 7e-12) % PERIOD for name, phase in readings[8].items()}
    readings[60] = {name: (even_phase(60 + pi.PI_OUTPUTS[name][1]) + (PERIOD / 8 if pi.PI_OUTPUTS[name][0] == "odd" else 0)
                           + 9e-12) % PERIOD for name in pi.PI_OUTPUTS}
    readings[8] = moved
    result = pi.pi_result(readings, drift, "tt", 3e-9)
    assert result["phase_ps"][60] == pytest.approx((even_phase(60) + 9e-12) * 1e12 % 1250, abs=0.01)
    assert result["phase_ps"][8] == pytest.approx(moved["ph0"] * 1e12, abs=0.01)
    assert sorted(result["holds"]) == ["0", "60", "8"]
    assert result["latency_ps"] == pytest.approx(3000.0)


def test_pi_reduction_fails_a_code_that_has_not_settled():
    schedule = pi.pi_schedule()
    table = synthetic_pi_table(schedule, lambda code: (100e-12 + code * PERIOD / 64) % PERIOD, ratio=0.5)
    with pytest.raises(CharacterisationError):
        pi.reduce_pi(table, schedule, 1.2)


def test_pi_reduction_fails_a_code_that_arrives_early():
    schedule = pi.pi_schedule()
    table = synthetic_pi_table(schedule, lambda code: (100e-12 + code * PERIOD / 64) % PERIOD, delay=1)
    with pytest.raises(CharacterisationError):
        pi.reduce_pi(table, schedule, 1.2)


def test_single_hold_reads_its_code_from_a_settled_start():
    schedule = pi.pi_schedule(codes=(37,))
    assert schedule == [37] * pi.PI_SINGLE_HOLD_PERIODS
    readings = pi.reduce_pi(synthetic_pi_table(schedule, even_phase, delay=0), schedule, 1.2)
    assert list(readings) == [37]
    assert pi.circular(readings[37]["ph6"] - even_phase((37 + 48) % 64)) == pytest.approx(0, abs=1.5e-12)


def test_register_conditions_hold_every_flop_at_its_code():
    lines = pi.register_conditions(5, 1.2)
    assert all(line.startswith(".ic ") for line in lines)
    conditions = dict(item.split("=") for line in lines for item in line.split()[1:])
    assert len(conditions) == 2 * 24
    # gray(5) = 0b000111, so t3..t0 = 0101 and te = 0
    assert conditions["v(xpi.xg2.slave)"] == "1.200" and conditions["v(xpi.xg2.master)"] == "0.000"
    assert conditions["v(xpi.xg3.slave)"] == "0.000" and conditions["v(xpi.xg3.master)"] == "1.200"
    assert conditions["v(xpi.xq2.slave)"] == "1.200" and conditions["v(xpi.xi1.slave)"] == "0.000"
    assert conditions["v(xpi.xi0.slave)"] == "1.200" and conditions["v(xpi.xqe.slave)"] == "0.000"
    assert conditions["v(xpi.xc4.slave)"] == "0.000" and conditions["v(xpi.xqz0.master)"] == "1.200"


def weight(bits):
    return 8 * bits["t3"] + 4 * bits["t2"] + 2 * bits["t1"] + bits["t0"] + bits["te"]


def test_decoder_weight_rises_then_falls_through_each_quadrant_pair():
    for code in range(64):
        within = code % 16
        expected = within if (code // 16) % 2 == 0 else 16 - within
        assert weight(pi.decoded(code)) == expected, code


@pytest.mark.parametrize("code, low_bits, quadrant", [
    (5, (0, 1, 0, 1, 0), (0, 0)),     # gray 000111
    (21, (1, 0, 1, 0, 1), (1, 0)),    # gray 011111
    (37, (0, 1, 0, 1, 0), (1, 1)),    # gray 110111
    (53, (1, 0, 1, 0, 1), (0, 1)),    # gray 101111
])
def test_register_outputs_hold_the_decoded_code_in_each_quadrant(code, low_bits, quadrant):
    outputs = pi.register_outputs(code, 1.2)
    held = {name: int(outputs[name] > 0.6) for name in outputs}
    assert (held["it3"], held["it2"], held["it1"], held["it0"], held["ite"]) == low_bits
    assert (held["qt3"], held["qt2"], held["qt1"], held["qt0"], held["qte"]) == low_bits
    assert all(held[f"itb{bit}"] == 1 - held[f"it{bit}"] and held[f"qtb{bit}"] == 1 - held[f"qt{bit}"] for bit in range(4))
    assert held["iteb"] == held["qteb"] == 1 - low_bits[4]
    assert (held["isa"], held["isb"]) == (held["s4"], held["s5"]) == quadrant
    assert (held["isab"], held["isbb"]) == (held["s4b"], held["s5b"]) == (1 - quadrant[0], 1 - quadrant[1])
    assert len(outputs) == 2 * 14


@pytest.mark.parametrize("code, z1, z0", [(0, 0, 1), (16, 1, 0), (32, 0, 1), (48, 1, 0), (8, 0, 0), (47, 0, 0)])
def test_zero_flags_mark_a_line_without_weight(code, z1, z0):
    assert (pi.decoded(code)["z1"], pi.decoded(code)["z0"]) == (z1, z0)
    levels = pi.register_levels(code, 1.2)
    assert (levels["wz1"], levels["wz1b"], levels["wz0"], levels["wz0b"]) == (1.2 * z1, 1.2 * (1 - z1), 1.2 * z0, 1.2 * (1 - z0))


def decoder_log(monkeypatch, values):
    """Make decoder_state read a log with these output voltages."""
    def fake_run(folder, deck, text):
        log = folder / deck.replace(".sp", ".log")
        log.write_text("".join(f"v(d{name}) = {value:.6e}\n" for name, value in values.items()))
        return log
    monkeypatch.setattr(pi, "header_lines", lambda: "")
    monkeypatch.setattr(pi, "run_ngspice", fake_run)


def test_decoder_that_disagrees_with_the_code_fails(tmp_path, monkeypatch):
    values = {name: 1.2 * level for name, level in pi.decoded(21).items()}
    values["t2"] = 1.2
    decoder_log(monkeypatch, values)
    with pytest.raises(CharacterisationError, match="t2 reads 1"):
        pi.decoder_state(tmp_path, 1.2, 21)


def test_decoder_output_between_levels_or_missing_fails(tmp_path, monkeypatch):
    values = {name: 1.2 * level for name, level in pi.decoded(0).items()}
    values["z0"] = 0.6
    decoder_log(monkeypatch, values)
    with pytest.raises(CharacterisationError, match="not a logic level"):
        pi.decoder_state(tmp_path, 1.2, 0)
    del values["z0"], values["t3"]
    decoder_log(monkeypatch, values)
    with pytest.raises(CharacterisationError, match="t3"):
        pi.decoder_state(tmp_path, 1.2, 0)


def test_pi_table_interpolates_and_wraps():
    step = PERIOD / 64
    codes = (0, 5, 10, 16, 21, 26, 32, 37, 42, 48, 53, 58)
    phases = {code: (1100e-12 + code * step) % PERIOD for code in codes}
    phases[5] += 2e-12
    every, table, measured, inl = pi.pi_table(phases)
    assert len(table) == 64
    assert table[3] == pytest.approx((1100e-12 + 3 * step + 1.2e-12) % PERIOD, abs=0.1e-12)
    assert table[61] == pytest.approx((1100e-12 + 61 * step) % PERIOD, abs=0.1e-12)
    assert inl[list(measured).index(5)] == pytest.approx(2e-12 * 11 / 12, abs=0.01e-12)


def test_pi_table_refuses_a_phase_that_falls_with_code():
    step = PERIOD / 64
    phases = {code: (code * step) % PERIOD for code in (0, 16, 24, 32, 48)}
    phases[16], phases[24] = phases[24], phases[16]
    with pytest.raises(CharacterisationError):
        pi.pi_table(phases)


def test_gray_pins_change_one_bit_a_step():
    for code in range(64):
        assert bin(common.gray(code) ^ common.gray((code + 1) % 64)).count("1") == 1


# file

def minimal(tmp_path):
    result = {
        "corner": "tt", "frequency_hz": [1e8, 2e8],
        "afe_transfer": {str(code): [[1.0, 0.0], [0.5, -0.5]] for code in range(8)},
        "afe_cal_transfer": [[0.01, 0.0], [0.02, 0.01]],
        "afe_large_signal": {}, "sampler": {"trim_mv": list(np.linspace(-147, 147, 127))},
        "pi": {key: list(range(64)) for key in ("code", "phase_ps", "odd_phase_ps")}
        | {key: [0.0] for key in ("measured_code", "measured_phase_ps", "inl_ps", "odd_measured_code",
                                  "odd_measured_phase_ps", "odd_inl_ps")},
    }
    path = tmp_path / "c.json"
    ch.save(result, path)
    return path, result


def test_load_gives_complex_arrays(tmp_path):
    path, _ = minimal(tmp_path)
    data = ch.load(path)
    assert data["afe_transfer"]["1"][1] == pytest.approx(0.5 - 0.5j)
    assert data["afe_cal_transfer"] == pytest.approx(np.array([0.01, 0.02 + 0.01j]))
    assert isinstance(data["pi"]["phase_ps"], np.ndarray)


@pytest.mark.parametrize("damage", ["missing", "garbled", "short_response", "short_trim", "no_cal", "short_cal",
                                    "cal_not_pairs", "cal_not_numeric", "cal_not_finite"])
def test_load_refuses_a_damaged_file(tmp_path, damage):
    path, result = minimal(tmp_path)
    cal = {"no_cal": None, "short_cal": [[0.01, 0.0]], "cal_not_pairs": [0.01, 0.02],
           "cal_not_numeric": [["a", 0.0], [0.02, 0.01]], "cal_not_finite": [[float("nan"), 0.0], [0.02, 0.01]]}
    if damage == "missing":
        path = tmp_path / "absent.json"
    elif damage == "garbled":
        path.write_text(path.read_text()[:-40])
    elif damage == "short_response":
        result["afe_transfer"]["3"] = [[1.0, 0.0]]
        path.write_text(json.dumps(result))
    elif damage in cal:
        if cal[damage] is None:
            del result["afe_cal_transfer"]
        else:
            result["afe_cal_transfer"] = cal[damage]
        path.write_text(json.dumps(result))
    else:
        result["sampler"]["trim_mv"] = [0.0] * 126
        path.write_text(json.dumps(result))
    with pytest.raises(CharacterisationError):
        ch.load(path)


def test_figures_give_the_calibration_path_in_db(tmp_path):
    _, result = minimal(tmp_path)
    frequency = np.linspace(0.1e9, 3.2e9, 32)
    cal = np.full(frequency.size, 0.01 + 0j)
    cal[np.isclose(frequency, 1.6e9)] = -0.1
    cal[-1] = 0.2j
    result |= {
        "frequency_hz": frequency.tolist(),
        "afe_transfer": {str(code): [[1.0, 0.0]] * frequency.size for code in range(8)},
        "afe_cal_transfer": ch.pairs(cal),
        "afe_large_signal": {"delay_ps": {"0": 200.0, "7": 210.0}},
        "afe_coupling_tau_s": 260e-9,
        "cpu_s": {"afe_ac": 20.0},
    }
    result["sampler"] |= {"aperture_ps": 100.0, "aperture_skew_ps": 1.0, "trim_step_mv": 5.0, "offset_mv": 0.0,
                          "clk_to_q_ps": 320.0, "noise_mv_rms": 1.6}
    result["pi"] |= {"measured_code": [0, 8], "measured_phase_ps": [0.0, 156.25], "inl_ps": [0.0],
                     "odd_inl_ps": [0.0], "phase_spacing_ps": 1.0, "odd_lead_error_ps": 1.0}
    lines = ch.figures(result)
    assert lines["afe_cal_gain_db"] == pytest.approx(-20.0)
    assert lines["afe_cal_peak_db"] == pytest.approx(20 * np.log10(0.2))


# settled start of the interpolator

RAW = """Title: * settle
Plotname: Transient Analysis
No. Variables: 5
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(ckip)\tvoltage
\t2\tv(xpi.xmi.line_a)\tvoltage
\t3\tv(n.xpi.xb0.xia.xmn.nsg13_lv_nmos#si)\tvoltage
\t4\ti(vdd)\tcurrent
Values:
 0\t0.000000e+00
\t0.0
\t1.2
\t0.1
\t-1e-3
 1\t6.250000e-09
\t0.6
\t0.45
\t0.2
\t-2e-3
"""


def test_state_is_the_last_point_of_every_node(tmp_path):
    path = tmp_path / "settle.raw"
    path.write_text(RAW)
    assert common.read_state(path) == {"ckip": 0.6, "xpi.xmi.line_a": 0.45}


def test_state_of_a_cut_raw_file_fails(tmp_path):
    path = tmp_path / "settle.raw"
    path.write_text(RAW.rsplit("\t0.45", 1)[0])
    with pytest.raises(CharacterisationError):
        common.read_state(path)
    with pytest.raises(CharacterisationError):
        common.read_state(tmp_path / "missing.raw")


NETLIST = """.subckt pi ckip ckin ckqp ckqn g0 g4 vdd vss
XRi ckip ckin ci cib vdd vss pi_clkrx
XG0 g0 ckq ckqb gq0 gqb0 vdd vss pi_dff wq=0.5u wqb=0.5u
XG4 g4 ckq ckqb gq4 gqb4 vdd vss pi_dff
XD gq0 gqb0 gq4 gqb4
+ dt0 dte dz1 vdd vss pi_decode
XIg4 gqb4 dg4 vdd vss pi_inv wn=0.3u wp=0.6u
XQ0 dt0 ckq ckqb qt0 qtb0 vdd vss pi_dff
XQe dte ckq ckqb qte qteb vdd vss pi_dff
XQz1 dz1 ckq ckqb wz1 wz1b vdd vss pi_dff
XQg4 dg4 ckq ckqb wg4 wg4b vdd vss pi_dff
XMs4 wg4 gq4 wz1 wz1b ds4 vdd vss pi_tgmux
XS4 ds4 ckqb ckq s4 s4b vdd vss pi_dff
XC4 s4 ckib cki isa isab vdd vss pi_dff
XI0 qt0 cki ckib it0 itb0 vdd vss pi_dff
XIe qte cki ckib ite iteb vdd vss pi_dff
XP qte ckq ckqb pq pqb vdd vss pi_dff
XKq ckqn kq vdd vss pi_inv wn=0.6u wp=1.2u
XMq1 kq ki sel selb yq vdd vss pi_tgmux
XBq yq ckq vdd vss pi_inv wn=1.2u wp=2.4u
XMi ci cib isa isab it0 ite
+ itb0 iteb i_n vdd vss pi_mixer
XMq ci cib s4 s4b qtb0 qteb qt0 qte q_n vdd vss pi_mixer
XB0 i_n q_n ph0 dk0 vdd vss pi_blend
.ends pi
"""

HELD = {"isa": 1.2, "isab": 0.0, "it0": 0.0, "itb0": 1.2, "ite": 0.0, "iteb": 1.2,
        "s4": 1.2, "s4b": 0.0, "qt0": 0.0, "qtb0": 1.2, "qte": 0.0, "qteb": 1.2}


def test_clocked_path_drops_the_registers_and_holds_their_outputs():
    lines = pi.clocked_path(NETLIST, HELD)
    assert lines[0].split()[:3] == [".subckt", "pi_clocked", "ckip"]
    assert lines[-1] == ".ends pi_clocked"
    names = [line.split()[0] for line in lines[1:-1]]
    assert names == ["XRi", "XP", "XKq", "XMq1", "XBq", "XMi", "XMq", "XB0"] + [f"Vhold_{name}" for name in HELD]
    assert lines[6].endswith("itb0 iteb i_n vdd vss pi_mixer")
    assert lines[9] == "Vhold_isa isa vss 1.2000"
    with pytest.raises(CharacterisationError):
        pi.clocked_path(NETLIST.replace("pi ", "pj "), {})


def test_clocked_path_fails_an_unheld_or_unread_register_output():
    with pytest.raises(CharacterisationError, match="isab"):
        pi.clocked_path(NETLIST, {name: level for name, level in HELD.items() if name != "isab"})
    with pytest.raises(CharacterisationError, match="iw0"):
        pi.clocked_path(NETLIST, HELD | {"iw0": 0.0})


def test_clocked_path_of_the_cell_keeps_receivers_clock_muxes_mixers_and_blenders():
    netlist = (Path(__file__).resolve().parents[1] / "circuits" / "pi" / "pi.sp").read_text()
    lines = pi.clocked_path(netlist, pi.register_outputs(21, 1.2))
    names = [line.split()[0] for line in lines[1:-1] if line and not line.startswith(("*", "Vhold_"))]
    clocks = ["XP", "XNsq", "XNsi", "XEq", "XEqb", "XLq", "XEi", "XEib", "XLi", "XSq", "XSqb", "XSi", "XSib",
              "XKq", "XKqb", "XKi", "XKib", "XMq1", "XMq2", "XMi1", "XMi2", "XBq", "XBqb", "XBi", "XBib"]
    assert names == ["XRi", "XRq"] + clocks + ["XMi", "XMib", "XMq", "XMqb",
                                               "XTi", "XTib", "XTq", "XTqb"] + [f"XB{index}" for index in range(8)]


def test_slow_counts_for_a_corner_not_named():
    assert pi.pi_counts("tt") == (4, 7)
    assert pi.pi_counts("slow") == pi.pi_counts("ss_hot") == (pi.PI_SLOW_SETTLE_PERIODS, pi.PI_SLOW_HOLD_PERIODS)
    assert len(pi.pi_schedule(5)) == pi.PI_PREROLL_PERIODS + 5 * (len(pi.PI_CODES) - 1)


def test_register_outputs_follow_the_gray_code():
    # gray(48) = 0b101000, so the top bit is set and bit 4 is clear, and every slice is on B
    outputs = pi.register_outputs(48, 1.2)
    assert outputs["it0"] == outputs["qt0"] == 1.2 and outputs["itb0"] == outputs["qtb0"] == 0.0
    assert outputs["it3"] == outputs["ite"] == 1.2 and outputs["iteb"] == 0.0
    assert outputs["isa"] == 0.0 and outputs["isb"] == 1.2 and outputs["isbb"] == 0.0
    assert outputs["s4"] == 0.0 and outputs["s5b"] == 0.0 and outputs["s5"] == 1.2


def test_correlation_lag_sign_and_size():
    times = np.arange(0, 4e-9, 1e-12)
    wave = np.sin(2 * np.pi * 0.8e9 * times) + 0.5 * np.sin(2 * np.pi * 1.9e9 * times)
    later = np.interp(times - 37e-12, times, wave)
    window = (times > 1e-9) & (times < 3.5e-9)
    assert afe.correlation_lag(times, wave, later, window) == pytest.approx(37e-12, abs=1e-12)
    assert afe.correlation_lag(times, later, wave, window) == pytest.approx(-37e-12, abs=1e-12)


def test_correlation_lag_fails_at_the_end_of_its_span():
    times = np.arange(0, 4e-9, 1e-12)
    wave = np.sin(2 * np.pi * 0.3e9 * times)
    later = np.interp(times - 150e-12, times, wave)
    window = (times > 1e-9) & (times < 3.5e-9)
    with pytest.raises(common.CharacterisationError):
        afe.correlation_lag(times, wave, later, window)


def test_transition_delay_beyond_half_a_ui_around_the_expected_delay():
    times = np.arange(0, 3e-9, 1e-12)
    reference = np.sign(np.sin(2 * np.pi * 0.4e9 * times + 0.3))
    later = np.interp(times - 230e-12, times, reference)
    window = times > 0.5e-9
    coarse = afe.correlation_lag(times, reference, later, window, span=pi.UI / 2, resolution=1e-12, centre=pi.UI / 2)
    assert coarse == pytest.approx(230e-12, abs=5e-12)
    assert afe.transition_delay(times, reference, later, 0.5e-9, expected=coarse) == pytest.approx(230e-12, abs=1e-12)
    with pytest.raises(common.CharacterisationError):
        afe.transition_delay(times, reference, later, 0.5e-9)
