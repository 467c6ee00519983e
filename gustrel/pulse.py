"""Pulse response at the sampler input: transmitter, channel S21 and the characterised AFE."""

import functools
from dataclasses import dataclass

import numpy as np
import scipy.signal

from gustrel import channel as channel_model

UNIT_INTERVAL = 312.5e-12
CLOCK_PERIOD = 4 * UNIT_INTERVAL

# Bench transmitter: 800 mVppd into 100 ohm, so +-0.8 V differential open circuit
TX_LEVEL = 0.8
TX_EDGE = 80e-12
TX_PAD_CAPACITANCE = 200e-15
TX_PAD_RESISTANCE = 25.0  # 50 ohm source in parallel with the 50 ohm line, per side

SAMPLES_PER_UI = 128
# FFT grid of the response with the coupling pole divided out. The long channel's tail
# still holds about 0.03 mV a cursor at 256 UI, and a shorter grid wraps it round into
# the span.
DC_GRID_UI = 4096
WINDOW_UI = {False: 256, True: 4096}
EQ_CODES = range(8)
# Key of the AFE's response with cal asserted at code 0, beside the equaliser codes
CAL = "cal"
TAPER_START = 0.7


class CharacterisationError(ValueError):
    """A characterisation is missing a field or holds one that cannot be used."""


@dataclass(frozen=True)
class PulseResponse:
    """Sampler input for one +1 symbol of 1 UI whose far-end edge starts at time 0.

    A sequence of symbols a_n (+1 for a one, -1 for a zero, 0 for the idle line)
    gives v(t) = sum of a_n p(t - n UI). eq_code is the equaliser code, or CAL for the
    calibration path.
    """

    time_step: float
    voltage: np.ndarray
    coupling_tau: float | None
    eq_code: int

    @property
    def time(self):
        return np.arange(self.voltage.size) * self.time_step

    @property
    def duration(self):
        return self.voltage.size * self.time_step

    def __call__(self, time):
        return np.interp(time, self.time, self.voltage, left=0.0, right=0.0)

    @property
    def peak_time(self):
        return float(np.argmax(self.voltage) * self.time_step)

    @property
    def dc_level(self):
        """Settled sampler input for a long run of +1 symbols."""
        return float(self.voltage.sum() * self.time_step / UNIT_INTERVAL)

    def cursors(self, main_time, before=3, after=None):
        """Samples at 1 UI spacing from cursor -before up to the end of the response."""
        if after is None:
            after = int((self.duration - main_time) / UNIT_INTERVAL)
        offsets = np.arange(-before, after + 1)
        return offsets, self(main_time + offsets * UNIT_INTERVAL)

    def truncated(self, fraction=1e-4):
        """The response cut where it stays below fraction of its peak; a response of zeros keeps one UI."""
        large = np.flatnonzero(np.abs(self.voltage) > fraction * np.abs(self.voltage).max())
        last = large[-1] if large.size else 0
        end = min(self.voltage.size, last + SAMPLES_PER_UI + 1)
        return PulseResponse(self.time_step, self.voltage[:end].copy(), self.coupling_tau, self.eq_code)


# Characterisation fields

def _array(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise CharacterisationError(f"{name} is not numeric") from error
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise CharacterisationError(f"{name} is empty or not finite")
    return array


def _field(characterisation, *keys):
    value = characterisation
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise CharacterisationError(f"characterisation has no {'/'.join(keys)}")
        value = value[key]
    return value


def _per_code(value, eq_code, name, codes=None):
    """A figure given once for every code, or as a table keyed by the measured codes
    and taken linearly between them (held beyond the end codes)."""
    if not isinstance(value, dict):
        return float(_array(value, name))
    table = {}
    for key, entry in value.items():
        try:
            table[int(key)] = float(_array(entry, name))
        except (TypeError, ValueError) as error:
            raise CharacterisationError(f"{name} has an unreadable entry {key!r}") from error
    if codes is not None and sorted(table) != sorted(int(code) for code in codes):
        raise CharacterisationError(f"{name} is not given at every measured code {list(codes)}")
    if not table:
        raise CharacterisationError(f"{name} is empty")
    if eq_code in table:
        return table[eq_code]
    if codes is None:
        raise CharacterisationError(f"{name} has no entry for code {eq_code}")
    measured = sorted(table)
    return float(np.interp(eq_code, measured, [table[code] for code in measured]))


def sweep_frequency(characterisation):
    frequency = _array(_field(characterisation, "frequency_hz"), "frequency_hz")
    if frequency.ndim != 1 or frequency.size < 8 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise CharacterisationError("frequency_hz must rise from a positive first point")
    return frequency


def afe_transfer(characterisation, eq_code):
    """Measured AFE transfer at the sweep points as complex numbers, for an equaliser code
    (afe_transfer) or for CAL (afe_cal_transfer)."""
    frequency = sweep_frequency(characterisation)
    if isinstance(eq_code, str) and eq_code == CAL:
        name = "afe_cal_transfer"
        raw = _field(characterisation, name)
    else:
        values = _field(characterisation, "afe_transfer")
        key = str(eq_code) if str(eq_code) in values else eq_code
        if key not in values:
            raise CharacterisationError(f"afe_transfer has no code {eq_code}")
        name = f"afe_transfer {eq_code}"
        raw = values[key]
    if np.iscomplexobj(raw):
        transfer = np.asarray(raw, dtype=complex)
    else:
        pairs = _array(raw, name)
        if pairs.ndim != 2 or pairs.shape[1] != 2:
            raise CharacterisationError(f"{name} must hold [re, im] pairs")
        transfer = pairs[:, 0] + 1j * pairs[:, 1]
    if transfer.shape != frequency.shape or not np.all(np.isfinite(transfer)):
        raise CharacterisationError(f"{name} has {transfer.size} points for {frequency.size} frequencies")
    return frequency, transfer


def coupling_tau(characterisation):
    """The coupling's time constant, which the characterisation measures with an AC sweep
    down to 100 kHz (afe_char.coupling_sweep). There is no default: a characterisation made
    before that sweep existed must be made again, and a test characterisation passes its own.
    """
    if "afe_coupling_tau_s" not in characterisation:
        made_by = characterisation.get("generator", "its maker")
        raise CharacterisationError(f"characterisation has no afe_coupling_tau_s (made by {made_by}): "
                                    "run the characterisation again, which measures it")
    tau = float(_array(characterisation["afe_coupling_tau_s"], "afe_coupling_tau_s"))
    if tau <= 0:
        raise CharacterisationError("afe_coupling_tau_s must be positive")
    return tau


def coupling_highpass(frequency, tau):
    s_tau = 2j * np.pi * np.asarray(frequency) * tau
    return s_tau / (1 + s_tau)


def large_signal(characterisation, eq_code):
    """Saturation level (V) and extra delay (s) of the AFE at full swing, for one code.

    The AFE output follows level * tanh(linear / level), fitted from a full-swing
    transient at the measured codes; the extra delay is the full-swing delay less the
    small-signal one. A code at which the full swing did not compress is recorded with
    no level, and its level is infinite: between codes the inverse level is interpolated.
    """
    table = _field(characterisation, "afe_large_signal")
    codes = _array(_field(table, "codes"), "afe_large_signal codes").astype(int).ravel()
    if codes.size == 0 or np.any((codes < 0) | (codes > 7)):
        raise CharacterisationError("afe_large_signal codes must lie in 0..7")
    levels = _field(table, "compression", "tanh_level_mv")
    if not isinstance(levels, dict):
        raise CharacterisationError("tanh_level_mv must be given per measured code")
    inverse = {}
    for key, value in levels.items():
        if value is None:
            inverse[key] = 0.0
        else:
            level_mv = float(_array(value, "tanh_level_mv"))
            if not level_mv > 0:
                raise CharacterisationError(f"saturation level {level_mv} mV at code {key} is not positive")
            inverse[key] = 1e3 / level_mv
    per_volt = _per_code(inverse, eq_code, "tanh_level_mv", codes)
    delay = _per_code(_field(table, "excess_delay_ps"), eq_code, "excess_delay_ps", codes) * 1e-12
    if not 0 <= per_volt < 20:
        raise CharacterisationError(f"saturation level {1 / per_volt} V at code {eq_code} is not an AFE output swing")
    if abs(delay) > 200e-12:
        raise CharacterisationError(f"extra delay {delay} s at code {eq_code} is not a large-signal delay")
    return (np.inf if per_volt == 0 else 1 / per_volt), delay


# Transfer on an FFT grid

def _afe_on_grid(characterisation, eq_code, frequency, tau):
    """AFE transfer without the coupling pole, interpolated onto the grid.

    Magnitude and unwrapped phase are interpolated separately. Below the first sweep
    point the magnitude is held and the phase runs linearly to its DC value (a whole
    multiple of pi). Above the last point the transfer is taken as zero.
    """
    sweep, transfer = afe_transfer(characterisation, eq_code)
    direct = transfer / coupling_highpass(sweep, tau)
    magnitude = np.abs(direct)
    phase = np.unwrap(np.angle(direct))

    fit = np.polyfit(sweep[:4], phase[:4], 1)
    dc_phase = np.pi * np.round(fit[1] / np.pi)

    result = np.zeros(frequency.size, dtype=complex)
    inside = (frequency >= sweep[0]) & (frequency <= sweep[-1])
    result[inside] = (np.interp(frequency[inside], sweep, magnitude)
                      * np.exp(1j * np.interp(frequency[inside], sweep, phase)))
    below = frequency < sweep[0]
    slope = (phase[0] - dc_phase) / sweep[0]
    result[below] = magnitude[0] * np.exp(1j * (dc_phase + slope * frequency[below]))

    # Roll the top of the sweep off smoothly. A hard stop at the last point rings
    # across the whole window, and the ringing adds up in a peak-distortion sum.
    start = TAPER_START * sweep[-1]
    top = (frequency > start) & inside
    result[top] *= 0.5 * (1 + np.cos(np.pi * (frequency[top] - start) / (sweep[-1] - start)))
    return result


@functools.lru_cache(maxsize=16)
def _channel_on_grid(name, count, time_step, highest):
    frequency = np.fft.rfftfreq(count, time_step)
    transfer = np.zeros(frequency.size, dtype=complex)
    band = (frequency > 0) & (frequency <= highest)
    line = channel_model.channel(name)
    transfer[band] = channel_model.s21(line, frequency[band])
    transfer[0] = channel_model.s21(line, frequency[1] / 1000)[0].real
    transfer.setflags(write=False)
    return transfer


def transmitter_spectrum(frequency):
    """Open-circuit +1 symbol: TX_LEVEL for 1 UI with linear edges, the first starting at 0.

    The pad capacitance against the source and the line gives one pole at 25 ohm x 200 fF.
    """
    frequency = np.asarray(frequency, dtype=float)
    shape = UNIT_INTERVAL * np.sinc(frequency * UNIT_INTERVAL) * np.sinc(frequency * TX_EDGE)
    delay = np.exp(-1j * np.pi * frequency * (UNIT_INTERVAL + TX_EDGE))
    pad = 1 / (1 + 2j * np.pi * frequency * TX_PAD_RESISTANCE * TX_PAD_CAPACITANCE)
    return TX_LEVEL * shape * delay * pad


def pulse_response(characterisation, channel, eq_code, coupling=False, large_swing=None,
                   samples_per_ui=SAMPLES_PER_UI, window_ui=None, grid_ui=None):
    """Pulse response at the sampler input for one equaliser code, or for CAL through the
    AFE with cal asserted at code 0.

    channel is "long" or "short". With coupling False the AC coupling pole is divided
    out of the measured transfer (the peak-distortion view); with coupling True it is
    put back with the characterisation's time constant, and the window is long enough
    for its tail. large_swing applies the AFE's extra delay at full swing (its saturation is
    applied to the summed signal by the front end); by
    default it is applied on the short channel only, which drives the AFE hard. The
    calibration path has no large-signal figures, and its leak is small.

    The FFT grid is grid_ui long (window_ui unless given, and never shorter) and the
    response is its first window_ui. The grid is periodic, so a response longer than the
    grid wraps round into its start.
    """
    cal = isinstance(eq_code, str) and eq_code == CAL
    if not cal and eq_code not in EQ_CODES:
        raise CharacterisationError(f"equaliser code {eq_code} is outside 0..7")
    if large_swing is None:
        large_swing = channel == "short" and not cal
    if large_swing and cal:
        raise ValueError("the calibration path has no large-signal delay")
    if window_ui is None:
        window_ui = WINDOW_UI[bool(coupling)]
    grid_ui = window_ui if grid_ui is None else grid_ui
    if grid_ui < window_ui:
        raise ValueError(f"a grid of {grid_ui} UI cannot hold a window of {window_ui} UI")
    count = int(grid_ui * samples_per_ui)
    time_step = UNIT_INTERVAL / samples_per_ui
    frequency = np.fft.rfftfreq(count, time_step)
    highest = sweep_frequency(characterisation)[-1]
    tau = coupling_tau(characterisation)

    transfer = _afe_on_grid(characterisation, eq_code, frequency, tau)
    transfer = transfer * _channel_on_grid(channel, count, time_step, highest)
    if coupling:
        transfer[1:] *= coupling_highpass(frequency[1:], tau)
        transfer[0] = 0
    if large_swing:
        _, delay = large_signal(characterisation, eq_code)
        transfer = transfer * np.exp(-2j * np.pi * frequency * delay)

    voltage = np.fft.irfft(transfer * transmitter_spectrum(frequency), count) / time_step
    voltage = voltage[:int(window_ui * samples_per_ui)].copy()
    return PulseResponse(time_step, voltage, tau if coupling else None, eq_code)


def symbols(bits):
    return 2.0 * np.asarray(bits, dtype=float) - 1.0


def wander(levels, tau, dc_level, unit=UNIT_INTERVAL):
    """Baseline shift that the coupling takes out, per symbol: a first-order low pass
    of the symbols times the DC-coupled settled level.

    Subtracted from the DC-coupled sum it gives the coupled signal, to within the
    pulse's length over tau.
    """
    decay = np.exp(-unit / tau)
    levels = np.asarray(levels, dtype=float)
    return scipy.signal.lfilter([1 - decay], [1, -decay], levels) * dc_level


def settled_wander(bits, tau, dc_level, unit=UNIT_INTERVAL):
    """The coupling's baseline shift per bit of one period of a pattern that has repeated
    for long enough (12 tau) to settle."""
    bits = np.asarray(bits)
    repeats = int(np.ceil(12 * tau / unit / bits.size)) + 1
    return wander(np.tile(symbols(bits), repeats), tau, dc_level, unit)[-bits.size:]
