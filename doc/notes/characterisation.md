# Block characterisation

`gustrel/characterise.py` measures the AFE, the sampler and the interpolator at one corner through signoff's `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, and writes one JSON file that the model and the logic bench read. Each block's decks and reductions live in a module of their own (`gustrel/afe_char.py`, `gustrel/sampler_char.py`, `gustrel/pi_char.py`), with the shared readers in `gustrel/char_common.py`. Every figure in it is from the schematic. The files for tt, slow and fast are committed as `tests/cases/characterisation_CORNER.json`, and each names its generator and the run that made it.

## What is measured

| Part | Deck | How |
|---|---|---|
| AFE response per code | `afe_ac.sp` | `rx_term`, `afe`, eight real samplers with clocks low and 30 fF of wire a side, driven by a 1 V differential open-circuit source behind 50 ohm a side. One `ac` per code via `alter`, at the 400 harmonics of the 127-bit pattern. |
| AFE at full swing | `afe_swing.sp` | 800 mVppd source with 80 ps edges driven directly (no channel), codes 0 and 7, each from its own operating point with the far end idle. One real sampler and 7 x 11.5 fF a side stand in for the eight loads. |
| AFE coupling | `afe_coupling.sp` | The same deck at code 0, swept from 100 kHz to 50 MHz, fitted with one high-pass pole and a delay. |
| Sampler aperture | `aperture_150mv_N.sp` | A 150 mV to -150 mV transition with a 4 ps edge, bisected across the clock edge until `q` flips, rising and falling together in one deck a step. The clock is a PWL copy of `ph0` from the interpolator transient below. |
| Trim table | `decision_pass*.sp` | Bisection of the input threshold at trim 0, +-1, +-4, +-16, +-32 and +-63, all codes in one deck per step, each decision the first after its own operating point, read as the sign of the StrongARM's xp - xm when the clock falls through 90% of vdd. |
| Clock-to-q | `clock_to_q.sp` | Inputs of 5, 10, 40 and 80 mV either side of the offset, each after a 100 mV input of the other sign so that q starts opposite the decision. |
| Interpolator start | `pi_decode0.sp`, `pi_settle.sp` | The decoder's operating point at code 0, and the clocked path alone run at code 0 until it settles. |
| Interpolator | `pi_phase.sp` | Codes 0 and 8 on the Gray pins, all eight outputs read per hold, each output loaded as in the lane. |
| Interpolator at the trained code | `pi_phase_holdN.sp` | Run by the lane benches after training: one more settled hold at the held code N, read on all eight outputs. |

The large-signal delay is the mean shift of the output's zero crossings behind the source's. The compression level A is the least-squares fit of output = A tanh(linear / A), where the linear prediction is the AC sweep applied to the same source and aligned by cross-correlation. At code 7 the fit is poor (its residual is stored as `fit_rms_mv`), because the inner stages saturate before the output does.

The aperture is the instant after the clock's mid-rail crossing at the sampler pin at which a sharp input transition flips `q`, the mean of the rising and the falling flip (`doc/notes/sampler.md`, Aperture read from q). The lane places every sampling instant at its clock's crossing plus this figure, so it must be read on the decision itself. We used to take the centroid of an impulse response read on the integrating nodes at a fixed delay, which put the instant 77 ps early at tt, 42 ps at fast and 112 ps at slow.

The coupling's time constant comes from its own sweep, because the 400 harmonics of the pattern start at 25 MHz, far above its pole. One pole fits within 0.02% at every point, and the figure (`afe_coupling_tau_s`) is what the model divides out of the measured response.

The threshold search does not read q. Near the threshold the StrongARM may not have resolved when the clock falls, and q then still moves or keeps the previous bit. The sign of xp - xm just before reset is already the decision, and at the slow corner it is still nearly linear in the input there (about 32 mV per mV), so a decision that is not finished still points the right way.

The sensitivity comes from the regeneration fit clock-to-q = t0 + tau ln(1 mV / input), solved for the input that resolves exactly at the clock's falling edge. The fit takes only the inputs whose q moved before that edge, because a decision that completes in the output latch after reset no longer follows the StrongARM's regeneration. An input that left q unmoved for a whole cycle is stored as null in `clk_to_q_by_input_ps`, and the run fails if such an input lies above the fitted sensitivity. At tt and fast this is a noiseless figure, much smaller than the 5 mV that the voltage budget carries. At slow it is not (see below).

## Interpolator

The pi cell has no operating point of its own, because every C2MOS flop leaves its master or its slave floating while its clock is static. Its clocked path also remembers earlier edges. The mixers' line drivers and output stages charge their loads at a nearly constant current, and at the slow corner they do not finish a ramp within half a period. Each edge there carries about a quarter of the previous edge's error into the next period (about 0.04 at tt and under 0.01 at fast). Started from the rails, ph0 at slow needs six periods before successive periods agree within 1 ps, and an eight-code step spreads over four periods.

We therefore start the pi transient from a settled state at the first code, built in three runs:

1. The decoder alone finds its operating point at the code (`pi_decode0.sp`).
2. The clocked path alone runs from its own operating point with the register outputs held by sources at the code's levels (`pi_settle.sp`). This is the pi netlist without the Gray register, the decoder and both weight registers, so it keeps the clock receivers, the four mixers, the taps and the blenders. It runs seven periods at slow and four at tt and fast, with the same 10 ps maximum step as the pi transient. Three were enough while only the even outputs were read at code 0, but a hold at code 9 at tt gives ph7 its second edge 3.76 periods in. A corner that is not named in `PI_SETTLE_PERIODS` gets the slow counts.
3. The whole pi (`pi_phase.sp`) starts from `.ic` on every node of the clocked path at the end of the settling run, on every decoder node, and on the master and slave of all 42 flops at the code's content.

The clock pulses start 200 ps into each run, so both clock pairs are flat at time zero and the settling run ends on a whole period. Its last point is therefore a valid state for the start of the pi transient. We take an operating point with the nodes held and not `uic`, because the PSP model's internal nodes (gate, source and noise nodes of every device) cannot be named in `.ic`. Under `uic` they started at 0 V and the first edges moved by up to 190 ps. With every named node held the operating point costs about 3 CPU s, where the operating point with only the flops held needed gmin stepping and about 20 CPU s at tt.

The pins stay one period at code 0 and then go to code 8, where they stay six periods at slow and five at tt and fast. Code 0 is read on the last two edges of each output up to 1.75 periods after the change. The new code came to ph0 1.94 periods after the pins at slow, 2.7 at tt and 2.5 at fast, and to ph6 later still (3.5 periods at tt). Code 8 is read on the last two edges before the end, which lies half a period after the last clock edge. Both edges of every reading must be a period apart within 1 ps, and the phase must move by the code difference within four steps, which fails the run if an output still showed the old code or already showed the new one. `settle_drift_ps` in the file is the last whole period of each output in the settling run, less 1250 ps. At tt and fast the settling run has one or two whole periods of each output, so that figure is mostly the start-up transient, and the settled state is shown by the pi transient's own first reading.

At tt the phases from this start agree with those from the earlier start (registers only, two periods of code 0) within 0.03 ps. The slow transient read code 0 with periods within 0.24 ps of 1250 ps and code 8 within 0.14 ps.

We use a maximum step of 10 ps in the pi transient. At 20 ps the edges moved by up to 3.5 ps, a sixth of a code step, and 5 ps cost half as much again as 10 ps. The pi transient's first period at slow was still 1.4 ps long from this start, and the transient removes that before the first reading.

The mixers behind ph2, ph4 and ph6 run 16, 32 and 48 codes ahead of ph0's, so one hold gives four codes, and the same holds for ph1, ph3, ph5 and ph7 against ph1. Each output is labelled by the code that its own mixers hold, which in a settled hold is the code on the pins. The file keeps two tables, `phase_ps` for ph0 and `odd_phase_ps` for ph1, each measured at codes 0, 8, 16 and so on to 56, with `measured_output` and `odd_measured_output` saying which output gave each point. The phase at the other codes is interpolated, and `inl_ps` and `odd_inl_ps` are the measured codes' deviation from a line of one step a code. Every phase is taken after the I clock source's mid-rail time. The lane deck starts its own clocks at `gustrel.timebase.CLOCK_START`, and the model adds `CLOCK_ORIGIN` (the I clock's mid-rail time less the far end's first bit, -270 ps) to every instant, so both share one time origin.

Each output carries what the lane hangs on it: 10 fF of wire and one sampler's clocked core (its input pass gates, StrongARM and output latch, deciding a 100 mV input), and each divider clock 20 fF of wire and two demux inputs of 2.7 fF. The trim DAC is left out, because it hangs only on the integrating nodes. At tt a run with eight whole samplers gave the same phases within 0.002 ps and cost 126 CPU s against 81 s. The old loads (40 fF on each phase and 60 fF on each divider clock) put ph0 21.0 ps later at code 0 at tt. With only the divider clocks back at 60 fF it moved by under 0.01 ps, so the difference is the phase outputs' 40 fF against 10 fF and one clocked core (development runs at tt on the schematic, held at code 0).

`phase_spacing_ps` is the worst distance of the eight phases of a hold from 156.25 ps spacing, taken about the mean of the four even phases. The model's timing budget takes it in place of the 6 ps that `dr34_pi_phases` gave at tt. `odd_lead_error_ps` is the mean over codes of ph1's lead on ph0 less half a UI, the error that the front end now carries into the edge samples.

After training, the lane benches hold the interpolator at the held code in a run of its own (decoder, settling run and three periods of the whole cell), add its eight readings to the tables, and train again on the new tables until the held code is one already held (at most three holds). The table between points 8 codes apart misses up to about a step of INL: in a development run at tt (schematic) the interpolated phase at code 60 was 932.4 ps where a hold there read 950.5 ps, so a lane holding code 60 would have sampled 18 ps away from where the model locked it. A hold costs about 80 CPU s at tt on a quiet machine and about 100 s in CI.

## JSON layout

The layout follows the shared one, with these additions.

| Key | Contents |
|---|---|
| `generator`, `run` | the script and the signoff command that made the file |
| `afe_common_mode_v` | AFE output common mode at the operating point, used as the sampler input level |
| `afe_large_signal` | `delay_ps`, `small_signal_delay_ps` and `excess_delay_ps` per code, and `compression` with `tanh_level_mv`, `fit_rms_mv`, `peak_mv` and `linear_peak_mv` |
| `sampler.trim_mv` | 127 thresholds for trim -63..63, linear between `trim_measured` |
| `afe_coupling_tau_s`, `afe_coupling_sweep` | the coupling's time constant and the sweep it was fitted to |
| `sampler` extras | `aperture_rising_ps`, `aperture_falling_ps`, `aperture_skew_ps`, `aperture_amplitude_mv`, `aperture_resolution_ps`, `aperture_cpu_s`, `regeneration_tau_ps`, `clk_to_q_by_input_ps` |
| `pi` extras | `odd_phase_ps`, `measured_code`, `measured_phase_ps`, `measured_output` and their `odd_` versions, `inl_ps`, `odd_inl_ps`, `holds` (every output's phase per held code), `phase_spacing_ps`, `phase_spacing_by_hold_ps`, `odd_lead_error_ps`, `reference`, `step_ps`, `max_step_ps`, `settle_periods`, `hold_periods`, `settle_drift_ps`, and after a lane bench's holds `trained_hold_code` and `trained_hold_drift_ps` |
| `cpu_s` | CPU seconds of each part |

## Results per corner

Every figure is from `signoff sim signoff/lane.toml characterise --corner CORNER --schematic` at 2f922e9, and the committed files in `tests/cases/` come from these runs. The same runs at ec44e4e, with a three-period settling run at tt and fast, gave the same phases within 0.001 ps.

| Figure (schematic) | tt | fast | slow |
|---|---|---|---|
| Aperture after the clock edge, from `q` (ps) | 133.4 | 77.4 | 188.6 |
| Rising / falling flip (ps) | 133.4 / 133.4 | 77.9 / 76.9 | 170.4 / 206.9 |
| Mean trim step (mV) | 1.89 | 1.26 | 2.37 |
| Threshold at trim -1 / 0 / +1 (mV) | -3.17 / -0.39 / 3.17 | -0.83 / -0.39 / 0.83 | -3.95 / 0.39 / 3.95 |
| Threshold at trim +63 (mV) | 119.4 | 80.3 | 149.0 |
| Clock-to-q at 10 / 40 / 80 mV (ps) | 476 / 404 / 367 | 293 / 252 / 230 | 839 / 585 / 529 |
| Clock-to-q at 5 mV (ps) | 510 | 312 | q did not move |
| Sensitivity, resolved before the clock falls (mV) | 0.54 | under 0.001 | 24.3 |
| Regeneration time constant (ps) | 51.5 | 29.6 | 80.4 |
| Interpolator step (ps) | 19.49 | 19.53 | 19.50 |
| Interpolator INL, ph0 / ph1 tables (ps) | 10.3 / 11.6 | 0.35 / 0.77 | 9.1 / 9.5 |
| Phase spacing, worst of eight (ps) | 3.8 | 32.6 | 10.6 |
| ph1's lead on ph0 less half a UI (ps) | +2.5 | -32.2 | -10.2 |
| Coupling time constant (ns) | 262.8 | 209.0 | 284.3 |
| AFE gain at 1.6 GHz, code 0 / 7 (dB) | -3.90 / 15.93 | -3.36 / 16.06 | -5.88 / 11.91 |
| AFE boost, code 0 / 7 (dB) | 1.04 / 20.54 | 1.78 / 20.94 | -0.97 / 16.39 |
| AFE large-signal delay, code 0 / 7 (ps) | 83.1 / 62.9 | 46.4 / 32.3 | 134.6 / 103.3 |
| AFE tanh level, code 0 / 7 (mV) | 578 / 479 | 629 / 519 | 553 / 590 |

The odd phases sit 32 ps early at fast and 10 ps early at slow, because the blenders' pmos ratio suits one ramp time. The model now carries this in its edge samples and its timing budget, and the interpolator's rebuild is where it is to be mended. The slow aperture's two flips lie 36 ps apart in a cell without mismatch, because within about 18 ps of the balance point the StrongARM has not decided when its clock falls and `q` keeps the latch's start. Both directions lose the same band, so their mean still stands. A 5 mV input does not move q at slow at all, so the sampler keeps its previous bit there. The model's voltage budget carries 5 mV of sensitivity, which the sampler does not meet at slow.

## CPU

CPU seconds of each part in the runs above, three corners at once beside five other simulations.

| Part | tt | fast | slow |
|---|---|---|---|
| AFE AC, eight codes | 12.7 | 10.6 | 8.3 |
| AFE coupling sweep | 3.8 | 3.1 | 2.4 |
| AFE full swing, codes 0 and 7 | 3.7 | 4.1 | 4.2 |
| Sampler aperture, 11 decks of two decisions | 25.9 | 25.5 | 30.5 |
| Sampler trim search, 7 passes of 11 decisions | 24.4 | 22.9 | 29.2 |
| Sampler clock-to-q, 16 cycles | 4.6 | 5.2 | 6.3 |
| Interpolator decoder | 0.8 | 1.2 | 1.1 |
| Interpolator settling run | 32.8 | 31.2 | 48.0 |
| Interpolator transient | 84.2 | 86.7 | 95.8 |
| Total | 193.0 | 190.5 | 225.8 |

All three corners are over 180 s, by 13 s at tt, 11 s at fast and 46 s at slow. The new parts are the coupling sweep, the aperture bisection (about 15 s more than the impulse bench), the loads on all eight outputs (about 10 s more in the interpolator runs) and a fourth period in the settling run at tt and fast (about 8 s). Setting up the pi transient alone costs about 6 CPU s (4.6 s to read the deck and 1.5 s for the `.ic` lines), and the operating point about 3 s more.

The sampler benches were cut where their resolution allowed. Clock-to-q lost its 20 mV input, which moved the tt sensitivity from 0.545 to 0.542 mV and left the slow fit unchanged, because 20 mV resolved after the clock fell there. The trim search was kept at seven passes. A guess closer to each threshold would need the corner's step in advance, and a pass with fewer codes costs an ngspice start of about 1 s.

## Design failures met

We first held each code for two and then three periods, assuming the code reached ph0 a period after the pins. At tt ph0 moved only in the third period and ph4 and ph6 not within three, so the reading caught the old code. We now hold five periods (six at slow), and the reduction also checks that every output moved by about the code difference, because an output still on the old code passes the period check.

At the slow corner (1.14 V, 125 C) the trim search first failed. For an input a few mV from the threshold the StrongARM had not resolved when the clock fell, so q was still moving at the read and the bisection returned thresholds that did not rise with the code (trim 0 at -19.5 mV, +1 at +7.5 mV and -1 at +37.8 mV). Reading q just before the next rising edge did not help, because with 2 mV at trim +1 the latch still held 0.41 V there. We now read xp - xm before reset, as the sampler's own testbench does.

The new read moved the tt thresholds by up to 1.56 mV, two steps of the search (trim -1 / 0 / +1 from -1.61 / 1.17 / 3.17 mV to -3.17 / -0.39 / 3.17 mV, and +-63 now at exactly -119.36 / 119.36 mV). The cell has no mismatch in these runs, so its thresholds should be odd in the trim code. The q read gave an offset of +1.17 mV and an uneven pair at +-1, while the new read is odd in the code within the search's 0.78 mV resolution. We take this to mean that q is set faster than it is cleared, so reading q at the falling edge also biased the tt search by one to two steps. Fast resolves every search input well before the edge, and its committed thresholds are already odd in the code.

The clock-to-q bench then failed at slow, because the 5 mV input never moved q and the next input of the other sign found q already where it was going. Each small input now follows a large one of the other sign, and a missed decision is recorded as such instead of failing the run.

At the slow corner the interpolator then failed its settle check. From the registers-only start ph0 had periods of 1364, 1207 and 1232 ps before the code change, and after the change to code 8 the phase moved over about three periods, ending with ph0 and ph4 still 0.9 and 1.2 ps off. A ten-period run at code 0 showed the cause. The clock receivers and the mixers' quadrant selects settled within a period, but the line drivers, the mixer outputs and the blenders approached their final edges by about a quarter a period. We now start the pi transient from the clocked path settled alone (see Interpolator), and hold the second code six periods at slow.

## Known limits

A corner costs 191 to 226 CPU s here, 158 to 178 s inside the lane benches and 191 to 207 s inside the model benches of the clean-clone CI run on 4675793, against about 180 s (`characterisation_cpu` in `signoff/pending`), and each lane bench adds one to three holds of about 80 s at tt. The largest parts are the pi transient and, at slow, its settling run, which the interpolator's rebuild with about half the devices will shorten. The trim search is the largest sampler part. Each decision needs its own operating point, and putting the eleven codes of one step in a single transient with eleven samplers cost 9.2 CPU s against 6.5 s for eleven separate transients, so we kept one transient per decision. The trim table is sampled at 11 codes, so the binary steps between them are not seen. The interpolator tables are measured every 8 codes and miss up to about a step of INL between them, which the holds at the trained code make up for in the lane benches but not in the `model` bench. The settling counts and holds are set per corner from the runs above, so a new corner gets the slow counts.
