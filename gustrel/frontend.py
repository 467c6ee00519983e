"""Bit-level front end: the samplers' data and edge decisions for the logic, 16 UI a call."""

import numpy as np

from gustrel import prbs, pulse
from gustrel.pulse import CLOCK_PERIOD, UNIT_INTERVAL, CharacterisationError
from gustrel.timebase import CLOCK_ORIGIN

PI_STEPS = 64
TRIM_LIMIT = 63
SAMPLERS = 8
HALF_WORD = 16
PATTERNS = ("prbs7", "zeros", "inverted")

# The voltage budget's share for noise, 30 mV at 14 sigma; the model itself uses the
# sampler's measured figure from the characterisation
NOISE_BUDGET_MV_RMS = 30.0 / 14


def sampler_noise_mv(characterisation):
    """The sampler's input-referred noise in mV rms, as its characterisation measured it."""
    sampler = characterisation.get("sampler") if isinstance(characterisation, dict) else None
    value = sampler.get("noise_mv_rms") if isinstance(sampler, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value) or value <= 0:
        raise CharacterisationError(f"the sampler's noise_mv_rms is missing or not a positive number ({value!r})")
    return float(value)


def pi_latency_bits(characterisation):
    """Bits from a code change at the logic to the first bit that samples at the new code."""
    pi = characterisation.get("pi") if isinstance(characterisation, dict) else None
    value = pi.get("latency_ps") if isinstance(pi, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value) or value < 0:
        raise CharacterisationError(f"the pi's latency_ps is missing or not a number of ps ({value!r})")
    return int(np.ceil(value * 1e-12 / UNIT_INTERVAL))


class PhaseTable:
    """Time of ph0's rising edge (or ph1's, with key odd_phase_ps) after the I clock's
    reference, against the interpolator code, wrapped codes included.

    Codes between measured ones are interpolated. The code is taken unwrapped, so 64
    is code 0 one clock period later, and the phase never jumps at the wrap.
    """

    def __init__(self, characterisation, key="phase_ps"):
        table = characterisation.get("pi") if isinstance(characterisation, dict) else None
        if not isinstance(table, dict) or "code" not in table or key not in table:
            raise CharacterisationError(f"characterisation has no pi code and {key} table")
        codes = np.asarray(table["code"], dtype=float)
        phases = np.asarray(table[key], dtype=float)
        if codes.ndim != 1 or codes.shape != phases.shape or codes.size < 2:
            raise CharacterisationError(f"pi code and {key} must be equal lists of two or more")
        if not (np.all(np.isfinite(phases)) and np.all(codes == np.round(codes))):
            raise CharacterisationError("pi table holds a non-integer code or a non-finite phase")
        if np.any((codes < 0) | (codes >= PI_STEPS)) or np.unique(codes).size != codes.size:
            raise CharacterisationError("pi codes must be distinct and within 0..63")

        order = np.argsort(codes)
        codes, phases = codes[order], phases[order]
        period_ps = CLOCK_PERIOD * 1e12
        steps = np.diff(np.append(phases, phases[0] + period_ps))
        steps = steps % period_ps
        if not np.isclose(steps.sum(), period_ps, atol=1e-6) or np.any(steps <= 0):
            raise CharacterisationError("pi phase does not rise with the code once around the period")
        self.codes = np.append(codes, codes[0] + PI_STEPS)
        self.phases_ps = phases[0] + np.concatenate([[0.0], np.cumsum(steps)])

    def phase(self, code):
        """Seconds from the receiver's period start to ph0's rising edge at an unwrapped code."""
        code = np.asarray(code, dtype=float)
        turns = np.floor((code - self.codes[0]) / PI_STEPS)
        inside = code - turns * PI_STEPS
        phase_ps = np.interp(inside, self.codes, self.phases_ps) + turns * CLOCK_PERIOD * 1e12
        return phase_ps * 1e-12


class ThresholdTable:
    """Sampler threshold against its trim code, in mV, zero at trim 0."""

    def __init__(self, sampler):
        table = sampler.get("trim_mv")
        if table is not None:
            table = np.asarray(table, dtype=float)
            if table.ndim == 2 and table.shape[1] == 2:
                order = np.argsort(table[:, 0])
                codes = np.arange(-TRIM_LIMIT, TRIM_LIMIT + 1)
                table = np.interp(codes, table[order, 0], table[order, 1])
            if table.shape != (2 * TRIM_LIMIT + 1,) or not np.all(np.isfinite(table)):
                raise CharacterisationError("trim_mv must give 127 thresholds for trims -63..63")
            # A falling table is kept as measured (a DAC wired with its sign reversed), so
            # that the logic's calibration meets it as the lane would.
            steps = np.diff(table)
            if not (np.all(steps > 0) or np.all(steps < 0)):
                raise CharacterisationError("trim_mv must be monotonic in the trim code")
        else:
            step = sampler.get("trim_step_mv")
            if step is None or not np.isfinite(step) or step <= 0:
                raise CharacterisationError("sampler needs trim_mv or a positive trim_step_mv")
            table = float(step) * np.arange(-TRIM_LIMIT, TRIM_LIMIT + 1)
        self.table_mv = table - table[TRIM_LIMIT]

    def __call__(self, trims):
        trims = np.asarray(trims)
        if np.any(np.abs(trims) > TRIM_LIMIT):
            raise ValueError(f"trims must lie within -63..63, got {trims}")
        return self.table_mv[trims.astype(int) + TRIM_LIMIT]

    @property
    def reach_mv(self):
        return float(np.abs(self.table_mv).max())


def pattern_period(pattern):
    """One period of the far end's repeating pattern."""
    if pattern == "prbs7":
        return prbs.prbs7(prbs.PERIOD)
    if pattern == "inverted":
        return 1 - prbs.prbs7(prbs.PERIOD)
    if pattern == "zeros":
        return np.zeros(1, dtype=np.uint8)
    raise ValueError(f"unknown pattern {pattern!r}, expected one of {PATTERNS}")


class FrontEnd:
    """Far-end pattern through the channel, the AFE and eight samplers.

    The far end has sent its pattern for long before the first call, so the AC
    coupling has settled. Each call of half_word advances the receiver by 16 UI
    (four 800 MHz periods). pulses may map equaliser codes, and pulse.CAL for the
    calibration path, to PulseResponse objects in place of the characterised ones.
    pad_open = (sampler, "upper" or "lower") widens that sampler's eye on one side
    past the reach of its trim DAC. With cal asserted the samplers see the far end's
    bits through the calibration path (afe_cal_transfer). With cal_sees_afe_offset
    False, the AFE's offset is not seen in calibration.
    """

    def __init__(self, characterisation, channel="long", seed=1, ppm=0.0, noise_mv_rms=None,
                 sampler_offset_mv=None, afe_offset_mv=0.0, pattern="prbs7", pad_open=None,
                 pulses=None, cal_sees_afe_offset=True):
        if channel not in ("long", "short"):
            raise ValueError(f"channel must be long or short, not {channel!r}")
        self.characterisation = characterisation
        self.channel = channel
        self.ppm = float(ppm)
        self.noise_mv_rms = sampler_noise_mv(characterisation) if noise_mv_rms is None else float(noise_mv_rms)
        self.afe_offset_mv = float(afe_offset_mv)
        self.cal_sees_afe_offset = cal_sees_afe_offset
        self.pattern = pattern
        self.period_bits = pattern_period(pattern)
        self.rng = np.random.default_rng(seed)

        sampler = characterisation.get("sampler") if isinstance(characterisation, dict) else None
        if not isinstance(sampler, dict) or "aperture_ps" not in sampler:
            raise CharacterisationError("characterisation has no sampler aperture_ps")
        self.aperture = float(sampler["aperture_ps"]) * 1e-12
        self.threshold = ThresholdTable(sampler)
        self.phase_table = PhaseTable(characterisation)
        self.edge_table = PhaseTable(characterisation, "odd_phase_ps")
        self.pi_latency_bits = pi_latency_bits(characterisation)
        codes = np.arange(PI_STEPS)
        lead = (self.edge_table.phase(codes) - self.phase_table.phase(codes)) % CLOCK_PERIOD
        if np.any(lead <= 0) or np.any(lead >= UNIT_INTERVAL):
            raise CharacterisationError("ph1 does not fall between ph0 and ph2 at every code")

        offsets = np.zeros(SAMPLERS) if sampler_offset_mv is None else np.asarray(sampler_offset_mv, dtype=float)
        if offsets.shape != (SAMPLERS,):
            raise ValueError("sampler_offset_mv needs one value per sampler (d0..d3, e0..e3)")
        self.sampler_offset_mv = offsets + float(sampler.get("offset_mv", 0.0))

        self.pad_open = None
        if pad_open is not None:
            index, side = pad_open
            if index not in range(SAMPLERS) or side not in ("upper", "lower"):
                raise ValueError("pad_open is (sampler 0..7, 'upper' or 'lower')")
            self.pad_open = (index, 1.0 if side == "upper" else -1.0)

        self.large_swing = channel == "short"
        self._pulses = dict(pulses) if pulses is not None else {}
        self._wander = {}
        self.calls = 0
        self.highest_bit = -1
        self._unwrapped_code = None
        self._codes = []

    # far end

    def bits(self, indices):
        return self.period_bits[np.asarray(indices) % self.period_bits.size]

    @property
    def sent_bits(self):
        """Far-end bits 0 up to the latest one that reached a sampler."""
        return self.bits(np.arange(self.highest_bit + 1))

    def pulse(self, eq_code):
        """Pulse response at an equaliser code, or at pulse.CAL through the calibration path."""
        if eq_code not in self._pulses:
            response = pulse.pulse_response(self.characterisation, self.channel, eq_code, coupling=False,
                                            window_ui=pulse.DC_GRID_UI)
            self._pulses[eq_code] = response.truncated(3e-4)
        return self._pulses[eq_code]

    def wander(self, eq_code):
        """Periodic baseline shift per far-end bit, and the bits it lags the symbols."""
        if eq_code not in self._wander:
            response = self.pulse(eq_code)
            tau = pulse.coupling_tau(self.characterisation)
            shift = pulse.settled_wander(self.period_bits, tau, response.dc_level)
            # The lag is taken at the largest sample of either sign, because the
            # calibration path's leak may invert.
            main = np.argmax(np.abs(response.voltage)) * response.time_step
            self._wander[eq_code] = (shift, int(round(main / UNIT_INTERVAL)))
        return self._wander[eq_code]

    # receiver

    def _code_step(self, code):
        if code not in range(PI_STEPS):
            raise ValueError(f"interpolator code {code} is outside 0..63")
        if self._unwrapped_code is None:
            self._unwrapped_code = code
        else:
            previous = self._unwrapped_code % PI_STEPS
            self._unwrapped_code += (code - previous + PI_STEPS // 2) % PI_STEPS - PI_STEPS // 2
        return self._unwrapped_code

    def signal(self, times, eq_code):
        """Differential sampler input in volts at receiver times, far-end bits by index.

        eq_code may be pulse.CAL, whose leak stays linear on either channel.
        """
        response = self.pulse(eq_code)
        bit_time = UNIT_INTERVAL / (1 + self.ppm * 1e-6)
        position = np.asarray(times) / bit_time
        latest = np.floor(position).astype(np.int64)
        cursors = int(np.ceil(response.duration / bit_time)) + 1
        back = np.arange(cursors)
        offsets = (position - latest)[:, None] * bit_time + back[None, :] * bit_time
        indices = latest[:, None] - back[None, :]
        summed = np.sum(pulse.symbols(self.bits(indices)) * response(offsets), axis=1)

        shift, lag = self.wander(eq_code)
        self.highest_bit = max(self.highest_bit, int(latest.max()))
        linear = summed - shift[(latest - lag) % shift.size]
        if not self.large_swing or eq_code == pulse.CAL:
            return linear
        level, _ = pulse.large_signal(self.characterisation, eq_code)
        return linear if np.isinf(level) else level * np.tanh(linear / level)

    def _bit_codes(self, code):
        """The unwrapped code that each bit of this half word samples with.

        A new code reaches the sampling clocks pi_latency_bits after the half word in
        which the logic sets it, through the interpolator's registers, so the bits
        before that still sample at the code before it.
        """
        first = self.calls * HALF_WORD
        if not self._codes or self._codes[-1][1] != code:
            self._codes.append((first + self.pi_latency_bits, code))
        bits = first + np.arange(HALF_WORD)
        codes = np.full(HALF_WORD, self._codes[0][1], dtype=float)
        for effective, later in self._codes[1:]:
            codes[bits >= effective] = later
        while len(self._codes) > 1 and self._codes[1][0] <= first:
            self._codes.pop(0)
        return bits, codes

    def half_word(self, eq_code, pi_code, trims, cal=False):
        """Sixteen data and sixteen edge decisions as uint8, earliest bit first."""
        trims = np.asarray(trims)
        if trims.shape != (SAMPLERS,):
            raise ValueError("trims needs one value per sampler (d0..d3, e0..e3)")
        threshold_mv = self.threshold(trims)
        bits, codes = self._bit_codes(self._code_step(int(pi_code)))

        phase = self.phase_table.phase(codes)
        data_times = CLOCK_ORIGIN + bits * UNIT_INTERVAL + phase + self.aperture
        lead = (self.edge_table.phase(codes) - phase) % CLOCK_PERIOD
        times = np.concatenate([data_times, data_times + lead])
        samplers = np.concatenate([np.arange(HALF_WORD) % 4, 4 + np.arange(HALF_WORD) % 4])

        if cal:
            signal_mv = self.signal(times, pulse.CAL) * 1e3
        else:
            signal_mv = self.signal(times, eq_code) * 1e3
            if self.pad_open is not None:
                index, side = self.pad_open
                pushed = (samplers == index) & (np.sign(signal_mv) == side)
                signal_mv[pushed] += side * self.threshold.reach_mv

        afe_mv = self.afe_offset_mv if (not cal or self.cal_sees_afe_offset) else 0.0
        noise_mv = self.rng.normal(0.0, self.noise_mv_rms, times.size) if self.noise_mv_rms > 0 else 0.0
        value_mv = signal_mv + noise_mv + self.sampler_offset_mv[samplers] + afe_mv - threshold_mv[samplers]

        self.calls += 1
        decisions = (value_mv > 0).astype(np.uint8)
        return decisions[:HALF_WORD], decisions[HALF_WORD:]
