import numpy as np
import pytest

from gustrel import sampler_noise as noise
from gustrel.char_common import CharacterisationError
from gustrel.measure import MeasurementError

GRID = noise.filter_grid()
WHITE = 20e-9   # V/rtHz


def white(frequency, level=WHITE):
    return np.full(len(frequency), level)


# window arithmetic

@pytest.mark.parametrize("length", [1e-9, 2e-9])
def test_white_density_through_a_boxcar(length):
    frequency = np.logspace(3, 11, 81)
    rms = noise.filtered_rms(frequency, white(frequency), GRID, noise.boxcar_response(GRID, length))
    assert rms == pytest.approx(WHITE * np.sqrt(1 / (2 * length)), rel=0.01)


def test_twice_the_window_is_root_two_less_noise():
    frequency = np.logspace(3, 11, 81)
    short = noise.filtered_rms(frequency, white(frequency), GRID, noise.boxcar_response(GRID, 300e-12))
    long = noise.filtered_rms(frequency, white(frequency), GRID, noise.boxcar_response(GRID, 600e-12))
    assert short / long == pytest.approx(np.sqrt(2), rel=0.02)


def raised_cosine_tiles(length, tiles=6, early=200e-12):
    """Tile integrals of w = 1 - cos(2 pi t / L) on [0, L], one early tile before it."""
    edges = np.concatenate([[-early], np.linspace(0, length, tiles + 1)])
    running = edges - length / (2 * np.pi) * np.sin(2 * np.pi * edges / length)
    running[0] = 0.0
    return edges, np.diff(running)


@pytest.mark.parametrize("length", [300e-12, 600e-12])
def test_smooth_window_length_of_a_raised_cosine(length):
    edges, tiles = raised_cosine_tiles(length)
    _, _, effective = noise.smooth_window(edges, tiles)
    assert effective == pytest.approx(length / 1.5, rel=0.03)


def test_white_density_through_a_measured_window():
    edges, tiles = raised_cosine_tiles(450e-12)
    times, weights, effective = noise.smooth_window(edges, tiles)
    frequency = np.logspace(3, 11, 81)
    rms = noise.filtered_rms(frequency, white(frequency), GRID, noise.window_response(GRID, times, weights))
    assert rms == pytest.approx(WHITE * np.sqrt(1 / (2 * effective)), rel=0.02)
    assert rms == pytest.approx(WHITE * np.sqrt(1.5 / (2 * 450e-12)), rel=0.04)


def test_pwl_noise_through_a_long_boxcar():
    step, length = 10e-12, 1e-9
    assert noise.injected_sigma(step, GRID, noise.boxcar_response(GRID, length)) == pytest.approx(
        np.sqrt(step / length), rel=0.02)


# spectra to pieces

def spectra(gain=600e-6, shares=(0.8, 0.6), flicker=0.0):
    """Output current noise of two devices of the given shares of 12 pA/rtHz (in power), through one gain."""
    frequency = np.logspace(3, 11, 81)
    output = 12e-12 * np.ones(len(frequency))
    pair = output * shares[0]
    gate = output * shares[1]
    vectors = {
        "frequency": frequency,
        "onoise_spectrum": output,
        "inoise_spectrum": output / gain,
        "onoise_n.x1.xcore.xmip.nsg13_lv_nmos": pair,
        "onoise_n.x1.xcore.xmip.nsg13_lv_nmos_idid": pair,
        "onoise_n.x1.xinput.xmnp.nsg13_lv_nmos": gate,
        "onoise_n.x1.xinput.xmnp.nsg13_lv_nmos_idid": gate,
    }
    if flicker:
        vectors["onoise_n.x1.xcore.xmip.nsg13_lv_nmos_flicker"] = pair * flicker
    return vectors


def test_pieces_refer_the_current_to_the_input():
    response = noise.boxcar_response(GRID, 1e-9)
    pieces = noise.noise_pieces(spectra(), GRID, response)
    assert pieces["total"] == pytest.approx(WHITE * np.sqrt(1 / 2e-9), rel=0.01)
    assert pieces["blocks"]["xcore"] == pytest.approx(0.8 * pieces["total"], rel=0.01)
    assert pieces["blocks"]["xinput"] == pytest.approx(0.6 * pieces["total"], rel=0.01)
    assert pieces["gain"][0] == pytest.approx(600e-6)


def test_twice_the_gain_is_half_the_noise():
    response = noise.boxcar_response(GRID, 1e-9)
    once = noise.noise_pieces(spectra(600e-6), GRID, response)["total"]
    twice = noise.noise_pieces(spectra(1200e-6), GRID, response)["total"]
    assert once / twice == pytest.approx(2, rel=1e-6)


@pytest.mark.parametrize("shares, largest", [((0.8, 0.6), "xcore.xmip"), ((0.6, 0.8), "xinput.xmnp")])
def test_devices_are_listed_largest_first(shares, largest):
    pieces = noise.noise_pieces(spectra(shares=shares), GRID, noise.boxcar_response(GRID, 1e-9))
    assert list(pieces["devices"])[0] == largest


def test_flicker_part_is_kept_apart():
    pieces = noise.noise_pieces(spectra(flicker=0.5), GRID, noise.boxcar_response(GRID, 1e-9))
    assert pieces["flicker"] == pytest.approx(0.5 * 0.8 * pieces["total"], rel=0.01)


def test_device_parts_are_told_from_devices():
    vectors = {
        "onoise_n.x1.xcore.xmip.nsg13_lv_nmos": np.ones(3),
        "onoise_n.x1.xcore.xmip.nsg13_lv_nmos_flicker": np.full(3, 0.5),
        "onoise_n.x1.xdac.xrp.nr1": np.ones(3),
        "onoise_n.x1.xdac.xrp.nr1_body": np.ones(3),
        "onoise_r.x1.xtrim.xcb.r1": np.ones(3),
        "onoise_r.x1.xtrim.xcb.r1_1overf": np.full(3, 0.25),
        "onoise_spectrum": np.ones(3),
    }
    totals, flicker = noise.device_spectra(vectors)
    assert sorted(noise.device_name(path) for path in totals) == ["xcore.xmip", "xdac.xrp.nr1", "xtrim.xcb.r1"]
    assert flicker["x1.xcore.xmip.nsg13_lv_nmos"] == pytest.approx([0.5] * 3)
    assert flicker["x1.xtrim.xcb.r1"] == pytest.approx([0.25] * 3)


def test_pieces_that_do_not_add_up_are_refused():
    vectors = spectra()
    vectors["onoise_n.x1.xcore.xmip.nsg13_lv_nmos"] = vectors["onoise_n.x1.xcore.xmip.nsg13_lv_nmos"] * 0.5
    with pytest.raises(CharacterisationError):
        noise.noise_pieces(vectors, GRID, noise.boxcar_response(GRID, 1e-9))


@pytest.mark.parametrize("missing", ["frequency", "inoise_spectrum", "onoise_spectrum"])
def test_pieces_need_every_total(missing):
    vectors = spectra()
    del vectors[missing]
    with pytest.raises(CharacterisationError):
        noise.noise_pieces(vectors, GRID, noise.boxcar_response(GRID, 1e-9))


def test_a_zero_gain_is_refused():
    vectors = spectra()
    vectors["onoise_spectrum"] = np.zeros(len(vectors["frequency"]))
    with pytest.raises(CharacterisationError):
        noise.noise_pieces(vectors, GRID, noise.boxcar_response(GRID, 1e-9))


def test_reset_noise_of_a_known_capacitance():
    # 10 aC a node moved the pair by 2 mV, so 10 fF
    rms, capacitance = noise.reset_noise(2e-3, 0.5, 2.0, 300.0)
    assert capacitance == pytest.approx(10e-15)
    assert rms == pytest.approx(np.sqrt(2 * noise.BOLTZMANN * 300 / 10e-15) * 0.5 / 2.0)
    assert noise.reset_noise(2e-3, 1.0, 2.0, 300.0)[0] == pytest.approx(2 * rms)
    assert noise.reset_noise(2e-3, 0.5, 4.0, 300.0)[0] == pytest.approx(rms / 2)
    with pytest.raises(CharacterisationError):
        noise.reset_noise(0.0, 0.5, 2.0, 300.0)
    with pytest.raises(CharacterisationError):
        noise.reset_noise(2e-3, 0.5, 0.0, 300.0)


# window from a transient

def decision_waves(regeneration=150e-12, grow=200e-12, vdd=1.2):
    """A clock rising through vdd/2 at 400 ps and falling at 1 ns, xm and xp kicked 60 mV over vdd,
    their common mode falling from `regeneration` after the edge and their difference growing from
    `grow` after it."""
    times = np.arange(0, 1.4e-9, 1e-12)
    clock = vdd * np.clip((times - 370e-12) / 60e-12, 0, 1) * np.clip((1030e-12 - times) / 60e-12, 0, 1)
    after = times - 400e-12
    common = vdd + 0.06 * np.clip(after / 50e-12, 0, 1) - np.clip(after - regeneration, 0, None) * 1e9
    difference = 1e-3 * np.exp(np.clip(after - grow, 0, None) / 50e-12)
    nodes = {"xm": common - difference / 2, "xp": common + difference / 2,
             "intp": vdd - np.clip(after, 0, None) * 1e9, "intn": vdd - np.clip(after, 0, None) * 1e9}
    return times, clock, nodes


def test_window_times_of_a_known_decision():
    times, clock, nodes = decision_waves()
    window = noise.window_times(times, clock, nodes, 1.2)
    assert window.crossing == pytest.approx(400e-12, abs=1e-12)
    assert window.regeneration == pytest.approx(150e-12 + noise.sampler_char.READ_DROP / 1e9, abs=1e-12)
    assert window.read == pytest.approx(200e-12 + 50e-12 * np.log(noise.READ_LEVEL / 1e-3), abs=1e-12)
    assert window.rise_start == pytest.approx(-30e-12, abs=2e-12)
    assert window.snapshot["intp"] == pytest.approx(1.2 - window.regeneration / 2 * 1e9, abs=1e-3)


def test_window_read_is_the_clock_fall_when_the_decision_is_late():
    times, clock, nodes = decision_waves(grow=800e-12)
    window = noise.window_times(times, clock, nodes, 1.2)
    assert window.read == pytest.approx(window.fall)
    assert window.fall == pytest.approx(1030e-12 - 0.9 * 60e-12 - 400e-12, abs=1e-12)


def test_window_needs_regeneration_before_the_clock_falls():
    times, clock, nodes = decision_waves(regeneration=900e-12)
    with pytest.raises(CharacterisationError):
        noise.window_times(times, clock, nodes, 1.2)


def test_window_needs_one_rising_edge():
    times, clock, nodes = decision_waves()
    with pytest.raises(CharacterisationError):
        noise.window_times(times, 1.2 - clock, nodes, 1.2)
    with pytest.raises(CharacterisationError):
        noise.window_times(times, np.concatenate([clock[:700], clock[:700]]), nodes, 1.2)


def test_window_refuses_a_garbled_node():
    times, clock, nodes = decision_waves()
    nodes["xp"] = nodes["xp"].copy()
    nodes["xp"][500] = np.nan
    with pytest.raises(CharacterisationError):
        noise.window_times(times, clock, nodes, 1.2)
    del nodes["xp"]
    with pytest.raises(CharacterisationError):
        noise.window_times(times, clock, nodes, 1.2)


def test_smooth_window_refuses_garbled_tiles():
    edges, tiles = raised_cosine_tiles(300e-12)
    with pytest.raises(CharacterisationError):
        noise.smooth_window(edges[:-1], tiles)
    with pytest.raises(CharacterisationError):
        noise.smooth_window(edges, np.where(np.arange(len(tiles)) == 2, np.nan, tiles))
    with pytest.raises(CharacterisationError):
        noise.smooth_window(edges, -tiles)


# ngspice output

RAW = """Title: * test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tinoise_spectrum\tvoltage-density
\t2\tonoise_spectrum\tvoltage-density
Values:
 0\t1.0e+03
\t2.0e-08
\t1.2e-11
 1\t1.0e+04
\t2.1e-08
\t1.3e-11
"""


def test_raw_file_is_read(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    vectors = noise.read_raw(path)
    assert vectors["frequency"] == pytest.approx([1e3, 1e4])
    assert vectors["onoise_spectrum"] == pytest.approx([1.2e-11, 1.3e-11])


@pytest.mark.parametrize("damage", [
    lambda text: text.rsplit("\n", 2)[0],                          # last value cut off
    lambda text: text.replace("2.1e-08", "nan"),
    lambda text: text.replace("2.1e-08", "2.1e-08x"),
    lambda text: text.replace("Flags: real", "Flags: complex"),
    lambda text: text.replace("No. Variables: 3", "No. Variables: 4"),
    lambda text: text.replace("Values:", ""),
    lambda text: "",
])
def test_garbled_raw_file_is_refused(tmp_path, damage):
    path = tmp_path / "noise.raw"
    path.write_text(damage(RAW))
    with pytest.raises(CharacterisationError):
        noise.read_raw(path)


def test_missing_raw_file_is_refused(tmp_path):
    with pytest.raises(CharacterisationError):
        noise.read_raw(tmp_path / "none.raw")


def test_noise_deck_freezes_the_clock_and_feeds_the_nets():
    lines = ["* title", "Vclk clk_src 0 pulse(0 1.2 0 60p 60p 565p 1250p)", "Rclk clk_src clk 50",
             "Vdiff diff 0 pwl(0 1e-3)", "Rinp inp_src inp 50", "Rinn inn_src inn 50"]
    snapshot = {"clk": 1.1, "intp": 1.0, "intn": 1.01, "gp": 0.55, "q": 0.0}
    deck = noise.noise_deck_lines(lines, 1.2, snapshot)
    assert "Vclk clk 0 1.100000" in deck
    assert not any(line.startswith("Rclk") for line in deck)
    assert "Vdiff diff 0 dc 2.000000e-03 ac 1" in deck
    assert all(line.endswith("noisy=0") for line in deck if line.startswith(("Rinp", "Rinn")))
    assert "Vholdp x1.intp 0 1.000000" in deck and "Vholdn x1.intn 0 1.010000" in deck
    fed = [line for line in deck if line.startswith("Lfeed")]
    assert sorted(line.split()[2] for line in fed) == ["q", "x1.gp"]


def test_noise_deck_needs_the_sampler_deck_lines():
    with pytest.raises(CharacterisationError):
        noise.noise_deck_lines(["* title", "Vdiff diff 0 pwl(0 0)"], 1.2, {"clk": 1.2, "intp": 1, "intn": 1})


def test_check_table_must_exist(tmp_path):
    with pytest.raises(MeasurementError):
        noise.measure.read_table(tmp_path / "noise_check.txt", ["v(clk)"])


# transient check

def synthetic_decisions(sigma, count=2000, seed=5, thresholds=(0.0, 0.0), spacing=1e-3):
    rng = np.random.default_rng(seed)
    levels = rng.choice(np.array([-2, -1, 0, 1, 2]) * spacing, count)
    groups = rng.integers(0, 2, count)
    decisions = levels + rng.normal(0, sigma, count) > np.asarray(thresholds)[groups]
    return levels, decisions, groups


@pytest.mark.parametrize("sigma", [1e-3, 2e-3])
def test_probit_fit_finds_a_known_sigma(sigma):
    levels, decisions, _ = synthetic_decisions(sigma)
    fitted, error, thresholds = noise.probit_fit(levels, decisions)
    assert fitted == pytest.approx(sigma, rel=0.12)
    assert error == pytest.approx(0.05 * sigma, rel=0.5)
    assert abs(thresholds[0]) < 0.2 * sigma


@pytest.mark.parametrize("thresholds", [(-0.6e-3, 0.6e-3), (0.6e-3, -0.6e-3)])
def test_probit_fit_keeps_each_state_threshold(thresholds):
    levels, decisions, groups = synthetic_decisions(1e-3, thresholds=thresholds)
    fitted, _, found = noise.probit_fit(levels, decisions, groups)
    assert fitted == pytest.approx(1e-3, rel=0.12)
    assert found[0] == pytest.approx(thresholds[0], abs=0.15e-3)
    assert found[1] == pytest.approx(thresholds[1], abs=0.15e-3)


def test_probit_fit_refuses_decisions_without_a_spread():
    levels, decisions, _ = synthetic_decisions(1e-3)
    with pytest.raises(CharacterisationError):
        noise.probit_fit(levels, np.ones(len(levels), dtype=bool))
    with pytest.raises(CharacterisationError):
        noise.probit_fit(levels, levels > 0)
    with pytest.raises(CharacterisationError):
        noise.probit_fit(levels[:-1], decisions)
    with pytest.raises(CharacterisationError):
        noise.probit_fit(np.where(np.arange(len(levels)) == 3, np.nan, levels), decisions)


def test_check_pwl_switches_levels_between_noisy_spans():
    levels = np.array([0.0, 1e-3, -1e-3])
    text = noise.check_pwl(levels, 0.0, 25e-12, np.random.default_rng(1), 400e-12, 600e-12, (-200e-12, 300e-12))
    values = np.array(text.replace("\n+ ", " ").split(), dtype=float)
    times, wave = values[0::2], values[1::2]
    assert np.all(np.diff(times) > 0)
    for cycle, level in enumerate(levels):
        edge = 400e-12 + cycle * noise.CLOCK_PERIOD
        assert np.interp(edge + np.array([-200e-12, 0, 300e-12]), times, wave) == pytest.approx([level] * 3)
    noisy = noise.check_pwl(np.zeros(3), 2e-3, 25e-12, np.random.default_rng(1), 400e-12, 600e-12,
                            (-200e-12, 300e-12))
    spread = np.std(np.array(noisy.replace("\n+ ", " ").split(), dtype=float)[1::2])
    assert 1.5e-3 < spread < 2.5e-3


def test_check_pwl_refuses_a_span_over_the_switch():
    with pytest.raises(CharacterisationError):
        noise.check_pwl(np.zeros(2), 1e-3, 25e-12, np.random.default_rng(1), 400e-12, 600e-12, (-200e-12, 700e-12))
    with pytest.raises(CharacterisationError):
        noise.check_pwl(np.zeros(2), 1e-3, 20e-12, np.random.default_rng(1), 400e-12, 600e-12, (-200e-12, 300e-12))


def test_cycle_decisions_read_before_reset_and_the_state_at_the_edge():
    vdd = 1.2
    times = np.arange(0, 3 * noise.CLOCK_PERIOD, 1e-12)
    phase = times % noise.CLOCK_PERIOD
    clock = vdd * ((phase > 300e-12) & (phase < 900e-12))
    signs = np.array([1, -1, 1])[(times // noise.CLOCK_PERIOD).astype(int)]
    plus = 0.6 + 0.1 * signs * (phase > 400e-12)
    minus = 0.6 - 0.1 * signs * (phase > 400e-12)
    latch = np.where(times < noise.CLOCK_PERIOD + 600e-12, 0.0, vdd)
    decisions, previous = noise.cycle_decisions(times, clock, minus, plus, latch, vdd)
    assert decisions.tolist() == [True, False, True]
    assert previous.tolist() == [False, False, True]
