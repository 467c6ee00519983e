import re

import numpy as np
import pytest

from gustrel import afe_char
from gustrel.char_common import CharacterisationError

# the sweep of afe_char.coupling_sweep: 100 kHz to 50 MHz, five points a decade
SWEEP = np.logspace(5, np.log10(5e7), 14)


def highpass(tau, frequency=SWEEP, gain=0.566, delay=60e-12):
    return afe_char.highpass_model(frequency, gain, 1 / (2 * np.pi * tau), delay)


@pytest.mark.parametrize("tau", [150e-9, 263e-9, 400e-9])
def test_one_pole_gives_back_its_tau(tau):
    fit = afe_char.fit_coupling(SWEEP, highpass(tau))
    assert fit["tau_s"] == pytest.approx(tau, rel=0.01)
    assert fit["mid_gain"] == pytest.approx(0.566, rel=0.01)
    assert fit["fit_error"] < 1e-3
    assert len(fit["frequency_hz"]) == len(fit["transfer"]) == SWEEP.size


def test_inverting_stages_and_small_ripple_still_fit():
    """The sign of the mid-band gain is free, and 0.3% of ripple stays within the tolerance."""
    ripple = 1 + 0.003 * np.sin(np.arange(SWEEP.size))
    fit = afe_char.fit_coupling(SWEEP, -highpass(200e-9) * ripple)
    assert fit["tau_s"] == pytest.approx(200e-9, rel=0.01) and fit["mid_gain"] < 0


@pytest.mark.parametrize("second", [1.0, 1 / 3, 1 / 100])
def test_two_poles_do_not_fit(second):
    """A second coupling pole at the first's frequency, a third of it, or a hundredth of it."""
    tau = 200e-9
    two = highpass(tau) * afe_char.highpass_model(SWEEP, 1.0, second / (2 * np.pi * tau), 0.0)
    with pytest.raises(CharacterisationError, match="does not fit"):
        afe_char.fit_coupling(SWEEP, two)


def test_garbage_does_not_fit():
    generator = np.random.default_rng(3)
    noise = generator.normal(size=SWEEP.size) + 1j * generator.normal(size=SWEEP.size)
    with pytest.raises(CharacterisationError):
        afe_char.fit_coupling(SWEEP, noise)


def test_too_few_points_fail():
    few = SWEEP[::3][:afe_char.COUPLING_MIN_POINTS - 1]
    with pytest.raises(CharacterisationError, match="points"):
        afe_char.fit_coupling(few, highpass(200e-9, few))


def test_pole_outside_the_sweep_fails():
    """A pole below the first point leaves only the band above it: tau is not measured."""
    with pytest.raises(CharacterisationError, match="end of a sweep"):
        afe_char.fit_coupling(SWEEP, highpass(5e-6))


@pytest.mark.parametrize("change", [
    lambda f, h: (f[::-1], h),
    lambda f, h: (f, h[:-1]),
    lambda f, h: (f, np.where(np.arange(h.size) == 4, np.nan, h)),
    lambda f, h: (f - f[0], h),
])
def test_garbled_sweep_fails(change):
    frequency, transfer = change(SWEEP.copy(), highpass(200e-9))
    with pytest.raises(CharacterisationError):
        afe_char.fit_coupling(frequency, transfer)


# Common mode's droop with swing

def test_droop_of_a_known_parabola():
    differential = np.linspace(-0.4, 0.4, 81)
    assert afe_char.common_mode_droop(differential, -0.23 * differential ** 2) == pytest.approx(0.23)
    assert afe_char.common_mode_droop(differential, -0.46 * differential ** 2) == pytest.approx(0.46)
    assert afe_char.common_mode_droop(differential, 0.1 * differential ** 2) == pytest.approx(-0.1)


@pytest.mark.parametrize("differential, shift", [(np.zeros(5), np.zeros(5)), (np.ones(5), np.full(5, np.nan)),
                                                 (np.ones(5), np.zeros(4))])
def test_droop_without_a_swing_fails(differential, shift):
    with pytest.raises(CharacterisationError):
        afe_char.common_mode_droop(differential, shift)


# compression at full swing

def test_compression_reads_a_tanh_level():
    linear = np.linspace(-1.2, 1.2, 401)
    level, fit_rms = afe_char.compression(linear, 0.5 * np.tanh(linear / 0.5))
    assert level == pytest.approx(0.5, rel=1e-3) and fit_rms < 1e-4


def test_an_expanding_wave_has_no_compression_level():
    linear = np.linspace(-0.4, 0.4, 401)
    level, fit_rms = afe_char.compression(linear, 1.27 * linear)
    assert level is None and fit_rms == pytest.approx(0.27 * np.sqrt(np.mean(linear ** 2)), rel=1e-6)


# AC deck with cal

def fake_sweeps(monkeypatch, skip=()):
    """Run the AC deck's control lines on its sources: each sweep gives code + 1 with cal
    low and 0.1 (code + 1) with cal high, flat over the grid."""
    def fake_run(folder, deck, text):
        levels = {}
        for line in text.splitlines():
            source = re.fullmatch(r"V(eq\d|cal) \S+ 0 (\S+)", line)
            altered = re.fullmatch(r"alter v(eq\d|cal) dc = (\S+)", line)
            written = re.fullmatch(r"wrdata (\S+) hr hi", line)
            if source or altered:
                name, level = (source or altered).groups()
                levels[name] = float(level)
            elif written and written.group(1) not in skip:
                code = sum(levels[f"eq{index}"] > 0.6 for index in range(1, 8))
                gain = (code + 1) * (0.1 if levels["cal"] > 0.6 else 1.0)
                frequency = afe_char.BASE_FREQUENCY * np.arange(1, afe_char.HARMONICS + 1)
                table = np.column_stack([frequency, np.full(frequency.size, gain), np.zeros(frequency.size)])
                np.savetxt(folder / written.group(1), table, header="frequency hr hi", comments="")
        log = folder / deck.replace(".sp", ".log")
        log.write_text("common_mode = 5.7e-01\n")
        return log
    monkeypatch.setattr(afe_char, "header_lines", lambda: "")
    monkeypatch.setattr(afe_char, "run_ngspice", fake_run)


def test_ac_deck_sweeps_every_code_and_cal_at_code_0(tmp_path, monkeypatch):
    fake_sweeps(monkeypatch)
    frequency, transfer, common_mode = afe_char.afe_transfer(tmp_path, 1.2)
    for code in afe_char.CODES:
        assert np.allclose(transfer[code], code + 1)
    assert np.allclose(transfer["cal"], 0.1)
    assert frequency.size == afe_char.HARMONICS and common_mode == pytest.approx(0.57)


def test_ac_deck_without_its_cal_sweep_fails(tmp_path, monkeypatch):
    fake_sweeps(monkeypatch, skip=("afe_cal.txt",))
    with pytest.raises(CharacterisationError, match="afe_cal.txt"):
        afe_char.afe_transfer(tmp_path, 1.2)


def test_front_end_holds_cal_low_on_a_source_that_the_deck_can_alter():
    lines = afe_char.front_end_lines(1.2, 0, [])
    assert "Vcal cal 0 0" in lines
    afe = next(line for line in lines if line.startswith("Xafe "))
    assert afe.split()[12] == "cal"
