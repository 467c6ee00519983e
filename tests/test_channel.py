import numpy as np
import pytest

from gustrel import channel as ch


def plain_line(resistance_dc=10.0, length=1.0):
    line = ch.LineType("plain", 50.0, 6.0e-9, resistance_dc, 0.0, 0.0)
    return ch.Channel("plain", (ch.Segment(line, length),), cell_delay=10e-12, section_delay=40e-12)


# Known answers

def test_series_resistance_loss_is_r_over_2z0():
    line_up = plain_line(resistance_dc=10.0, length=1.0)
    expected_db = 20 * np.log10(np.e) * 10.0 / (2 * 50.0)
    assert ch.insertion_loss_db(line_up, 10e9)[0] == pytest.approx(expected_db, rel=0.01)
    assert line_up.delay == pytest.approx(6.0e-9, rel=0.001)


def test_pulse_through_near_lossless_line():
    line_up = plain_line(resistance_dc=1e-3, length=0.1)
    time, voltage = ch.pulse_response(line_up, amplitude=0.8, start_time=100e-12)

    assert voltage.max() == pytest.approx(0.8, rel=0.01)
    above_half = time[voltage > 0.4]
    assert above_half[0] == pytest.approx(100e-12 + 40e-12 + 0.6e-9, abs=3e-12)
    assert above_half[-1] - above_half[0] == pytest.approx(ch.UNIT_INTERVAL, abs=3e-12)


def test_dielectric_loss_follows_frequency():
    line = ch.LineType("lossy", 50.0, 6.0e-9, 0.0, 0.0, 0.02)
    conductance = ch.shunt_admittance(line, [0.8e9, 1.6e9]).real
    assert conductance[1] == pytest.approx(2 * np.pi * 1.6e9 * line.capacitance * 0.02, rel=1e-6)
    assert conductance[1] / conductance[0] == pytest.approx(2.0, rel=0.05)


# Solved channels

@pytest.mark.parametrize("name", ["short", "long"])
def test_solved_lengths_give_target_loss(name):
    loss_db = ch.insertion_loss_db(ch.channel(name), ch.NYQUIST_FREQUENCY)[0]
    assert loss_db == pytest.approx(ch.TARGET_LOSS_DB[name], abs=0.05)


def test_long_channel_delay_and_loss_slope():
    short, long = ch.channel("short"), ch.channel("long")
    assert short.delay < long.delay < 8e-9
    low_loss_db = ch.insertion_loss_db(long, [100e6, 1.6e9, 3.2e9])
    assert np.all(np.diff(low_loss_db) > 0)


# Ladder against S21

def test_ladder_sides_are_identical():
    text = ch.ladder_netlist(ch.channel("short"))
    body = text[text.index(".subckt channel_short inp"):].splitlines()
    positive = [line.split()[-1] for line in body if line.startswith("Xp")]
    negative = [line.split()[-1] for line in body if line.startswith("Xn")]
    assert positive == negative and len(positive) > 0


@pytest.mark.parametrize("name", ["short", "long"])
def test_ladder_pulse_matches_s21(name):
    line_up = ch.channel(name)
    time, voltage = ch.pulse_response(line_up)
    peak = voltage.max()
    peak_time = time[np.argmax(voltage)]
    ladder_time, ladder_voltage = ch.ladder_pulse_response(line_up)

    assert ladder_voltage.max() == pytest.approx(peak, rel=0.03)
    _, expected = ch.cursors(time, voltage, peak_time, before=3, after=20)
    _, simulated = ch.cursors(ladder_time, ladder_voltage, peak_time, before=3, after=20)
    assert np.max(np.abs(simulated - expected)) < 0.02 * peak


@pytest.mark.parametrize("name", ["short", "long"])
def test_ladder_ac_loss(name):
    loss_db = ch.ladder_insertion_loss_db(ch.channel(name), [ch.NYQUIST_FREQUENCY])[0]
    assert loss_db == pytest.approx(ch.TARGET_LOSS_DB[name], abs=0.3)


# Bad input

def test_negative_length_is_refused():
    with pytest.raises(ValueError):
        ch.Segment(ch.BOARD, -0.1)


def test_unknown_channel_is_refused():
    with pytest.raises(ValueError):
        ch.channel("medium")


def test_missing_ngspice_output_is_an_error(tmp_path):
    with pytest.raises(ch.ChannelError):
        ch.read_wrdata(tmp_path / "pulse.txt", 2)


def test_garbled_ngspice_output_is_an_error(tmp_path):
    garbled = tmp_path / "pulse.txt"
    garbled.write_text("1e-12 0.5\n2e-12 nan\n")
    with pytest.raises(ch.ChannelError):
        ch.read_wrdata(garbled, 2)
    garbled.write_text("Error: no such vector v(outp)\n")
    with pytest.raises(ch.ChannelError):
        ch.read_wrdata(garbled, 2)
