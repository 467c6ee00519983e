# Block characterisation

`gustrel/characterise.py` measures the AFE, the sampler and the interpolator at one corner through signoff's `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, and writes one JSON file that the model and the logic bench read. Every figure in it is from the schematic. The tt file is committed as `tests/cases/characterisation_tt.json`, and it names its generator and the run that made it.

## What is measured

| Part | Deck | How |
|---|---|---|
| AFE response per code | `afe_ac.sp` | `rx_term`, `afe`, eight real samplers with clocks low and 30 fF of wire a side, driven by a 1 V differential open-circuit source behind 50 ohm a side. One `ac` per code via `alter`, at the 400 harmonics of the 127-bit pattern. |
| AFE at full swing | `afe_swing.sp` | 800 mVppd source with 80 ps edges driven directly (no channel), codes 0 and 7, each from its own operating point with the far end idle. One real sampler and 7 x 11.5 fF a side stand in for the eight loads. |
| Sampler aperture | `aperture.sp` | A 300 mV, 10 ps pulse stepped across the clock edge in 15 ps steps, one position per cycle, read on the StrongARM's xp - xm as its common mode falls 50 mV. |
| Trim table | `decision_pass*.sp` | Bisection of the input threshold at trim 0, +-1, +-4, +-16, +-32 and +-63, all codes in one deck per step, each decision the first after its own operating point. |
| Clock-to-q | `clock_to_q.sp` | Inputs of 5, 20 and 80 mV either side of the offset. |
| Interpolator | `pi_phase.sp` | Codes 0 and 8 on the Gray pins, ph0, ph2, ph4 and ph6 read per hold. |

The large-signal delay is the mean shift of the output's zero crossings behind the source's. The compression level A is the least-squares fit of output = A tanh(linear / A), where the linear prediction is the AC sweep applied to the same source and aligned by cross-correlation. At code 7 the fit is poor (its residual is stored as `fit_rms_mv`), because the inner stages saturate before the output does.

The aperture is the centroid of the positive impulse response after the clock's mid-rail crossing at the sampler pin. Responses under 15% of the peak are dropped, because the StrongARM remembers its last decision by a few mV at the read. The width is the response's area over its peak.

The sensitivity comes from the regeneration fit: clock-to-q = t0 + tau ln(1 mV / input), solved for the input that resolves exactly at the clock's falling edge. It is a noiseless figure, much smaller than the 5 mV that the voltage budget carries.

## Interpolator

The pi cell has no operating point that ngspice finds (gmin and source stepping both fail after two CPU minutes), so the run starts from a supply ramp with `uic`. From that start ph0 needs about five periods to reach 1250 ps, so the first code is held for seven periods and the last two periods must agree within 1 ps. Each later code is held five periods, because a change on the Gray pins reaches ph0 only in the third period after it (at tt ph0 still showed the old code two periods after the change), and both edges before the next change must again be a period apart within 1 ps. The phase must also move by the code difference within four steps.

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
| `sampler` extras | `read_delay_ps`, `positions_ps`, `response_mv`, `regeneration_tau_ps`, `clk_to_q_by_input_ps`, `trim_superposition_error_mv` |
| `pi` extras | `measured_code`, `measured_phase_ps`, `measured_output`, `inl_ps`, `step_ps`, `max_step_ps` |
| `cpu_s` | CPU seconds of each part |

## Design failures met

We first held each code for two and then three periods, assuming the code reached ph0 a period after the pins. At tt ph0 moved only in the third period and ph4 and ph6 not within three, so the reading caught the old code. We now hold five periods, and the reduction also checks that every output moved by about the code difference, because an output still on the old code passes the period check.

## Known limits

The whole run takes more than the 3 CPU minutes a corner that the plan allows, and most of it is the interpolator's start-up. The trim table is sampled at 11 codes, so the binary steps between them are not seen. The superposition error (the +63 threshold against the sum of its bits) is stored so the model can judge how far a bit-weight table would be off.
