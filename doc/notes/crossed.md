# Crossed corners

The sign-off corners in `signoff/lane.toml` pair slow transistors with heat and weak passives, and fast transistors with cold and strong passives. Our inverter-based blocks are not always at their worst there. At the small overdrive of a 1.14 V inverter a device carries less current cold than hot, and the resistor and capacitor corners move independently of the transistors. So we keep a second configuration, `sweeps/crossed.toml`, with four crossed corners and one short bench per block. Its corners and limits are its own, CI never runs it, and `make crossed` runs it whole with `signoff run`.

| Corner | Process | Supply | Temperature | Resistors, capacitors, HBT |
|---|---|---|---|---|
| slow_cold | ss | 1.14 V | -40 C | wcs |
| fast_hot | ff | 1.14 V | 125 C | bcs |
| slow_bcs | ss | 1.14 V | 125 C | bcs |
| fast_wcs | ff | 1.26 V | -40 C | wcs |

Each block is run through the shortest bench that exercises it. The rows copy the specification's figures where a bench prints one. The interpolator has no figure in the specification, so its two rows are stretch rows that only print (the spacing against the 15 ps of static timing error in the plan's budget, the step against its nominal 19.53 ps).

| Block | Bench | Row | Limit |
|---|---|---|---|
| `rx_term` | `term_ac` | `return_loss` (stretch, as in the specification) | at most -15 dB |
| `bias` | `bias_dc` | `bias_current` (stretch) | printed only |
| `afe` | `afe_ac` | `boost_min`, `boost_max` | at most 2 dB, at least 11 dB |
| `sampler` | `sampler_trim`, nominal, no mismatch samples | `trim_range` | at least 48 mV |
| `demux` | `dr2_demux_pair` | `demux_misaligned` | 0 of 8 releases |
| `pi` | `dr34_pi_phases` | `pi_spacing`, `pi_step` (stretch) | 15 ps, printed only |

## Results

Every figure is from a schematic simulation in ngspice with the PDK's models and estimated wire loads. The first four benches were run with `signoff sim -j 2 sweeps/crossed.toml BENCH` (all four corners in one command). The demux and interpolator benches were run one corner at a time with `signoff sim -j 1 --out build/signoff/crossed.sim.BENCH.CORNER sweeps/crossed.toml BENCH --corner CORNER`, two at once. While the failures below stand, `make crossed` ends in SIGNOFF FAIL, because this configuration keeps no pending rows.

| Bench | Figure | slow_cold | fast_hot | slow_bcs | fast_wcs |
|---|---|---|---|---|---|
| `term_ac` | return loss at 1.6 GHz | -21.7 dB | -22.3 dB | -22.4 dB | -21.4 dB |
| | differential resistance, pad capacitance per side | 108.4 ohm, 212 fF | 91.6 ohm, 188 fF | 91.6 ohm, 188 fF | 108.4 ohm, 212 fF |
| `bias_dc` | output current (spread of eight) | 6.35 uA (0) | 16.23 uA (0) | 15.22 uA (0) | 7.41 uA (0) |
| | power | 0.074 mW | 0.186 mW | 0.174 mW | 0.096 mW |
| `afe_ac` | boost, code 0 / code 7 | -4.90 / **1.72 dB** | 1.10 / 17.04 dB | -1.70 / 12.11 dB | **2.63** / 21.94 dB |
| | gain at 10 MHz, bandwidth at code 0 | 1.56 dB, 1.31 GHz | 0.24 dB, 8.77 GHz | 0.60 dB, 2.15 GHz | 1.35 dB, 11.5 GHz |
| | power, output common mode | 0.98 mW, 0.566 V | 10.71 mW, 0.570 V | 3.56 mW, 0.563 V | 10.93 mW, 0.632 V |
| `sampler_trim` | trim range (low end / high end) | **no figure** (217.4 mV, -217.6 / 217.4, see below) | 475.0 mV (-475.0 / 475.0) | 462.2 mV (-462.2 / 462.2) | 267.8 mV (-270.6 / 267.8) |
| | mean step, INL, monotonic | no figure (3.45 mV, 6.1 steps, no) | 7.54 mV, 0.46 steps, yes | 7.34 mV, 0.61 steps, yes | 4.27 mV, 0.67 steps, yes |
| | offset at code 0, residual | no figure (-2.4, 0.5 mV) | 0.17, 0.30 mV | 0.50, 0.70 mV | 0.17, 0.30 mV |
| | clock to q, 40 mV / 400 mV | **no figure** (q missed at 40 mV / 486 ps) | 210 / 158 ps | 490 / 303 ps | 217 / 155 ps |
| | DAC and input common mode at code 0, ib | no figure (574.1, 566.2 mV, 6.34 uA) | 558.9, 569.9 mV, 16.18 uA | 562.7, 563.4 mV, 15.13 uA | 623.8, 631.8 mV, 7.41 uA |
| `dr2_demux_pair` | releases misaligned | **no figure** (operating point) | 0 of 8 | 0 of 8 | 0 of 8 |
| `dr34_pi_phases` | phase spacing error | **116.8 ps** | 11.1 ps | **181.4 ps** | **33.9 ps** |
| | step, INL | 18.84, 22.8 ps | 19.19, 14.7 ps | 18.70, 27.8 ps | 18.96, 25.9 ps |
| | dk skew, duty error, power | 2.05 ps, 9.1 %, 2.29 mW | 0.46 ps, 9.1 %, 2.74 mW | 5.53 ps, 12.6 %, 2.14 mW | 8.87 ps, 14.3 %, 3.63 mW |

Figures in bold miss their row. The sampler figures are from the cell with the offset pair and its DAC, fed from `bias` as in the lane (`signoff sim sweeps/crossed.toml sampler_trim --corner slow_cold,fast_hot,slow_bcs,fast_wcs --samples 0 -j 2`, `build/runs/sampler16_crossed`).

### Whole run with the offset-pair sampler

`make crossed CORES=2` ran end to end on a worktree of commit 0475a6c (the offset-pair sampler and its DAC, schematic throughout, 45.5 minutes of wall time, 75.4 CPU minutes by `/usr/bin/time`). It ended in SIGNOFF FAIL with the same four rows missed as the table above: `boost_min` at fast_wcs, `boost_max` at slow_cold, `trim_range` with no figure at slow_cold, and `demux_misaligned` with no operating point at slow_cold. `afe_ac` and `dr34_pi_phases` load the AFE and the interpolator with the new sampler, so their figures moved:

| Figure | slow_cold | fast_hot | slow_bcs | fast_wcs |
|---|---|---|---|---|
| `afe_ac` boost, code 0 / code 7 | -3.41 / **4.30 dB** | 1.10 / 20.11 dB | -1.66 / 14.55 dB | **2.64** / 25.67 dB |
| `sampler_trim` range, INL, monotonic | **no figure** | 475.0 mV, 0.46 steps, yes | 462.2 mV, 0.61 steps, yes | 267.8 mV, 0.67 steps, yes |
| `dr2_demux_pair` misaligned | **no figure** | 0 of 8 | 0 of 8 | 0 of 8 |
| `dr34_pi_phases` spacing error, step | **132.2 ps**, 18.81 ps | 12.0 ps, 19.19 ps | **208.2 ps**, 18.61 ps | **34.1 ps**, 18.96 ps |

### Whole run with the rebuilt interpolator

`make crossed CORES=3` ran end to end on a worktree of commit 57d3575 (the rebuilt
interpolator and the settled `dr34_pi_phases`, schematic throughout, 21.7 minutes of
wall time on three cores and 50.1 CPU minutes by `time`, beside other runs). It ended
in SIGNOFF FAIL with the same four rows missed as before (`boost_min` at fast_wcs,
2.64 dB; `boost_max` at slow_cold, 4.30 dB; `trim_range` with no figure at slow_cold;
`demux_misaligned` with no operating point at slow_cold). The interpolator's rows are
stretch rows here and print:

| `dr34_pi_phases` | slow_cold | fast_hot | slow_bcs | fast_wcs |
|---|---|---|---|---|
| spacing error | **19.53 ps** | 4.34 ps | **17.68 ps** | **36.86 ps** |
| step, INL | 18.95, 25.9 ps | 19.21, 14.5 ps | 19.16, 17.1 ps | 18.97, 25.6 ps |
| dk skew, duty error, power | 0.51 ps, 6.6 %, 2.22 mW | 0.68 ps, 8.7 %, 2.61 mW | 0.38 ps, 5.4 %, 2.08 mW | 9.19 ps, 14.1 %, 3.49 mW |
| periods to settle, worst code | 10 | 9 | 11 | 7 |

Read once every phase has settled, the slow crossings fall from 132.2 and 208.2 ps to
19.5 and 17.7 ps: most of the old figures were a window read before the cell settled.
What remains is the odd phases sitting early wherever the blenders' ramps are not
those of tt, as at the sign-off slow and fast corners (`doc/notes/pi.md`).

### Whole run with register clocks from the pins and 4:1 blenders

`make crossed CORES=3` ran end to end on a worktree of commit 3fe437b (register clocks
from the input pins, 4:1 blenders with the heavier mixer output load, schematic
throughout, 1366 s of wall time on three cores beside the lane runs). It ended in
SIGNOFF FAIL with the same four rows missed as before (`boost_min` at fast_wcs,
2.64 dB; `boost_max` at slow_cold, 4.30 dB; `trim_range` with no figure at slow_cold;
`demux_misaligned` with no operating point at slow_cold). The interpolator's stretch
rows print:

| `dr34_pi_phases` | slow_cold | fast_hot | slow_bcs | fast_wcs |
|---|---|---|---|---|
| spacing error | 10.08 ps | 6.94 ps | 11.08 ps | 8.52 ps |
| step, INL | 18.97, 25.3 ps | 19.22, 13.8 ps | 19.18, 15.5 ps | 18.97, 25.3 ps |
| dk skew, duty error, power | 0.73 ps, 7.9 %, 2.23 mW | 1.06 ps, 6.4 %, 2.66 mW | 0.55 ps, 2.7 %, 2.08 mW | 5.08 ps, 10.7 %, 3.52 mW |
| periods to settle, worst code | 8 | 9 | 10 | 7 |

The spacing now holds its 15 ps at all four crossings, as at the three sign-off
corners (`doc/notes/pi.md`).

### Whole run with the AFE on its held rail

`make crossed CORES=2` ran end to end on a worktree of commit be4aac3 (the AFE on its
held rail with steered boost segments, the demux bench started from 0 V, schematic
throughout, 2585 s of wall time and 4280 CPU seconds by `time`, beside the lane runs).
It ended in SIGNOFF FAIL on the sampler's two rows only (`trim_range` and
`sampler_clkq_5mv`). Every AFE row and the loop's rows are met at all four crossings,
and the demux pair finds its operating point and releases correctly everywhere.

| Figure | slow_cold | fast_hot | slow_bcs | fast_wcs |
|---|---|---|---|---|
| `afe_ac` boost, code 0 / code 7 | -0.42 / 14.01 dB | 0.81 / 15.57 dB | -0.64 / 13.75 dB | 1.49 / 17.07 dB |
| smallest step between codes | 1.70 dB | 1.60 dB | 1.55 dB | 1.82 dB |
| AFE power, output common mode | 1.37 mW, 0.628 V | 2.87 mW, 0.495 V | 2.31 mW, 0.590 V | 2.16 mW, 0.543 V |
| rail, loop amplifier output, wells' forward bias | 1.121 V, 0.091 V, 532 mV | 0.885 V, 0.625 V, 43 mV | 1.057 V, 0.394 V, 295 mV | 1.019 V, 0.700 V, -30 mV |
| loop's room, phase margin, start-up | 18 mV, 112 deg, 0.99 us | 365 mV, 63 deg, 0.96 us | 255 mV, 75 deg, 0.98 us | 410 mV, 82 deg, 0.95 us |
| replica gm against 0.8 / rppd | 284 uS, -27.7 % | 386 uS, -17.3 % | 327 uS, -29.9 % | 360 uS, -8.4 % |
| `sampler_trim` | **no figure**: q missed at 40 mV | **no figure**: the end at code -63 lies beyond the driver's reach | 334 mV, INL 4.9 steps, monotonic; clock to q 465 / 581 ps at 40 / 5 mV | 445 mV; clock to q 269 ps at 40 mV, **5 mV missed** |
| `dr2_demux_pair` misaligned | 0 of 8 | 0 of 8 | 0 of 8 | 0 of 8 |
| `dr34_pi_phases` spacing error, step | 10.08, 18.97 ps | 6.94, 19.22 ps | 11.08, 19.18 ps | 8.52, 18.97 ps |

The loop holds the stages' current, not their gm: the replica's gm times the reference's
rppd falls 8 to 30% below its tt value at the crossings, as the devices' gm per current
moves with temperature. The boost holds anyway, because each segment's step is a ratio
of conductances. At ss, 1.14 V, -40 C the loop has 18 mV of room left.

The sampler bench now drives its samplers from the last AFE stage on the held rail, so
its input common mode follows the AFE's. At slow_cold 0.628 V is still too low for the
StrongARM to resolve 40 mV before its clock falls, at fast_hot the stage's swing on a
0.885 V rail cannot reach the threshold of code -63, and at fast_wcs a 5 mV input at the
calibrated threshold did not reach q before the clock fell. These stay pending
(`crossed_sampler_slow_cold`) with the sampler's regeneration and its common mode.

### Whole run with the calibration drain switches

`make crossed CORES=2` ran end to end on a worktree of commit 8ffa7a7 (the first stage's
gm inverters reach its outputs through the calibration switches, schematic throughout,
2889 s of wall time for the benches beside other runs; its CPU time was not recorded).
It ended in SIGNOFF FAIL on the same two sampler rows as before, and every AFE, loop
and demux row is met at all four crossings. The sampler, bias, termination, demux and
interpolator did not change, and their figures are those of the run on be4aac3.

| Figure | slow_cold | fast_hot | slow_bcs | fast_wcs |
|---|---|---|---|---|
| `afe_ac` boost, code 0 / code 7 | -0.72 / 13.72 dB | 0.58 / 15.41 dB | -0.92 / 13.60 dB | 1.25 / 16.87 dB |
| smallest step between codes | 1.70 dB | 1.60 dB | 1.55 dB | 1.82 dB |
| AFE power, output common mode | 1.35 mW, 0.626 V | 2.85 mW, 0.495 V | 2.28 mW, 0.588 V | 2.14 mW, 0.545 V |
| rail, loop amplifier output, wells' forward bias | 1.122 V, 0.092 V, 531 mV | 0.885 V, 0.626 V, 43 mV | 1.057 V, 0.396 V, 294 mV | 1.019 V, 0.701 V, -30 mV |
| loop's room, phase margin, start-up | 19 mV, 112 deg, 0.99 us | 364 mV, 63 deg, 0.96 us | 256 mV, 75 deg, 0.98 us | 409 mV, 82 deg, 0.95 us |

The switches cost 0.15 to 0.3 dB of code 7 at the crossings. With `cal` asserted, the
long channel sending and the extracted AFE, the calibration bench's deck run by hand at
slow_cold and fast_hot (the thresholds and aperture of the recorded slow characterisation
at both, since no characterisation of these corners is recorded) left the calibrated
threshold where the quiet line put it, with 0.16 and 1.34 mVpp at the samplers.

## Failures

Every failing case stays in the configuration, and each stands in `signoff/pending` with its figure. None was mended yet. The interpolator is discussed last.

### AFE at slow_cold: no boost

At ss, 1.14 V and -40 C the AFE draws 0.98 mW against 3.56 mW at slow_bcs, which has the same process and supply at 125 C. Code 7 reaches only 1.72 dB, and code 0 falls to -4.90 dB. Its bandwidth at code 0 is 1.31 GHz.

The inverter stages sit near threshold. With gate and drain at 0.6 V, a 1 um nmos carries 5.4 uA at ss and -40 C against 16.6 uA at ss and 125 C (18.4 uA at tt). A 1.5 um pmos with 0.54 V of gate drive carries 1.5 uA against 8.8 uA. So the stage currents drop to about a quarter, and the poles and the active-inductor loads move down with them. Every stage loses boost, as the gain at 1.6 GHz over the gain at 10 MHz shows for code 7 (scratch AC run on the same netlist).

| Stage | slow_cold | slow_bcs |
|---|---|---|
| CTLE 1 | 3.83 dB | 8.29 dB |
| CTLE 2 | 1.15 dB | 3.67 dB |
| VGA 1 | -2.09 dB | -0.06 dB |
| VGA 2 | -1.20 dB | 0.32 dB |

Note that the sign-off slow corner (ss, 125 C) never shows this, because at this small overdrive the rise of the threshold voltage with cold outweighs the gain in mobility. A fix has to give the stages more current at cold and low supply, and it must be checked at all seven corners.

### AFE at fast_wcs: code 0 peaks

At ff, 1.26 V and -40 C with wcs passives, code 0 gives 2.63 dB, above the 2 dB limit. The sign-off fast corner gives 1.83 dB with bcs passives. The wcs rppd (286 ohm/sq) raises the fixed gate resistance of every load, and the wcs MIM lowers the load zero. With cold fast devices the load's 1/gm is smallest, so the loads peak even with every boost switch closed. The first CTLE stage adds 1.22 dB at 1.6 GHz here against 0.63 dB at fast_hot (code 0, scratch AC run). A smaller fixed gate resistance in that stage is where we would look first, but code 7 at slow must keep its 11 dB.

### Sampler at slow_cold: decisions do not finish

`sampler_trim` prints no figures at slow_cold. Its 2.6 um nmos input pair carries about a third of its current at ss and 125 C, so the StrongARM integrates about three times slower, and a 40 mV input alternating every cycle left q unmoved, which stops the bench at the clock-to-q segment. The trim range follows the bias block's current, which is 6.34 uA there against 10 uA at tt. A copy of the deck that only reports the missed decisions (`build/runs/sampler16_crossed_slow_cold_relaxed`, ngspice, 59 CPU s) gave the figures in brackets above. We read its INL of 6.1 steps and the non-monotonic codes as decisions still open when the clock falls, where the searches read xp - xm before it has split, and not as the DAC's, whose DC step at slow_cold is as even as at the other corners. At 400 mV the sampler works, with 486 ps of clock to q.

The wide ranges at fast_hot and slow_bcs come from the same bias current (16.2 and 15.1 uA). Their ends lie beyond the first window of the end searches (0.6 V at the driver input, which gives about 510 mV at fast_hot), so those searches retry over 0.9 V.

### Demux pair at slow_cold: no operating point (bench mended)

`dr2_demux_pair` at slow_cold used to fail before its first transient. Gmin stepping, source stepping and the transient operating point all failed, because the dynamic TSPC nodes have no defined DC state, and no release was simulated. A scratch copy started with `uic` and a 200 ps supply ramp gave 0 wrong edge bits at the releases at positions 0 and 4 (253 CPU seconds), so the failure was the bench's operating point and not the demux.

The bench now starts as the `pi` benches do. The supply ramps from 0 V over 200 ps and the transient starts with `uic`. Every phase, data and edge source and all eight releases also come one period (1.25 ns) later than before, and the run is 17.25 ns long. We added that delay because the synchroniser flops come up with the supply before the asserted reset can pull them down. In a single-release scratch run at slow_cold without it, the relaunch flop's output rose to 0.62 V during the ramp and was still at 0.29 V at the first release (300 ps). With the delay, every node of the reset chain and the dividers is at 0 V when the first release comes at 1550 ps. The words are still read at the 2nd and 3rd clk100 edges, now counted from the release, and the logic threshold is half the final supply. At tt a single release gave the same data and edge words as the old bench, with the clocks 1.25 ns later to within 3 ps. These scratch runs took about 60 CPU seconds each.

The whole bench was then run at tt and at slow_cold, both at once beside other jobs on the machine:

| Corner | Command | Misaligned | Releases | Wrong edge bits | CPU |
|---|---|---|---|---|---|
| tt | `signoff sim signoff/lane.toml dr2_demux_pair --corner tt -j 1 --out build/helper_dr2_tt` | 0 | 8 | 0 at every release | 456 s |
| slow_cold | `signoff sim sweeps/crossed.toml dr2_demux_pair --corner slow_cold -j 1 --out build/helper_dr2_cold` | 0 | 8 | 0 at every release | 453 s |

Both met their rows (`dr2_misaligned` and `dr2_releases` at tt, `demux_misaligned` at slow_cold), and tt gives the 0 of 8 recorded before. The other three crossed corners, the sign-off slow and fast corners and a whole `make crossed` have not been run with the new start, so the other tables in this note still show the old bench.

### Interpolator at slow_cold, slow_bcs and fast_wcs: odd phases off (5:1 blenders, mended)

`dr34_pi_phases` misses the 15 ps spacing at three corners. The gaps between successive rising edges, against 156.25 ps, show two separate effects (from the `trise` values in each run's log).

| Corner | Gaps at codes 0 to 37 | Gaps at code 53 around `ph3` | Spacing error |
|---|---|---|---|
| fast_hot | 148 to 167 ps | 156, 154 ps | 11.1 ps |
| slow_cold | alternate near 143 and 170 ps | 67, 273 ps | 116.8 ps |
| slow_bcs | 135 to 191 ps, uneven | 79, 338 ps | 181.4 ps |
| fast_wcs | alternate near 123 and 189 ps | 123, 190 ps | 33.9 ps |

First, every odd phase rises early by a fixed amount: about 13 ps at slow_cold, 5 to 10 ps at slow_bcs and 33 ps at fast_wcs. The odd phases come from blenders of two mixer outputs 312 ps apart, whose crossing depends on the slope of both edges and on the blender's pmos to nmos strength. The 5:1 ratio that centres the crossing at tt does not hold at these corners. We have not separated the share of the device strengths from that of the wire loads, which follow the capacitor corner. Second, at code 53 `ph3` follows `ph2` by only 67 to 79 ps at both ss corners, and its high time grows (739 ps against 662 ps at slow_cold). We reran slow_cold from a scratch copy of the deck with a sixth window at 36 ns, which is 9.3 ns after the change to code 53 instead of 3.3 ns (646 CPU seconds). There the gaps are back to 142 and 171 ps. So the second effect is the interpolator still settling after a jump of 16 codes, and the bench reads its last window too early at the ss corners. The CDR moves the code one step at a time, so this matters for the bench more than for the lane. slow_bcs probably behaves the same, but it was not rerun. With the code settled, the spacing error at slow_cold is about 15 ps, set by the odd phases alone.

The step (18.70 to 19.19 ps) stays close to 1/64 of the period at every corner, and INL is 14.7 to 27.8 ps. Note that `dr34_pi_phases` has only been run at tt in CI (5.98 ps), so the sign-off slow and fast corners have not been checked either. The cell has not been changed here, because a new blender balance has to hold at every corner and needs its own design work.

## CPU time

CPU seconds are user plus system time of the `signoff sim` command and its ngspice runs, measured with `/usr/bin/time`. The first four benches were timed over all four corners together.

| Bench | slow_cold | fast_hot | slow_bcs | fast_wcs |
|---|---|---|---|---|
| `term_ac` | 4.4 s for all four | | | |
| `bias_dc` | 6.4 s for all four | | | |
| `afe_ac` | 6.5 s for all four | | | |
| `sampler_trim` | 237 s for all four | | | |
| `dr2_demux_pair` | 117 s (stopped at the operating point) | 1070 s | 1037 s | 1157 s |
| `dr34_pi_phases` | 448 s | 464 s | 470 s | 524 s |

A whole `make crossed` therefore costs about 92 CPU minutes, most of it in the demux pair, or about 49 minutes on two cores.
