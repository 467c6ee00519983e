# Lane model

The model predicts what the samplers see from the block characterisation of one corner. It builds a pulse response at the sampler input for each equaliser code and each channel, and three things use it: the bit-level front end that the logic bench closes its loops around, the peak-distortion eye with its voltage and timing budgets, and the linearised CDR model that gives jitter transfer and jitter tolerance. Everything is numpy, scipy and scikit-rf, and nothing in it runs ngspice.

## Pulse response

`gustrel.pulse.pulse_response` multiplies four spectra on an FFT grid of 128 points a UI:

| Factor | Source |
|---|---|
| Transmitter | 1 UI at 0.8 V differential open circuit (800 mVppd into 100 ohm), 80 ps linear edges, one pole of 25 ohm x 200 fF for its pad |
| Channel | `channel.s21` of the named channel, 50 ohm ports |
| AFE | `afe_transfer` of the characterisation at the code, which holds the termination, the coupling and the eight real sampler loads |
| Large swing | on the short channel, `afe_large_signal` gives a gain ratio and an extra delay per code |

The AFE sweep is interpolated in magnitude and unwrapped phase. Below its first point the magnitude is held and the phase runs linearly to its DC value, and above the last point the transfer rolls off over the top 30% of the sweep with a raised cosine. A hard stop there rings across the whole window, and that ringing adds up in a peak-distortion sum.

The result is the response to one +1 symbol whose far-end edge starts at time 0, so a bit sequence gives

    v(t) = sum over n of a(n) p(t - n UI),  a(n) = +1 for a one, -1 for a zero, 0 on the idle line

With the coupling in, every response sums to zero over its window (DR8). We therefore keep two views. The peak-distortion eye and the CDR use the response with the coupling pole divided out, and the agreement eye uses the response with it put back. The coupling time constant comes from `afe_coupling_tau_s` in the characterisation where it is given, and is otherwise taken as 150 ns, the cell's design value.

## Front end

`FrontEnd.half_word(eq_code, pi_code, trims, cal)` returns 16 data and 16 edge decisions in `dout`/`eout` order. Data bit i of call c is sampled at receiver time

    t = (16 c + i) UI + phase(pi_code) + aperture

and edge bit i half a UI later. The phase comes from the characterisation's `pi` table, interpolated between measured codes. The code is tracked unwrapped, so a step from 63 to 0 is one step later and never a jump back by a clock period. The far end's bit time is UI / (1 + ppm 1e-6), so a positive offset makes the samples drift later through the bits and the edge votes turn late.

The sampler input is the DC-coupled pulse sum minus a baseline wander, which is a first-order low pass (the coupling tau) of the symbols times the response's settled level. This equals the coupled response to within the pulse's length over tau, which the tests check against a direct sum over the coupled response. The far end is taken to have sent its pattern for long before the first call. After a long run of zeros the coupled line therefore sits at 0 V, so only offsets and noise decide.

Each decision is `value > 0`, where

    value = signal + noise + sampler offset + AFE offset - threshold(trim)

| Term | Source |
|---|---|
| noise | seeded Gaussian, `noise_mv_rms` (default 30/14 = 2.14 mV) |
| sampler offset | `sampler_offset_mv[k]` plus the characterisation's `offset_mv`; positive favours ones |
| AFE offset | `afe_offset_mv`, common to all eight samplers |
| threshold | `trim_mv` relative to its trim-0 entry, or trim x `trim_step_mv`; a higher trim makes ones rarer |

With `cal` asserted the signal is zero. The AFE's offset is still seen, because calibration mutes the AFE's first stage. `cal_sees_afe_offset=False` gives the older behaviour where the samplers' inputs are shorted. `pad_open=(k, "upper")` pushes sampler k's ones past the reach of its trim DAC (and `"lower"` its zeros), so a threshold search ends at the DAC end on that side. `sent_bits` holds the far-end bits up to the latest one sampled.

## Peak distortion and budgets

The eye height at a sampling time t is

    eye_height = 2 (p(t) - sum over k != 0 of |p(t + k UI)|)

scanned in 1 ps steps over one UI each side of the peak. The voltage budget at an estimated 1e-12 takes off

| Item | Value |
|---|---|
| Residual offset after centring | 12 mV, counted twice because the worse side of a centred threshold sets the margin |
| Sensitivity | `sensitivity_mv` of the characterisation (5 mV in the plan) |
| Wander | peak-to-peak of the wander term over a settled PRBS7 pattern |
| Noise | 14 sigma (7 each side) of `noise_mv_rms` |

The horizontal opening W is the contiguous range of sampling times around the best one where the eye clears this budget, less 14 sigma of random jitter. The static sampling error e is the interpolator INL that data and edge phases do not share, plus the phase spacing error and the aperture mismatch. We take the INL term as half the largest INL difference between codes a quarter period apart, because an edge phase is the blend of two data phases. The phase spacing error (6 ps, from `dr34_pi_phases` at tt) and the aperture mismatch (3 ps) are used unless the characterisation gives `pi/phase_spacing_ps` or `sampler/aperture_mismatch_ps`.

`pda.prbs_eye(response, bits, window, sampling_phase)` is the agreement eye. It sums the coupled response over exactly the bits sent, with the idle line before bit 0, samples bit n at n UI + sampling_phase over the window, and returns the lowest one less the highest zero.

## CDR

The phase detector follows the logic. Votes are taken on symmetric transitions only (16 in a PRBS7 period, so 4.03 per 32-bit cycle), and a vote is +1 when the clock is early. For each of those transitions we find where the settled PRBS7 waveform crosses zero near its edge sample. Each crossing is spread by a Gaussian of

    sigma_t = sqrt((noise / edge slope)^2 + random jitter^2)

and the loop settles at the median crossing, where early and late votes balance. The bang-bang gain is the slope of the mean vote there, twice the crossing density, so it falls as ISI spreads the crossings. Two clusters of crossings with a gap between them give a dead zone with nearly no gain.

The loop runs once per 10 ns clk100 cycle. With V the vote sum of a cycle, the code moves by V / 2^kp_shift plus the running sum of V over 2^ki_shift, latency cycles after the edge samples were taken:

    L(z) = N Kbb step (2^-kp + 2^-ki / (1 - z^-1)) z^-latency / (1 - z^-1)

with N the votes per cycle, Kbb the gain per second and step 19.53 ps. The jitter transfer is L / (1 + L). The limit cycle is about latency + 1 cycles of movement, so `kp_shift_for_dither` picks the smallest Kp shift that keeps it within one step. Jitter tolerance at frequency f is the high-frequency margin A over |1 / (1 + L)|, held below A plus what one step a cycle can follow.

`cdr.jtol_hf_uipp` gives A = W - 2e - d at an estimated 1e-12 with d one step. The distance between the CDR's lock point and the centre of the open window is added to e, because the loop samples where the votes balance. The result carries the noise and random jitter that it assumed, so a bench can print them beside the figure.

## Assumptions

| Quantity | Assumed | Why |
|---|---|---|
| Input-referred noise | 2.14 mV rms, Gaussian, independent per sample | 14 sigma is the 30 mV of the voltage budget; ngspice's devices are silent in transient |
| Random jitter | 1 ps rms at each sampler | the bench clocks are ideal sources behind 50 ohm, so no simulation gives a figure |
| Coupling tau | characterisation, else 150 ns | the cell's design value |
| Far end | settled pattern, no jitter beyond the random term | the lane's own far end idles at 0 V before its bits, which `prbs_eye` follows |

A bit error rate from this model is an estimate from Gaussian tails. It is not a count of errors.

## Tests

`python3 -m pytest tests/test_model_*.py` runs in about 7 s. The tests build their characterisations inside the test files in the JSON form of the characterisation, from a CTLE-like AFE with one zero and three poles.
