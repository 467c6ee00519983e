# Lane model

The model predicts what the samplers see from the block characterisation of one corner. It builds a pulse response at the sampler input for each equaliser code and each channel, and three things use it: the bit-level front end that the logic bench closes its loops around, the peak-distortion eye with its voltage and timing budgets, and the linearised CDR model that gives jitter transfer and jitter tolerance. Everything is numpy, scipy and scikit-rf, and nothing in it runs ngspice.

## Pulse response

`gustrel.pulse.pulse_response` multiplies four spectra on an FFT grid of 128 points a UI:

| Factor | Source |
|---|---|
| Transmitter | 1 UI at 0.8 V differential open circuit (800 mVppd into 100 ohm), 80 ps linear edges, one pole of 25 ohm x 200 fF for its pad |
| Channel | `channel.s21` of the named channel, 50 ohm ports |
| AFE | `afe_transfer` of the characterisation at the code, which holds the termination, the coupling and the eight real sampler loads |
| AFE with `cal` asserted | `afe_cal_transfer`, the same sweep in the same deck at code 0 with `cal` high, in place of the AFE for the key `"cal"` |
| Large swing | on the short channel, `afe_large_signal` gives a gain ratio and an extra delay per code |

The AFE sweep is interpolated in magnitude and unwrapped phase. Below its first point the magnitude is held and the phase runs linearly to its DC value, and above the last point the transfer rolls off over the top 30% of the sweep with a raised cosine. A hard stop there rings across the whole window, and that ringing adds up in a peak-distortion sum.

The result is the response to one +1 symbol whose far-end edge starts at time 0, so a bit sequence gives

    v(t) = sum over n of a(n) p(t - n UI),  a(n) = +1 for a one, -1 for a zero, 0 on the idle line

With the coupling in, every response sums to zero over its window (DR8). We therefore keep two views. The peak-distortion eye and the CDR use the response with the coupling pole divided out, and the agreement eye uses the response with it put back. The coupling time constant is `afe_coupling_tau_s`, which the characterisation measures (see Peak distortion and budgets). There is no default: a characterisation without it fails, and the test characterisations pass their own. `pulse_response` builds the response on an FFT grid of `grid_ui` (by default the window) and returns its first `window_ui`. The grid is periodic, so a grid shorter than the response wraps the tail round into the window's start.

## Front end

`FrontEnd.half_word(eq_code, pi_code, trims, cal)` returns 16 data and 16 edge decisions in `dout`/`eout` order. Time counts from the start of the far end's bit 0, as in the lane deck, where the far end starts at `TX_START` and the I clock source's first mid-rail time lies `CLOCK_ORIGIN` (-270 ps, `gustrel/timebase.py`) from it. Data bit i of call c is sampled at

    t = CLOCK_ORIGIN + (16 c + i) UI + phase(code) + aperture

and edge bit i at the same time plus ph1's lead on ph0 at that code, from the characterisation's two tables (`phase_ps` and `odd_phase_ps`). The lead is about half a UI, but the odd phases sit 32 ps early at fast, and the edge samples carry that. Both tables are interpolated between measured codes. The code is tracked unwrapped, so a step from 63 to 0 is one step later and never a jump back by a clock period. A code that the logic sets in call c reaches bit 16 c + n, with n the interpolator's latency from its Gray pins in bits (`pi.latency_ps` of the characterisation, 5.1 to 5.4 ns, so 17 or 18 bits), and the bits before it keep the code before. The interpolator registers the code, then the Q' weights and then the I' weights, and the model carries that pipeline this way. The far end's bit time is UI / (1 + ppm 1e-6), so a positive offset makes the samples drift later through the bits and the edge votes turn late.

Before the time origin was shared, the model took the I clock's edge at the far end's first bit, while the deck starts the clock 270 ps earlier. That is 42.5 ps modulo one UI, and the lane held a code that sampled that much later than the model meant. The pulse the front end sums is built on the 4096-UI grid and cut where it stays below 3e-4 of its peak, so the long channel's tail no longer wraps into its start.

The sampler input is the DC-coupled pulse sum minus a baseline wander, which is a first-order low pass (the coupling tau) of the symbols times the response's settled level. This equals the coupled response to within the pulse's length over tau, which the tests check against a direct sum over the coupled response. The far end is taken to have sent its pattern for long before the first call. After a long run of zeros the coupled line therefore sits at 0 V, so only offsets and noise decide.

Each decision is `value > 0`, where

    value = signal + noise + sampler offset + AFE offset - threshold(trim)

| Term | Source |
|---|---|
| noise | seeded Gaussian, `noise_mv_rms` (by default the characterisation's `sampler.noise_mv_rms`) |
| sampler offset | `sampler_offset_mv[k]` plus the characterisation's `offset_mv`; positive favours ones |
| AFE offset | `afe_offset_mv`, common to all eight samplers |
| threshold | `trim_mv` relative to its trim-0 entry, or trim x `trim_step_mv`; a higher trim makes ones rarer |

With `cal` asserted the first stage's gm inverters are cut from its outputs by switches in their drains, and the stage's loads hold those outputs at their trip point. The samplers then see the output offset of every stage behind those inverters, and the far end's bits only through what leaks past the switches. The model sums the far end's bits through the pulse response of the key `"cal"`, which is built as a code's is, so the signal term is that leak. The equaliser code does not matter here, because the sequencer calibrates at code 0 and the sweep is taken there. The leak is small, so the short channel's tanh and extra delay are not applied to it. On the schematic at tt the path stays below -128 dB over the whole sweep (`afe_cal_peak_db`) and is -145 dB at 1.6 GHz (`afe_cal_gain_db`), from the recorded characterisation. On the extracted AFE the wiring's coupling lets more through: -66.6 to -67.9 dB at most and -69.7 to -72.1 dB at 1.6 GHz at tt, slow and fast (the `model` benches of the CI run on 56fbc8b).

The AFE offset that calibration sees (`afe_offset_mv`) is therefore that of every stage behind the first stage's gm inverters. The part of the gm inverters themselves is not seen, and the threshold scan has to take it out. `cal_sees_afe_offset=False` bounds that case, with none of the AFE offset seen in calibration. `pad_open=(k, "upper")` pushes sampler k's ones past the reach of its trim DAC (and `"lower"` its zeros), so a threshold search ends at the DAC end on that side. `sent_bits` holds the far-end bits up to the latest one sampled.

## Peak distortion and budgets

The eye height at a sampling time t is

    eye_height = 2 (p(t) - sum over k != 0, k <= 127 of |p(t + k UI)|)

scanned in 1 ps steps over one UI each side of the peak. The sum takes every pre-cursor from the start of the response and the post-cursors over one PRBS7 period (`pda.SPAN_UI`, 127 UI), from the response with the coupling pole divided out on a 4096-UI grid (`pda.GRID_UI`, `pda.dc_response`). The rest of the response goes into the wander term. We stated the span because a sum to the end of the window did not converge (review row T7). On the tt characterisation recorded at c4ece50 (the file in `tests/cases/` before its remake at ec44e4e), long channel, code 2, with the tau measured at tt, the whole-window sum gives -13.2 mV on a 256-UI grid, 9.6 mV on the first 256 UI of a 4096-UI grid and -15.3 mV on all 4096 UI. The sum over the span gives 18.8 mV on both of the last two. A 256-UI grid gives 4.1 mV, because the long channel's tail still holds about 0.03 mV a cursor at 256 UI and the grid wraps it round into the span.

The wander term is the response beyond the span plus the coupling's baseline shift, taken through a settled periodic PRBS7 pattern and added bit by bit. For bit n the tail is the sum over k > 127 of a(n - k) p(peak + k UI), sampled at the pulse peak, since the tail changes far less than its own size over the scanned UI. The shift is the coupling's first-order low pass of the symbols times the settled level, as in the front end. The sample of bit n sees the shift of the latest bit started less the peak's lag in bits, which is how `FrontEnd.wander` aligns it. The budget's wander is the peak-to-peak of tail minus shift over the 127 bits, one figure. At code 2 above the tail alone swings 0.96 mV and the shift 7.15 mV, and together they swing 6.39 mV, because the tail is the low-frequency part that the coupling takes out.

The coupling tau that is divided out is measured. `afe_char.coupling_sweep` runs an AC sweep of the front-end deck (`front_end_lines`, termination, AFE and the eight sampler loads) at code 0 from 100 kHz to 50 MHz, five points a decade. One code serves because the coupling sits ahead of the equalising stages, and code 0 keeps their zeros highest. `afe.sp` has one coupling pole a side: 1 pF of cmim from the pad, and 148 squares of rhigh to the replica's vbias, which the differential signal does not move. `afe_char.fit_coupling` fits H_mid (j f/fc) / (1 + j f/fc) exp(-j 2 pi f t_d), in magnitude and phase together, with t_d the stages' delay, and gives tau = 1 / (2 pi fc). The characterisation fails if any point misses the fit by more than 2% (a second pole 100 times lower misses by 8.7%), if fc does not lie at least a factor 2 above the first point and 10 below the last, or if the sweep has fewer than 8 points. The characterisation stores `afe_coupling_tau_s` and the sweep with its fit (`afe_coupling_sweep`), and the benches print `coupling_tau_ns`.

| Coupling tau, schematic | tau | fc | worst point off the fit | CPU | Run |
|---|---|---|---|---|---|
| tt | 262.8 ns | 605.6 kHz | 0.014% | 3.5 s | `build/runs/pda_tau_tt` |
| slow | 284.3 ns | 559.9 kHz | 0.0065% | 2.8 s | `build/runs/pda_tau_slow` |

Both runs are `signoff sim signoff/lane.toml characterise --schematic` on the committed tree with only this sweep added. The drawn AFE's extracted capacitance at the coupling node is not in them. The 150 ns assumed before was 43% short at tt, and it made the coupling's shift 74% larger (12.46 against 7.15 mV peak to peak at code 2).

On the same recorded tt characterisation (long channel) the eye moved as follows. The old figures summed to the end of a 256-UI window and divided out 150 ns; the new ones use the span, the 4096-UI grid and 262.8 ns.

| Code | Old height | Old 1e-12 eye | Old wander | New height | New 1e-12 eye | New wander |
|---|---|---|---|---|---|---|
| 2 | -19.5 mV | -86.5 mV | 12.43 mV | 18.8 mV | -42.1 mV | 6.39 mV |
| 5 | 359.2 mV | 292.2 mV | 12.45 mV | 396.1 mV | 335.1 mV | 6.52 mV |

The eye still follows tau through the measured band, where the coupling's phase is divided out near 25 MHz. At code 2 with tau at 100, 150, 200, 262.8 and 300 ns the height over the span is -9.7, 5.8, 13.5, 18.8 and 19.3 mV. The review found 27.6 and 65.3 mV at 100 and 200 ns when the sum ran over the whole window.

The voltage budget at an estimated 1e-12 takes off

| Item | Value |
|---|---|
| Residual offset after centring | 12 mV, counted twice because the worse side of a centred threshold sets the margin |
| Sensitivity | `sensitivity_mv` of the characterisation (5 mV in the plan) |
| Wander | peak-to-peak over a settled PRBS7 pattern of the response beyond the span less the coupling's shift, added bit by bit |
| Noise | 14 sigma (7 each side) of `noise_mv_rms` |

The horizontal opening W is the contiguous range of sampling times around the best one where the eye clears this budget, less 14 sigma of random jitter. The static sampling error e is the interpolator INL that data and edge phases do not share, plus the phase spacing error and the aperture mismatch. The phase spacing error is the characterisation's `phase_spacing_ps`, the worst of the eight phases against 156.25 ps spacing in the settled holds, so the odd phases' 32 ps at fast counts there. We take the INL term as half the largest INL difference between codes a quarter period apart, because an edge phase is the blend of two data phases. The aperture mismatch (3 ps) is used unless the characterisation gives `sampler/aperture_mismatch_ps`. A characterisation without `pi/phase_spacing_ps` fails.

`pda.prbs_eye(response, bits, window, sampling_phase)` is the agreement eye. It sums the coupled response over exactly the bits sent, with the idle line before bit 0, samples bit n at n UI + sampling_phase over the window, and returns the lowest one less the highest zero.

## CDR

The phase detector follows the logic. Votes are taken on symmetric transitions only (16 in a PRBS7 period, so 4.03 per 32-bit cycle), and a vote is +1 when the clock is early. For each of those transitions we find where the settled PRBS7 waveform crosses zero near its edge sample. Each crossing is spread by a Gaussian of

    sigma_t = sqrt((noise / edge slope)^2 + random jitter^2)

and the loop settles at the median crossing, where early and late votes balance. The bang-bang gain is the slope of the mean vote there, twice the crossing density, so it falls as ISI spreads the crossings. The settled waveform comes from the whole response folded onto the pattern's period (`cdr.periodic_wave`), so the 4096-UI response costs no more than a short one.

Two clusters of crossings with a gap between them give a dead zone with nearly no gain, where the loop can sit anywhere. `PhaseDetector.dead_zone` measures it. With the N crossings sorted, the gap after the i-th leaves a mean vote of (N - 2i) / N across it, whatever the phase within it. The gaps where that imbalance is at most one vote are the one that holds the median (N even) and the two that border it (N odd, where the median is a crossing). The dead zone is the widest of these, and zero when the crossings coincide. A cluster larger than the other by two or more crossings holds the median inside itself, where the votes pull back, so the gap beside it is not a dead zone. The crossings' Gaussian spread is not taken off.

The loop runs once per 10 ns clk100 cycle. With V the vote sum of a cycle, the code moves by V / 2^kp_shift plus the running sum of V over 2^ki_shift, latency cycles after the edge samples were taken:

    L(z) = N Kbb step (2^-kp + 2^-ki / (1 - z^-1)) z^-latency / (1 - z^-1)

with N the votes per cycle, Kbb the gain per second and step 19.53 ps. The jitter transfer is L / (1 + L). The limit cycle is about latency + 1 cycles of movement, so `kp_shift_for_dither` picks the smallest Kp shift that keeps it within one step. Jitter tolerance at frequency f is the high-frequency margin A over |1 / (1 + L)|, held below A plus what one step a cycle can follow.

`cdr.jtol_hf_uipp` gives A = W - 2e - d at an estimated 1e-12 with d one step, on the same 4096-UI response as the eye. The distance between the CDR's lock point and the centre of the open window is added to e, because the loop samples where the votes balance. With a dead zone the loop may sit anywhere across it, so that distance is taken from the dead zone's middle and half its width is added to e. Two equal clusters a gap apart therefore lower A by exactly the gap. With one crossing more on a side the median is that cluster's inner edge, and the worst point is the gap's far edge. The result carries the noise and random jitter that it assumed and the dead zone (`dead_zone_ps`, printed as `jtol_dead_zone_ps`), so a bench can print them beside the figure.

| Long channel, characterisation recorded at ec44e4e | Code | Dead zone | Gain at lock | A |
|---|---|---|---|---|
| tt | 5 | 0.39 ps | 50.38 / UI | 0.541 UIpp |
| tt | 7 | 22.68 ps | 0.00 / UI | 0.105 UIpp |
| slow | 5 | 1.23 ps | 38.81 / UI | 0.264 UIpp |
| slow | 7 | 4.00 ps | 5.96 / UI | 0.080 UIpp |
| fast | 5 | 0.86 ps | 55.02 / UI | 0.437 UIpp |
| fast | 7 | 0.20 ps | 57.80 / UI | -0.257 UIpp |

## Assumptions

| Quantity | Assumed | Why |
|---|---|---|
| Input-referred noise | the sampler's, measured by the characterisation (`gustrel/sampler_noise.py`: 1.66, 1.98 and 1.37 mV rms at tt, slow and fast, schematic), Gaussian, independent per sample | ngspice's devices are silent in transient, so a `.noise` run of the sampler frozen in its integrating phase, weighted by its measured decision window, gives the figure; a characterisation without it fails |
| Random jitter | 1 ps rms at each sampler | the bench clocks are ideal sources behind 50 ohm, so no simulation gives a figure |
| Coupling tau | none: measured by an AC sweep and a one-pole fit, and a characterisation without it fails | the 150 ns design value was 43% short at tt |
| Response beyond 127 UI | through a settled PRBS7 pattern into the wander term, not as a worst case | the eye is the PRBS7 eye's target, and a worst-case sum over the tail did not converge with the window |
| Dead zone | the loop anywhere across it: its middle as the lock point and half its width in e | the linearised gain says nothing there |
| Far end | settled pattern, no jitter beyond the random term | the lane's own far end idles at 0 V before its bits, which `prbs_eye` follows |

A bit error rate from this model is an estimate from Gaussian tails. It is not a count of errors.

## Tests

`python3 -m pytest tests/test_model_*.py tests/test_afe_char.py` runs in about 10 s. The tests build their characterisations inside the test files in the JSON form of the characterisation, from a CTLE-like AFE with one zero and three poles. `test_afe_char.py` fits synthetic sweeps: one pole must give its tau back within 1%, and two poles, noise, too few points or a pole outside the sweep must fail. For the calibration path the tests give a flat 0.1 against 1.0 at every code, and every sample with `cal` asserted must be 0.1 of the code's at the same bits and instants (or -0.1 of it, inverted). A path of zeros must give no signal, and a characterisation without a usable `afe_cal_transfer` fails in `characterise.load` and in the model.
