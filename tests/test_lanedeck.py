import re

import pytest

from gustrel import lanedeck
from gustrel.lanedeck import LaneCodes, SAMPLERS
from gustrel.prbs import prbs7

VDD = 1.2


def levels(text):
    """Node to logic level of every DC source line `Vname node 0 value`."""
    result = {}
    for line in text.splitlines():
        match = re.fullmatch(r"V\S+ (\S+) 0 ([0-9.eE+-]+)", line)
        if match:
            result[match.group(1)] = int(round(float(match.group(2)) / VDD))
    return result


@pytest.fixture
def header(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))


# interpolator pins

@pytest.mark.parametrize("code, pins", [
    (0, [0, 0, 0, 0, 0, 0]),
    (1, [1, 0, 0, 0, 0, 0]),
    (2, [1, 1, 0, 0, 0, 0]),
    (37, [1, 1, 1, 0, 1, 1]),
    (63, [0, 0, 0, 0, 0, 1]),
])
def test_pi_code_leaves_as_gray(code, pins):
    pin_levels = levels(lanedeck.gray_sources(code, VDD))
    assert [pin_levels[f"g{bit}"] for bit in range(6)] == pins


def test_neighbouring_pi_codes_differ_in_one_pin():
    for code in range(64):
        a = levels(lanedeck.gray_sources(code, VDD))
        b = levels(lanedeck.gray_sources((code + 1) % 64, VDD))
        assert sum(a[pin] != b[pin] for pin in a) == 1


# equaliser pins

def test_equaliser_lines_are_a_thermometer():
    pins = levels(lanedeck.equaliser_sources(5, VDD))
    assert pins == {"eq1": 1, "eq2": 1, "eq3": 1, "eq4": 1, "eq5": 1, "eq6": 0, "eq7": 0}
    pins = levels(lanedeck.equaliser_sources(0, VDD))
    assert set(pins.values()) == {0}
    pins = levels(lanedeck.equaliser_sources(7, VDD))
    assert set(pins.values()) == {1}


def test_each_code_raises_one_more_line():
    for code in range(1, 8):
        below = levels(lanedeck.equaliser_sources(code - 1, VDD))
        here = levels(lanedeck.equaliser_sources(code, VDD))
        assert [line for line in here if here[line] != below[line]] == [f"eq{code}"]


@pytest.mark.parametrize("code", [-1, 8])
def test_equaliser_code_out_of_range_fails(code):
    with pytest.raises(ValueError):
        lanedeck.equaliser_sources(code, VDD)


# trim pins

@pytest.mark.parametrize("value, magnitude, sign", [
    (5, [1, 0, 1, 0, 0, 0], 1),
    (-5, [1, 0, 1, 0, 0, 0], 0),
    (0, [0, 0, 0, 0, 0, 0], 0),
    (63, [1, 1, 1, 1, 1, 1], 1),
    (-34, [0, 1, 0, 0, 0, 1], 0),
])
def test_trim_is_sign_and_magnitude(value, magnitude, sign):
    pins = levels(lanedeck.trim_sources("td0", value, VDD))
    assert [pins[f"td0_{bit}"] for bit in range(6)] == magnitude
    assert pins["td0_s"] == sign


@pytest.mark.parametrize("value", [64, -64, 100])
def test_trim_out_of_range_fails(value):
    with pytest.raises(ValueError):
        lanedeck.trim_bits(value)


def test_each_sampler_gets_its_own_trim():
    trims = [1, -2, 3, -4, 5, -6, 7, -63]
    pins = levels(lanedeck.code_sources(LaneCodes(0, 0, trims), VDD))
    for name, value in zip(SAMPLERS, trims):
        magnitude = sum(pins[f"t{name}_{bit}"] << bit for bit in range(6))
        assert magnitude == abs(value)
        assert pins[f"t{name}_s"] == (1 if value > 0 else 0)


@pytest.mark.parametrize("eq_code, pi_code, trims", [
    (8, 0, [0] * 8),
    (-1, 0, [0] * 8),
    (0, 64, [0] * 8),
    (0, 0, [0] * 7),
    (0, 0, [0] * 7 + [64]),
])
def test_codes_out_of_range_fail(eq_code, pi_code, trims):
    with pytest.raises(ValueError):
        LaneCodes(eq_code, pi_code, trims)


# the lane deck

def lane_text(**keywords):
    codes = LaneCodes(5, 37, [0, 1, 2, 3, -1, -2, -3, 63])
    return lanedeck.lane_deck("channel.sp", "channel_long", prbs7(40), codes, VDD, lanedeck.lane_stop(40),
                              **keywords)[0]


def test_lane_deck_takes_the_maximum_step(header):
    text = lane_text(max_step=16e-12)
    assert re.search(r"^tran 1\.600e-11 \S+ 0 1\.600e-11$", text, re.MULTILINE)
    assert "tran 8.000e-12" in lane_text()
    with pytest.raises(ValueError):
        lane_text(max_step=0)


def test_lane_deck_options_come_before_control(header):
    text = lane_text(options=["reltol=2e-3"])
    assert text.index(".option reltol=2e-3") < text.index(".control")
    assert ".option klu" not in text
    assert lane_text().index(".option klu") < lane_text().index(".control")


def test_lane_instance_matches_the_lane_ports(header):
    ports = []
    source = (lanedeck.ROOT / "circuits/rx_lane.sp").read_text().replace("\n+", " ")
    for line in source.splitlines():
        if line.startswith(".subckt rx_lane"):
            ports = line.split()[2:]
    text = lane_text().replace("\n+", " ")
    instance = next(line for line in text.splitlines() if line.startswith("Xlane ")).split()[1:-1]
    assert len(instance) == len(ports)
    for node, port in zip(instance, ports):
        if re.fullmatch(r"t[de]\d_[0-5s]", port):
            assert node == port
    pins = levels(text)
    assert [pins[f"g{bit}"] for bit in range(6)] == [1, 1, 1, 0, 1, 1]
    assert pins["te3_s"] == 1 and all(pins[f"te3_{bit}"] == 1 for bit in range(6))
    assert pins["te0_s"] == 0 and pins["te0_0"] == 1


def test_transmitter_returns_to_idle_after_the_pattern():
    from gustrel.lanedeck import TX_COMMON, TX_EDGE, TX_START, UI, transmitter_pwl
    held = transmitter_pwl([1, 0, 1], +1).split()
    idle = transmitter_pwl([1, 0, 1], +1, idle_after=0.4e-9).split()
    end = TX_START + 3 * UI
    assert float(held[-2]) == pytest.approx(end + 1e-9) and float(held[-1]) == pytest.approx(TX_COMMON + 0.4)
    assert float(idle[-4]) == pytest.approx(end + 0.4e-9) and float(idle[-3]) == pytest.approx(TX_COMMON + 0.4)
    assert float(idle[-2]) == pytest.approx(end + 0.4e-9 + TX_EDGE) and float(idle[-1]) == pytest.approx(TX_COMMON)


def test_netlist_source_names_the_extracted_cells():
    from gustrel.spice import netlist_source
    text = "* The cells of bench model\n* afe, extracted by Magic\n.subckt afe a b\n.ends\n* sampler\n.subckt sampler a\n.ends\n"
    assert netlist_source(text) == "extracted afe, other cells schematic"
    assert netlist_source("* rx_term\n.subckt rx_term a\n.ends\n") == "schematic"


# start of the run

def test_lane_starts_from_its_operating_point_with_the_front_end_powered(header):
    codes = lanedeck.LaneCodes(5, 10, [0] * 8)
    text, _ = lanedeck.lane_deck("channel.sp", "channel_long", [1, 0, 1], codes, VDD, 2e-9)
    assert f"Vvdd_afe vdd_afe 0 {VDD}" in text and f"Vvdd_term vdd_term 0 {VDD}" in text
    assert "Vvdd_pi vdd_pi 0 pwl(0 0 " in text and "Vvdd_dmx vdd_dmx 0 pwl(0 0 " in text
    assert ".nodeset v(xlane.afe_vafe)=" in text
    assert not any(line.startswith("tran") and "uic" in line for line in text.splitlines())
