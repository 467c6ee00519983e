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
2. The clocked path alone runs from its own operating point with the register outputs held by sources at the code's levels (`pi_settle.sp`). This is the pi netlist without the Gray register, the decoder and the weight, flag and select registers, so it keeps the clock receivers, the four mixers, the taps and the blenders. It runs seven periods at slow and four at tt and fast, with the same 10 ps maximum step as the pi transient. Three were enough while only the even outputs were read at code 0, but a hold at code 9 at tt gives ph7 its second edge 3.76 periods in. A corner that is not named in `PI_SETTLE_PERIODS` gets the slow counts.
3. The whole pi (`pi_phase.sp`) starts from `.ic` on every node of the clocked path at the end of the settling run, on every decoder node, and on the master and slave of all 24 flops at the code's content.

The clock pulses start 200 ps into each run, so both clock pairs are flat at time zero and the settling run ends on a whole period. Its last point is therefore a valid state for the start of the pi transient. We take an operating point with the nodes held and not `uic`, because the PSP model's internal nodes (gate, source and noise nodes of every device) cannot be named in `.ic`. Under `uic` they started at 0 V and the first edges moved by up to 190 ps. With every named node held the operating point costs about 3 CPU s, where the operating point with only the flops held needed gmin stepping and about 20 CPU s at tt.

The pins stay one period at code 0 and then go to code 8, where they stay nine periods at slow and seven at tt and fast. Code 0 is read on the last two edges of each output up to 1.75 periods after the change. In the rebuilt cell the first moved edge came 2.70 periods after the pins at tt, 2.77 at fast and 2.04 at slow, and the last output took the new code 4.1 to 4.3 periods after them (`latency_ps`, below). Code 8 is read on the last two edges before the end, which lies half a period after the last clock edge. Both edges of every reading must be a period apart within 1 ps, and the phase must move by the code difference within four steps, which fails the run if an output still showed the old code or already showed the new one. `settle_drift_ps` in the file is the last whole period of each output in the settling run, less 1250 ps. At tt and fast the settling run has one or two whole periods of each output, so that figure is mostly the start-up transient, and the settled state is shown by the pi transient's own first reading.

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

A corner costs 191 to 226 CPU s here, 158 to 178 s inside the lane benches and 191 to 207 s inside the model benches of the clean-clone CI run on 4675793, against about 180 s (then `characterisation_cpu` in `signoff/pending`, met since the rebuilt interpolator, below), and each lane bench adds one to three holds of about 80 s at tt. The largest parts are the pi transient and, at slow, its settling run, which the interpolator's rebuild with about half the devices will shorten. The trim search is the largest sampler part. Each decision needs its own operating point, and putting the eleven codes of one step in a single transient with eleven samplers cost 9.2 CPU s against 6.5 s for eleven separate transients, so we kept one transient per decision. The trim table is sampled at 11 codes, so the binary steps between them are not seen. The interpolator tables are measured every 8 codes and miss up to about a step of INL between them, which the holds at the trained code make up for in the lane benches but not in the `model` bench. The settling counts and holds are set per corner from the runs above, so a new corner gets the slow counts.

## Input-referred noise

The model's voltage budget and its CDR gain took the sampler's input-referred noise as 2.14 mV rms (30 mV at 14 sigma), which was never measured. They now take `sampler.noise_mv_rms` from the characterisation, and a characterisation without it fails. `gustrel/sampler_noise.py` now measures it on the `sampler` cell with `input_noise(folder, vdd, common_mode, clock, trim=0, level=0.0)`, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` and with the same `sampler_deck` and clock shape as the aperture and threshold benches. The result is a dict with `noise_mv_rms` and the parts it is made of.

### Method

A StrongARM turns its input into charge on intp and intn, and the noise of the devices that carry that charge enters the decision the same way as the input does. We therefore measure two things apart. The first is how the decision weighs the input over time (its window w(t)). The second is the noise current into intp and intn at one frozen instant of the integration, referred to the input through the gain at each frequency. The figure is the referred density passed through the window's own power response, plus the kT/C that the reset devices leave behind:

noise² = ∫ S_in(f) |W(f) / W(0)|² df (from 1 kHz) + reset(intp, intn)² + reset(xm, xp)²

For a white density e this is e² / (2T), where T = (∫w)² / ∫w² is the window's effective length (`window_ps`).

| Deck | Contents |
|---|---|
| `noise_window.sp` | One decision from the operating point with 2 mV at the input. It gives the clock's mid-rail crossing, the start of regeneration (the common mode of xm and xp 50 mV below its peak, since the clock first kicks both above vdd), the read (where \|xp - xm\| reaches 100 mV, or where the clock has fallen to 90% of vdd if that is earlier), and every net of the sampler at the snapshot, half-way from the crossing to the start of regeneration. |
| `noise_tiles.sp` | Eleven samplers in one transient, all from one operating point. A reference at 1 mV, one with 1 mV more for the whole run, seven with 1 mV more over one tile each (a 200 ps tile before the clock leaves its low rail, then six equal tiles from there to the read), and two that get 10 aC of opposite signs on intp and intn, or on xm and xp, as the clock passes 90% of vdd. Each decision is xp - xm at the read, less the reference's. |
| `noise_spectra.sp` | The sampler frozen at the snapshot. The clock is held at its level there, intp and intn are held by sources whose difference in current is the output, and every other net of the sampler (q and qb included) is fed its snapshot voltage through 1 MH. The inductors supply the current that charged each net in the transient and are open at every frequency of the sweep. `.noise` runs from 1 kHz to 100 GHz, referred to the input source, with the bench's 50 ohm made noiseless. |

The tiles must add up to the step within 5%, or the run fails. This shows that the response is linear and that the tiles cover it. At every corner they add up to within 0.2%. A clamped spline through their running sum gives w(t). The gain from the input to the current includes the RC of the pass gates and the pair's gates, and so does w(t), so each device's noise is referred and weighed in the same terms. The reset parts take the capacitance from the injected charge and the decision per volt of each pair's difference from the same run.

The window reaches well past the start of regeneration. At tt the crossing to the start of regeneration takes 152 ps, but a quarter of the weight lies after 196 ps and T is 325 ps, because the input pair still steers the tail current through the cross-coupled nmos into xm and xp while they regenerate. A boxcar from the crossing to the start of regeneration would also pass, through its sinc tail, the rise of the referred density above a few GHz, where the gain falls with the pass gates. It gives 1.55 mV at tt (`boxcar_mv_rms`) against 0.95 mV, and the transient check below disagrees with it at every corner.

The frozen state matters as much as the window. During the integration the clock pulls the gates of the input pair about 54 mV below the input at tt (0.543 V at the snapshot), and this roughly halves the pair's transconductance. An operating point with the gates at the input level therefore understates the noise. Feeding every net its transient voltage keeps that drop.

These assumptions are built in:

- The noise is that of the frozen snapshot and is the same over the whole decision. Moving the snapshot from half-way to a quarter of the way (clock still rising, gm 192 uS) gives 1.11 mV at tt, and moving it to the start of regeneration gives 0.92 mV (`build/runs/noise16_old_snap25_tt`, `build/runs/noise16_old_snap100_tt`).
- Device noise is weighed over time as the input is. This holds for the pass gates and the pairs, and for the DAC behind the offset pair's gates, which make all but a few µV of the figure. Noise that enters at xm and xp during regeneration is left out.
- The reset devices leave kT/C on each node. The capacitance is read 5 ps after the charge went in (5.8 fF on intp and intn, 6.0 fF on xm and xp at tt). The difference on intp and intn then shrinks by about a third within 60 ps as the pair's gates recover through the pass gates, so the slower capacitance would give a somewhat larger part.
- Noise below 1 kHz is an offset drift over milliseconds and is left out. Flicker noise from 1 kHz up is in the figure (`flicker_mv_rms`).
- The bench's 50 ohm and its 10 uA bias source are noiseless, so the AFE's and the bias block's noise stay in their own budgets.
- The figure is for one trim code (0 unless asked) and a sampler without mismatch.

Six tiles are enough. Ten give T = 329 ps and 0.943 mV at tt, against 325 ps and 0.949 mV (`build/runs/noise16_old_tiles10_tt`).

### Transient check

ngspice's transient has no device noise, so the window is checked on its own. `transient_check` drives one sampler for 300 cycles with a seeded Gaussian PWL, independent points every 25 ps during each decision, and levels of -2, -1, 0, 1 and 2 times the predicted sigma in a seeded random order. The points are sized so that the measured window predicts a decision sigma equal to `noise_mv_rms`. Each decision is the sign of xp - xm where the clock has fallen to 90% of vdd, as in the threshold search. A probit fit then gives the sigma that the decisions show, with one threshold for each state of q at the rising edge, because the threshold depends on it (see below). Note that this is a consistency check of the window, not a measurement of device noise. It costs 150 to 240 CPU s a corner, so it ran once per corner and is not part of the characterisation.

### Figures, cell without the offset pair

These are from the schematic of the cell before the offset pair (the vcas trim DAC on intp and intn, `smp_trim_dac`), with trim 0, the common mode of `tests/cases/characterisation_CORNER.json` and ph0 from `build/runs/char2_CORNER`. They ran with the header and cells that `signoff sim build/dev/dev.toml dev --corner CORNER --schematic` wrote into `build/runs/noise16_env_CORNER` before the sampler's files changed, through `build/dev/noise_run.py`, in `build/runs/noise16_old_CORNER` (and `noise16_old_check_CORNER` for the check).

| Figure (schematic, old cell) | tt | slow | fast |
|---|---|---|---|
| `noise_mv_rms` | 0.95 | 1.12 | 0.81 |
| Integrating part (mV) | 0.91 | 1.07 | 0.77 |
| Pass gates / StrongARM / trim DAC (mV) | 0.77 / 0.48 / 0.002 | 0.91 / 0.56 / 0.003 | 0.66 / 0.41 / 0.003 |
| Flicker part, in the integrating part (mV) | 0.16 | 0.18 | 0.12 |
| Reset of intp, intn / xm, xp (mV) | 0.11 / 0.24 | 0.13 / 0.30 | 0.11 / 0.22 |
| Referred density at 1 GHz (nV/rtHz) | 22.8 | 32.4 | 14.8 |
| gm into intp - intn (uS) | 310 | 212 | 511 |
| Integration gain, 2 gm over the current (1/V) | 8.6 | 8.6 | 8.5 |
| Window T (ps) | 325 | 472 | 192 |
| Crossing to start of regeneration (ps) | 152 | 223 | 92 |
| Read (ps) | 459 | 613, clock fall | 256 |
| Boxcar to regeneration (mV) | 1.55 | 1.81 | 1.29 |
| CPU (s) | 14.3 | 14.5 | 11.4 |
| Check: predicted sigma (mV) | 0.95 | 1.12 | 0.81 |
| Check: fitted sigma (mV) | 1.06 ± 0.11 | 1.16 ± 0.12 | 0.83 ± 0.09 |
| Check: boxcar's prediction (mV) | 1.34 | 1.58 | 1.10 |
| Check: threshold after q = 0 / 1 (mV) | -0.75 / +0.87 | q stayed at 1, +0.97 | -0.85 / +0.81 |

The CPU is the sum over the three decks (tt and slow two at once, fast alone, on a shared machine), and most of it is the tile transient. An earlier run of the same decks took 10.0, 10.2 and 8.7 s, so the machine's load moves these figures by up to a third.

The pass gates are the largest part, ahead of the input pair. They sit in series with the pair's gates, so their channel noise reaches the gates as the input does. The model's 2.14 mV is about twice what this cell shows.

### Figures, cell with the offset pair

The cell now has an offset pair beside the input pair in `smp_strongarm` (XMop and XMon, 2.6 um, like the input pair, which went from 3 um to 2.6 um). Its gates sit behind their own pass gates (`Xoffset`, a second `smp_input`) and are set by `smp_offset_dac`, a signed current-steering DAC into a pair of rppd resistors (0.5 by 22 um) with a 14 um cmim from offp to offn. `smp_trim_dac.sp` has since been removed. These figures ran on the working tree with `DEV_SCRIPT=build/dev/noise_run.py signoff sim build/dev/dev.toml dev --corner CORNER --schematic`, in `build/runs/noise16_end_tt`, `noise16_end_check_slow` and `noise16_end_fast`, with the same common mode and ph0 as above. The cell was still being sized. The checks at tt and fast ran on the version just before (`noise16_final_check_tt`, `noise16_last_check_fast`), whose DAC devices were written with m in place of ng at the same sizes, and whose figures lie within 1.2% of these. The final cell, as committed at 0475a6c, gives 1.66, 1.98 and 1.37 mV rms at tt, slow and fast inside the characterisation of the CI run on that commit (schematic sampler, `noise_mv_rms` in the `model` benches' output).

| Figure (schematic, offset pair) | tt | slow | fast |
|---|---|---|---|
| `noise_mv_rms` | 1.65 | 1.96 | 1.36 |
| Integrating part (mV) | 1.56 | 1.85 | 1.28 |
| Input pass gates / offset pass gates (mV) | 0.92 / 0.76 | 1.08 / 0.96 | 0.77 / 0.60 |
| StrongARM (both pairs) / offset DAC (mV) | 0.98 / 0.23 | 1.13 / 0.25 | 0.81 / 0.21 |
| Flicker part, in the integrating part (mV) | 0.24 | 0.29 | 0.19 |
| Reset of intp, intn / xm, xp (mV) | 0.21 / 0.49 | 0.25 / 0.61 | 0.20 / 0.41 |
| Referred density at 1 GHz (nV/rtHz) | 33.9 | 48.9 | 21.4 |
| gm into intp - intn (uS) | 197 | 133 | 333 |
| Integration gain, 2 gm over the current (1/V) | 4.6 | 4.5 | 4.8 |
| Window T (ps) | 250 | 365 | 150 |
| Crossing to start of regeneration (ps) | 112 | 162 | 70 |
| Read (ps) | 361 | 541 | 218 |
| Boxcar to regeneration (mV) | 2.73 | 3.25 | 2.20 |
| CPU (s) | 8.2 | 9.4 | 7.2 |
| Check: predicted sigma (mV) | 1.67 | 1.96 | 1.38 |
| Check: fitted sigma (mV) | 1.76 ± 0.18 | 2.16 ± 0.25 | 1.52 ± 0.16 |
| Check: boxcar's prediction (mV) | 2.36 | 2.85 | 1.87 |
| Check: threshold after q = 0 / 1 (mV) | -0.93 / +1.85 | -2.22 / +3.08 | -0.97 / +2.16 |

The offset pair takes half the tail current and none of the signal, so the integration gain falls from about 8.6 to 4.6 per volt. It also adds its own channel noise and that of its pass gates, so the figure is 1.7 to 1.8 times the old cell's. At slow it is 1.96 mV, just under the model's 2.14 mV. The DAC's resistors and currents add only 0.21 to 0.25 mV, behind the 300 fF between offp and offn and the offset pass gates.

### What the checks say

In all six checks the fitted sigma lies within about one standard error (10 to 12%) of the window's prediction, and 2.1 to 3.5 standard errors from the boxcar's. On average it lies 7% above the prediction. One reason may be that the tiles read the window on a decision 1 to 3 mV from the threshold (`imbalance_mv`), while noise decides the cycles near it.

The checks also show a threshold that moves with the state of q at the rising edge. From one state to the other it moves by 1.6 mV at tt and fast in the old cell, and by 2.8 mV (tt) to 5.3 mV (slow) in the new one. After a 1 the threshold rises, so the sampler leans towards alternating decisions. The model carries no such memory. At slow in the old cell the latch did not move q for these small inputs in 299 of 300 cycles, so only the threshold after q = 1 was fitted there.

### What was run and what was not

`input_noise` ran at tt, slow and fast on both cells, with trim 0 and no mismatch, on the schematic. The transient check ran once per corner and cell with seed 16. The snapshot and tile studies ran at tt on the old cell only. The characterisation does not call `input_noise` yet, so `tests/cases/characterisation_CORNER.json` holds no noise and the model still uses `NOISE_MV_RMS`.

The noise at other trim codes was not measured. It needs the code's threshold as `level`, because the reference input must lie near the threshold, and the run fails when the decision puts it more than 10 mV away. The extracted layout, mismatch samples and the noise that enters at xm and xp during regeneration are not covered.

## The rebuilt interpolator

The interpolator was rebuilt with binary slices and a two-stage weight pipeline (`doc/notes/pi.md`), now 802 devices against 1,432. Its characterisation keeps the method above with the new register map: the clocked path drops 24 flops (the parity flop and the register clock logic stay in it), the decoder, the two select muxes and the two hold inverters, and holds the 28 register outputs that the mixers read. The code takes a period longer to reach the outputs, so each code is held seven periods at tt and fast and nine at slow.

`latency_ps` is new: the time from a change of the Gray pins to the first rising edge nearer the new code's phase than the old one's, the latest over the eight outputs. The model's front end keeps a new code off the bits inside that time (`gustrel/frontend.py`, `pi_latency_bits`), so the loop sees the interpolator's pipeline as the lane does. In the lane the pins follow `clk100`, so the figure stands for the lane's latency to within the period that the Gray register may wait.

Since the register clocks come from the input pins, the Gray register loads on the Q or the Ib pin's edge, 420 to 510 ps after the I edge over the three corners in an even quadrant (scratch runs of `pi`). Pins that changed a quarter period after the I edge, their mid-rail 342 ps after it, met that load within 80 to 170 ps: at fast the step from code 0 to 8, which changes two Gray bits, reached the outputs a period early and the hold at code 0 failed its settling check (ph1's period 1235 ps). The pins now change three quarters of a period after the I edge, and a code is read up to 1.25 periods after the change; the first moved edge came 2.46, 2.57 and 2.26 periods after the pins at tt, slow and fast.

| Figure (`signoff sim signoff/lane.toml characterise --corner C --schematic`) | tt | slow | fast |
|---|---|---|---|
| `pi_step_ps` | 19.20 | 19.22 | 19.54 |
| `pi_inl_ps` (even / odd) | 9.5 / 10.2 | 8.9 / 8.9 | 0.3 / 0.2 |
| `pi_phase_spacing_ps` | 10.75 | 11.15 | 6.85 |
| `pi_odd_lead_error_ps` | +9.98 | -10.93 | -6.48 |
| `latency_ps` | 4799 | 5121 | 4527 |
| CPU of the pi part / of the whole characterisation (s) | 39.8 / 81.7 | 52.6 / 115.6 | 42.1 / 83.1 |

The recorded characterisations in `tests/cases/` are these three runs of the cell with register clocks from the pins and the 4:1 blenders, made by their generator. The odd phases now sit within 11 ps of their place at the three corners, against 33 ps early at fast with the 5:1 blenders (`doc/notes/pi.md`).
