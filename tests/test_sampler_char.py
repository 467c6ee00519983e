import numpy as np
import pytest

from gustrel import sampler_char as smp
from gustrel.char_common import CLOCK_PERIOD, CharacterisationError

VDD = 1.2


def trapezoid(rise=40e-12, fall=100e-12, high=600e-12, periods=3.5, first=200e-12, low=0.0, top=1.0, step=1e-12):
    """A clock whose mid-rail crossings rise at first + k * CLOCK_PERIOD and fall high later, with linear edges."""
    times = np.arange(0, first + periods * CLOCK_PERIOD, step)
    phase = (times - first) % CLOCK_PERIOD
    phase = np.where(phase > CLOCK_PERIOD - rise, phase - CLOCK_PERIOD, phase)
    rising = np.clip((phase + rise / 2) / rise, 0, 1)
    falling = np.clip((high + fall / 2 - phase) / fall, 0, 1)
    fraction = np.minimum(rising, falling)
    fraction[times < first - rise / 2] = 0.0
    return times, VDD * (low + (top - low) * fraction)


# clock shape

def test_clock_shape_gives_each_edge_about_its_own_crossing():
    shape = smp.clock_shape(*trapezoid(), VDD)
    assert shape.period == pytest.approx(1250e-12, abs=0.01e-12)
    assert shape.high == pytest.approx(600e-12, abs=0.01e-12)
    assert shape.rise[0, 0] == pytest.approx(-19.2e-12, abs=1e-12)
    assert shape.rise[-1, 0] == pytest.approx(19.2e-12, abs=1e-12)
    assert shape.fall[0, 0] == pytest.approx(-48e-12, abs=1e-12)
    assert shape.fall[-1, 0] == pytest.approx(48e-12, abs=1e-12)
    assert np.interp(10e-12, *shape.rise.T) == pytest.approx(0.75, abs=0.01)
    assert np.interp(25e-12, *shape.fall.T) == pytest.approx(0.25, abs=0.01)
    assert shape.rise[0, 1] <= smp.RAIL_TOLERANCE and shape.rise[-1, 1] >= 1 - smp.RAIL_TOLERANCE
    assert shape.fall[0, 1] >= 1 - smp.RAIL_TOLERANCE and shape.fall[-1, 1] <= smp.RAIL_TOLERANCE


def test_clock_shape_keeps_a_slow_rise_and_a_fast_fall_apart():
    shape = smp.clock_shape(*trapezoid(rise=110e-12, fall=30e-12, high=590e-12), VDD)
    assert np.ptp(shape.rise[:, 0]) == pytest.approx(0.96 * 110e-12, abs=2e-12)
    assert np.ptp(shape.fall[:, 0]) == pytest.approx(0.96 * 30e-12, abs=2e-12)
    assert shape.high == pytest.approx(590e-12, abs=0.01e-12)


def test_clock_shape_ignores_a_period_cut_short():
    shape = smp.clock_shape(*trapezoid(periods=2.3), VDD)
    assert shape.period == pytest.approx(1250e-12, abs=0.01e-12)
    assert shape.high == pytest.approx(600e-12, abs=0.01e-12)


def test_clock_shape_starts_an_edge_after_a_bump_over_the_rail():
    times, wave = trapezoid()
    bump = 0.03 * VDD * np.exp(-(((times - 200e-12 - 2 * CLOCK_PERIOD - 600e-12 + 80e-12) / 10e-12) ** 2))
    shape = smp.clock_shape(times, wave + bump, VDD)
    assert shape.high == pytest.approx(600e-12, abs=0.5e-12)
    assert abs(shape.fall[0, 1] - 1) <= smp.RAIL_TOLERANCE
    assert shape.fall[0, 0] == pytest.approx(-48e-12, abs=1e-12)


@pytest.mark.parametrize("periods", [0.3, 0.8])
def test_clock_shape_needs_a_complete_period(periods):
    with pytest.raises(CharacterisationError):
        smp.clock_shape(*trapezoid(periods=periods), VDD)


@pytest.mark.parametrize("low, top", [(0.1, 1.0), (0.0, 0.9), (0.2, 0.8)])
def test_clock_shape_needs_both_rails(low, top):
    with pytest.raises(CharacterisationError):
        smp.clock_shape(*trapezoid(low=low, top=top), VDD)


def test_clock_shape_refuses_garbled_waves():
    times, wave = trapezoid()
    damaged = wave.copy()
    damaged[1000] = np.nan
    with pytest.raises(CharacterisationError):
        smp.clock_shape(times, damaged, VDD)
    with pytest.raises(CharacterisationError):
        smp.clock_shape(times[:-1], wave, VDD)
    with pytest.raises(CharacterisationError):
        smp.clock_shape(times[::-1], wave, VDD)
    with pytest.raises(CharacterisationError):
        smp.clock_shape(times, wave, float("nan"))
    with pytest.raises(CharacterisationError):
        smp.clock_shape([], [], VDD)


# clock source

def pwl_wave(text):
    values = np.array(text.split(), dtype=float)
    return values[0::2], values[1::2]


def test_clock_pwl_repeats_the_shape_every_period():
    shape = smp.clock_shape(*trapezoid(rise=110e-12, fall=30e-12, high=590e-12), VDD)
    times, wave = pwl_wave(smp.clock_pwl(shape, VDD, 2))
    first = smp.first_clock_edge(shape)
    rising = smp.measure.crossings(times, wave, VDD / 2, rising=True)
    falling = smp.measure.crossings(times, wave, VDD / 2, rising=False)
    assert rising[:2] == pytest.approx(first + np.arange(2) * CLOCK_PERIOD, abs=0.01e-12)
    assert falling[:2] == pytest.approx(first + 590e-12 + np.arange(2) * CLOCK_PERIOD, abs=0.01e-12)
    assert times[1] == pytest.approx(smp.SAMPLER_CLOCK_START)
    assert wave.max() <= VDD * (1 + smp.RAIL_TOLERANCE) and wave.min() >= -VDD * smp.RAIL_TOLERANCE
    edge = slice(1, 1 + len(shape.rise))
    ten, ninety = (np.interp(level * VDD, wave[edge], times[edge]) for level in (0.1, 0.9))
    assert ninety - ten == pytest.approx(88e-12, abs=2e-12)


def test_clock_pwl_refuses_a_shape_of_another_period():
    shape = smp.clock_shape(*trapezoid(), VDD)
    with pytest.raises(CharacterisationError):
        smp.clock_pwl(shape._replace(period=1000e-12), VDD, 1)
    with pytest.raises(CharacterisationError):
        smp.clock_pwl(shape._replace(high=10e-12), VDD, 1)
    with pytest.raises(CharacterisationError):
        smp.clock_pwl(shape._replace(rise=shape.rise[:1]), VDD, 1)


@pytest.fixture
def kit(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))


def test_deck_drives_the_pin_straight_from_the_shape(kit):
    shape = smp.clock_shape(*trapezoid(), VDD)
    lines, _ = smp.sampler_deck("* t", VDD, 0.6, ["0 0", "0 0"], 0, 1, clock=shape)
    assert any(line.startswith("Vclk clk 0 pwl(") for line in lines)
    assert not any(line.startswith("Rclk") for line in lines)
    assert sum(line.endswith(" sampler") for line in lines) == 2
    assert "Iib2 vdd ib2 1.000000e-05" in lines
    plain, _ = smp.sampler_deck("* t", VDD, 0.6, "0 0", 0, 1)
    assert "Rclk clk_src clk 50" in plain


# input transition

@pytest.mark.parametrize("rising", [True, False])
def test_transition_has_its_middle_at_the_moment(rising):
    times, levels = pwl_wave(smp.transition_pwl(1e-9, 0.15, rising))
    sign = 1 if rising else -1
    assert levels[0] == pytest.approx(-0.15 * sign) and levels[-1] == pytest.approx(0.15 * sign)
    assert np.interp(0.0, sign * levels, times) == pytest.approx(1e-9, abs=1e-15)


# bisection

def test_bisection_finds_each_flip_both_ways():
    truth = {"down": 83.3e-12, "up": 141.7e-12}
    calls = []

    def decide(cases):
        calls.append(len(cases))
        return [moment < truth[case] if case == "down" else moment > truth[case] for case, moment in cases]

    flips, first = smp.bisect_flips(decide, ("down", "up"), -32e-12, 480e-12, 10)
    for case, value in truth.items():
        assert flips[case] == pytest.approx(value, abs=0.26e-12)
    assert first == {"down": True, "up": False}
    assert calls == [4] + [2] * 10


@pytest.mark.parametrize("decide", [
    lambda cases: [True for _ in cases],
    lambda cases: [moment > 600e-12 for _, moment in cases],
    lambda cases: [moment < -50e-12 for _, moment in cases],
])
def test_bisection_fails_when_both_ends_agree(decide):
    with pytest.raises(CharacterisationError):
        smp.bisect_flips(decide, ("only",), -32e-12, 480e-12, 10)


# aperture arithmetic

@pytest.mark.parametrize("rising, falling, skew", [(80e-12, 90e-12, -10e-12), (90e-12, 80e-12, 10e-12)])
def test_aperture_is_the_mean_and_skew_the_difference(rising, falling, skew):
    aperture, found = smp.aperture_from_flips(rising, falling)
    assert aperture == pytest.approx(85e-12)
    assert found == pytest.approx(skew)


@pytest.mark.parametrize("rising, falling", [(None, 80e-12), (80e-12, float("nan")), (float("inf"), 80e-12)])
def test_aperture_needs_both_flips(rising, falling):
    with pytest.raises(CharacterisationError):
        smp.aperture_from_flips(rising, falling)


def fake_bench(flips, pin_delay=0.4e-12, swapped=False, undecided=0.0):
    """q at the read for a sampler that flips at flips[rising], and the input's crossing at its pins."""

    def decisions(folder, vdd, common_mode, clock, amplitude, cases, tag):
        levels = []
        for rising, moment in cases:
            one = moment < flips[rising] if rising else moment > flips[rising]
            if abs(moment - flips[rising]) < undecided:
                one = False
            levels.append(vdd if one != swapped else 0.0)
        return levels, [moment + pin_delay for _, moment in cases]

    return decisions


def test_aperture_from_a_sampler_with_an_offset(monkeypatch):
    monkeypatch.setattr(smp, "aperture_decisions", fake_bench({True: 120e-12, False: 131e-12}))
    result = smp.sampler_aperture(None, VDD, 0.6, None)
    assert result["aperture_ps"] == pytest.approx(125.5 + 0.4, abs=0.3)
    assert result["aperture_skew_ps"] == pytest.approx(-11.0, abs=0.6)
    assert result["aperture_rising_ps"] == pytest.approx(120.4, abs=0.3)
    assert result["aperture_amplitude_mv"] == smp.APERTURE_MV
    assert result["aperture_resolution_ps"] == pytest.approx(0.5)


def test_unresolved_decisions_leave_the_mean(monkeypatch):
    monkeypatch.setattr(smp, "aperture_decisions", fake_bench({True: 180e-12, False: 180e-12}, undecided=20e-12))
    result = smp.sampler_aperture(None, VDD, 0.6, None)
    assert result["aperture_ps"] == pytest.approx(180.4, abs=0.3)
    assert result["aperture_skew_ps"] == pytest.approx(-40.0, abs=0.6)


def test_aperture_refuses_an_inverted_q(monkeypatch):
    monkeypatch.setattr(smp, "aperture_decisions", fake_bench({True: 120e-12, False: 120e-12}, swapped=True))
    with pytest.raises(CharacterisationError):
        smp.sampler_aperture(None, VDD, 0.6, None)


def test_aperture_refuses_q_between_the_rails_at_the_ends(monkeypatch):
    def half_way(folder, vdd, common_mode, clock, amplitude, cases, tag):
        return [vdd / 2 + 0.1] * len(cases), [moment for _, moment in cases]

    monkeypatch.setattr(smp, "aperture_decisions", half_way)
    with pytest.raises(CharacterisationError):
        smp.sampler_aperture(None, VDD, 0.6, None)


def test_sampler_needs_the_clock_shape():
    with pytest.raises(CharacterisationError):
        smp.sampler(None, VDD, 0.6)
    with pytest.raises(CharacterisationError):
        smp.sampler(None, VDD, 0.6, clock_shape=None)


# trim search

def linear_dac(step_mv, offset_mv=0.0):
    """decide() for a sampler whose threshold is offset + step * code, and a count of its calls."""
    calls = []

    def decide(inputs):
        calls.append(len(inputs))
        return [level > (offset_mv + step_mv * code) * 1e-3 for code, level in inputs]

    return decide, calls


@pytest.mark.parametrize("step_mv", [6.4, 7.2, 7.9])
def test_trim_search_finds_the_dac_over_corners_in_one_pass(step_mv):
    decide, calls = linear_dac(step_mv, offset_mv=1.3)
    guesses = {code: code * smp.TRIM_GUESS_MV * 1e-3 for code in smp.TRIM_CODES}
    found = smp.search_thresholds(decide, guesses)
    resolution = 2 * smp.TRIM_SPAN / 2 ** smp.TRIM_STEPS
    for code in smp.TRIM_CODES:
        assert found[code] == pytest.approx((1.3 + step_mv * code) * 1e-3, abs=resolution / 2 + 1e-9)
    assert calls == [len(smp.TRIM_CODES)] * smp.TRIM_STEPS


@pytest.mark.parametrize("step_mv", [10.5, 4.4, -5.5])
def test_trim_search_measures_a_far_or_reversed_dac_over_the_wide_span(step_mv):
    decide, calls = linear_dac(step_mv)
    guesses = {code: code * smp.TRIM_GUESS_MV * 1e-3 for code in smp.TRIM_CODES}
    found = smp.search_thresholds(decide, guesses)
    resolution = 2 * smp.WIDE_SPAN / 2 ** smp.WIDE_STEPS
    assert found[63] == pytest.approx(63 * step_mv * 1e-3, abs=resolution / 2 + 1e-9)
    assert found[-16] == pytest.approx(-16 * step_mv * 1e-3, abs=resolution / 2 + 1e-9)
    assert len(calls) == smp.TRIM_STEPS + smp.WIDE_STEPS


def test_trim_search_fails_beyond_the_wide_span():
    decide, _ = linear_dac(12.5)
    guesses = {code: code * smp.TRIM_GUESS_MV * 1e-3 for code in smp.TRIM_CODES}
    with pytest.raises(CharacterisationError):
        smp.search_thresholds(decide, guesses)


# offset DAC at rest

def dac_table(moving=None, step=4e-3):
    times = np.linspace(0, 0.4e-9, 41)
    table = {"time": times}
    for probe, level in zip(smp.DAC_PROBES, (0.60, 0.60, 0.39)):
        table[probe] = np.full_like(times, level)
    if moving is not None:
        table[moving] = table[moving] + step * times / times[-1]
    return table


def test_dac_nodes_names_each_output():
    nodes = smp.dac_nodes(dac_table())
    assert sorted(nodes) == ["ib", "offn", "offp"]
    assert nodes["ib"][0] == pytest.approx(0.39)


@pytest.mark.parametrize("moving, name", [("v(x1.offp)", "offp"), ("v(x1.offn)", "offn"), ("v(ib)", "ib")])
def test_a_dac_node_that_moves_while_idle_fails_by_name(moving, name):
    table = dac_table(moving)
    with pytest.raises(CharacterisationError, match=name):
        smp.check_idle(table["time"], smp.dac_nodes(table), 0.1e-9, smp.SAMPLER_CLOCK_START, "trim 63")
    quiet = dac_table(moving, step=1e-3)
    smp.check_idle(quiet["time"], smp.dac_nodes(quiet), 0.1e-9, smp.SAMPLER_CLOCK_START, "trim 63")


def test_dac_nodes_needs_every_probe():
    table = dac_table()
    del table["v(x1.offn)"]
    with pytest.raises(CharacterisationError):
        smp.dac_nodes(table)


def test_deck_droops_the_common_mode_and_takes_the_bias_current(kit):
    lines, _ = smp.sampler_deck("* t", 1.2, 0.6, "0 0.1", 0, 1, droop_per_v=0.23, ib=12.5e-6)
    assert "Bdp inp_src cm v = 0.5 * v(diff) - 0.23 * v(diff) * v(diff)" in lines
    assert "Bdn inn_src cm v = -0.5 * v(diff) - 0.23 * v(diff) * v(diff)" in lines
    assert "Iib vdd ib 1.250000e-05" in lines
    plain, _ = smp.sampler_deck("* t", 1.2, 0.6, "0 0.1", 0, 1)
    assert "Bdp inp_src cm v = 0.5 * v(diff)" in plain
