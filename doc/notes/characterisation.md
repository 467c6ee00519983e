# Block characterisation

`gustrel/characterise.py` measures the AFE, the sampler and the interpolator at one corner through signoff's `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, and writes one JSON file that the model and the logic bench read. Every figure in it is from the schematic. The files for tt, slow and fast are committed as `tests/cases/characterisation_CORNER.json`, and each names its generator and the run that made it.

## What is measured

| Part | Deck | How |
|---|---|---|
| AFE response per code | `afe_ac.sp` | `rx_term`, `afe`, eight real samplers with clocks low and 30 fF of wire a side, driven by a 1 V differential open-circuit source behind 50 ohm a side. One `ac` per code via `alter`, at the 400 harmonics of the 127-bit pattern. |
| AFE at full swing | `afe_swing.sp` | 800 mVppd source with 80 ps edges driven directly (no channel), codes 0 and 7, each from its own operating point with the far end idle. One real sampler and 7 x 11.5 fF a side stand in for the eight loads. |
| Sampler aperture | `aperture.sp` | A 300 mV, 10 ps pulse stepped from -135 to +255 ps across the clock edge in 15 ps steps, one position per cycle, read on the StrongARM's xp - xm as its common mode falls 50 mV. |
| Trim table | `decision_pass*.sp` | Bisection of the input threshold at trim 0, +-1, +-4, +-16, +-32 and +-63, all codes in one deck per step, each decision the first after its own operating point, read as the sign of the StrongARM's xp - xm when the clock falls through 90% of vdd. |
| Clock-to-q | `clock_to_q.sp` | Inputs of 5, 10, 20, 40 and 80 mV either side of the offset, each after a 100 mV input of the other sign so that q starts opposite the decision. |
| Interpolator | `pi_phase.sp` | Codes 0 and 8 on the Gray pins, ph0, ph2, ph4 and ph6 read per hold. |

The large-signal delay is the mean shift of the output's zero crossings behind the source's. The compression level A is the least-squares fit of output = A tanh(linear / A), where the linear prediction is the AC sweep applied to the same source and aligned by cross-correlation. At code 7 the fit is poor (its residual is stored as `fit_rms_mv`), because the inner stages saturate before the output does.

The aperture is the centroid of the positive impulse response after the clock's mid-rail crossing at the sampler pin. Responses under 15% of the peak are dropped, because the StrongARM remembers its last decision by a few mV at the read. The width is the response's area over its peak.

The threshold search does not read q. Near the threshold the StrongARM may not have resolved when the clock falls, and q then still moves or keeps the previous bit. The sign of xp - xm just before reset is already the decision, and at the slow corner it is still nearly linear in the input there (about 32 mV per mV), so a decision that is not finished still points the right way.

The sensitivity comes from the regeneration fit clock-to-q = t0 + tau ln(1 mV / input), solved for the input that resolves exactly at the clock's falling edge. The fit takes only the inputs whose q moved before that edge, because a decision that completes in the output latch after reset no longer follows the StrongARM's regeneration. An input that left q unmoved for a whole cycle is stored as null in `clk_to_q_by_input_ps`, and the run fails if such an input lies above the fitted sensitivity. At tt and fast this is a noiseless figure, much smaller than the 5 mV that the voltage budget carries. At slow it is not (see below).

## Interpolator

The pi cell has no operating point of its own, because every C2MOS flop leaves its master or its slave floating while its clock is static. We therefore start the transient with `uic` from the registers' settled content at the first code. A small deck runs the decoder alone at that code (`pi_decode0.sp`), and `.ic` holds the master and slave of all 42 flops (the Gray register and both weight registers) at the levels a settled run leaves there. The rest of the cell starts at 0 V and the supply is at its full value from the start. Forcing the same nodes without `uic` also works, but that operating point needs gmin stepping and costs about 20 CPU s at tt.

From this start every output is a period apart within 1 ps after three periods. The first code is held two periods, then the pins go to the second code and stay there five periods. A change on the pins reaches no output within two periods (at tt the last old ph6 edge comes 2.4 periods after the change and the first new ph0 edge 2.7 periods after it), so the first code is read on the last two edges of each output up to two periods after the change. The second code is read on the last two edges before the end, which lies half a period after the last clock edge. The first edge after an eight-code step overshoots by about 10 ps at ph0 and ph2, so those outputs need three new edges. Both edges of every reading must be a period apart within 1 ps, and the phase must move by the code difference within four steps, which fails the run if an output still showed the old code or already showed the new one.

We use a maximum step of 10 ps. At 20 ps the edges moved by up to 3.5 ps, a sixth of a code step, and 5 ps cost half as much again as 10 ps.

The mixers behind ph2, ph4 and ph6 run 16, 32 and 48 codes ahead of ph0's, so one hold gives four codes. The table therefore holds ph0 measured at codes 0 and 8 and the other mixers' outputs at 16 to 56, with `measured_output` saying which. The phase at the other codes is interpolated, and `inl_ps` is the measured codes' deviation from a line of one step a code.

## JSON layout

The layout follows the shared one, with these additions.

| Key | Contents |
|---|---|
| `generator`, `run` | the script and the signoff command that made the file |
| `afe_common_mode_v` | AFE output common mode at the operating point, used as the sampler input level |
| `afe_large_signal` | `delay_ps`, `small_signal_delay_ps` and `excess_delay_ps` per code, and `compression` with `tanh_level_mv`, `fit_rms_mv`, `peak_mv` and `linear_peak_mv` |
| `sampler.trim_mv` | 127 thresholds for trim -63..63, linear between `trim_measured` |
| `sampler` extras | `read_delay_ps`, `positions_ps`, `response_mv`, `regeneration_tau_ps`, `clk_to_q_by_input_ps` |
| `pi` extras | `measured_code`, `measured_phase_ps`, `measured_output`, `inl_ps`, `step_ps`, `max_step_ps` |
| `cpu_s` | CPU seconds of each part |

## CPU and results per corner

CPU seconds of each part, from `signoff sim signoff/lane.toml model --corner CORNER` on the schematic (the tt and fast columns each ran beside one other run). The committed files come from later reruns with the same figures, which ran beside each other and took 173.9 s (tt) and 170.5 s (fast), so contention alone moves these totals by about 30%. The first tt column is the run before the interpolator started from its registers.

| Part | tt before | tt | fast | slow |
|---|---|---|---|---|
| AFE AC, eight codes | 15.7 | 17.8 | 10.8 | 13.3 |
| AFE full swing, codes 0 and 7 | 7.8 | 6.2 | 5.6 | 8.0 |
| Sampler (aperture, 77 trim decisions, clock-to-q) | 44.3 | 44.4 | 43.7 | failed in the trim search |
| Interpolator | 123.5 | 65.6 | 82.0 | not reached |
| Total | 191.3 | 133.9 | 142.0 | |

After the trim read moved before reset, tt was rerun (`signoff sim signoff/lane.toml model --corner tt`, schematic) beside the slow and fast runs on a loaded machine. It took 20.3 s (AFE AC), 9.5 s (full swing), 69.9 s (sampler, now with 20 clock-to-q cycles) and 87.9 s (interpolator), 187.6 s in total, which is over the 180 s a corner. The AFE and interpolator figures are unchanged, the sensitivity is 0.55 mV and `tests/cases/characterisation_tt.json` comes from this run. The fast rerun had only reached clock-to-q when these notes were written, so the fast file has not been refreshed. Its trim search gives the committed thresholds at every code except 0, which moved from +0.39 to -0.39 mV, one step of the search about a threshold that lies at 0 mV.

The interpolator phases at tt moved by at most 0.03 ps and every other tt figure is unchanged.

| Figure (schematic) | tt | fast |
|---|---|---|
| Aperture after the clock edge (ps) | 56.1 | 34.6 |
| Aperture width (ps) | 144.1 | 84.8 |
| Mean trim step (mV) | 1.89 | 1.26 |
| Threshold at trim +63 (mV) | 119.4 | 80.3 |
| Offset at trim 0 (mV) | 1.17 | 0.39 |
| Clock-to-q at 80 mV (ps) | 366.6 | 230.1 |
| Interpolator step (ps) | 19.16 | 19.52 |
| Interpolator INL (ps) | 10.4 | 0.39 |
| AFE gain at 1.6 GHz, code 0 / 7 (dB) | -4.11 / 12.66 | -3.45 / 12.84 |
| AFE boost, code 0 / 7 (dB) | 0.83 / 17.31 | 1.70 / 17.77 |
| AFE large-signal delay, code 0 / 7 (ps) | 86.3 / 66.2 | 48.1 / 33.9 |

## Design failures met

We first held each code for two and then three periods, assuming the code reached ph0 a period after the pins. At tt ph0 moved only in the third period and ph4 and ph6 not within three, so the reading caught the old code. We now hold five periods, and the reduction also checks that every output moved by about the code difference, because an output still on the old code passes the period check.

At the slow corner (1.14 V, 125 C) the trim search first failed. For an input a few mV from the threshold the StrongARM had not resolved when the clock fell, so q was still moving at the read and the bisection returned thresholds that did not rise with the code (trim 0 at -19.5 mV, +1 at +7.5 mV and -1 at +37.8 mV). Reading q just before the next rising edge did not help, because with 2 mV at trim +1 the latch still held 0.41 V there. We now read xp - xm before reset, as the sampler's own testbench does.

The new read moved the tt thresholds by up to 1.56 mV, two steps of the search (trim -1 / 0 / +1 from -1.61 / 1.17 / 3.17 mV to -3.17 / -0.39 / 3.17 mV, and +-63 now at exactly -119.36 / 119.36 mV). The cell has no mismatch in these runs, so its thresholds should be odd in the trim code. The q read gave an offset of +1.17 mV and an uneven pair at +-1, while the new read is odd in the code within the search's 0.78 mV resolution. We take this to mean that q is set faster than it is cleared, so reading q at the falling edge also biased the tt search by one to two steps. Fast resolves every search input well before the edge, and its committed thresholds are already odd in the code.

The clock-to-q bench then failed at slow, because the 5 mV input never moved q and the next input of the other sign found q already where it was going. Each small input now follows a large one of the other sign, and a missed decision is recorded as such instead of failing the run.

## Slow corner

Figures from `signoff sim signoff/lane.toml model --corner slow` on the schematic. That run failed in the interpolator, so no characterisation file was written. The sampler figures below were reduced from the same run's output files with the same functions.

| Figure (schematic, slow) | Value |
|---|---|
| Threshold at trim -1 / 0 / +1 (mV) | -3.95 / 0.39 / 3.95 |
| Threshold at trim -63 / +63 (mV) | -149.05 / 149.05 |
| Mean trim step (mV) | 2.37 |
| Clock-to-q at 10 / 20 / 40 / 80 mV (ps) | 839 / 652 / 585 / 529 |
| Sensitivity, resolved before the clock falls (mV) | 24.3 |
| Regeneration time constant (ps) | 80 |

A 5 mV input does not move q at slow at all, so the sampler keeps its previous bit. A 10 mV input gives the right q, but only 839 ps after the rising edge, after reset has started. The model's voltage budget carries 5 mV of sensitivity, which the sampler does not meet at slow.

The interpolator then failed its settle check: ph0 at code 0 had periods of 1364, 1207 and 1232 ps in the three periods before the code change, where tt settles within 1 ps after three. After the change to code 8 the phase moved over about three periods (periods of 1306, 1302, 1272 and 1251 ps), and at the end ph0 and ph4 were still 0.9 and 1.2 ps off the clock period. The slow interpolator therefore needs about twice the present hold. Its transient took 92.4 CPU s for seven periods, so a longer hold would take the total well past 180 s a corner.

## Known limits

The trim search is now the second largest part. Each decision needs its own operating point, and putting the eleven codes of one step in a single transient with eleven samplers cost 9.2 CPU s against 6.5 s for eleven separate transients, so we kept one transient per decision. The trim table is sampled at 11 codes, so the binary steps between them are not seen. There is no slow file yet, because the interpolator does not settle within the hold at slow.
