# lane: operating point and CPU time

## No operating point

The first lane deck asked ngspice for an operating point. Gmin stepping failed on
the `pi` cell alone after 106 s, and on the whole lane source stepping failed too
after 264 s (tt, schematic). The flops and latches of `pi` and `demux` have dynamic
nodes and bistable loops, so there is no unique DC solution to find.

Every lane run and every transient search now starts with `uic` from 0 V and ramps
the supplies over 200 ps. The far end sits at its common mode with 0 V differential
from the start, so the AC coupling caps start with no differential charge, which is
their settled state for an idle line. The demux is held in reset until 2 ns, after
the clocks have started.

## CPU time

The plan allowed about one CPU second per bit. The first whole lane on the long
channel (230 bits, 72 ns) took about 43 CPU minutes at tt, about 11 CPU seconds per
bit. `rusage` on short runs showed why. A PSP transistor costs 13 to 19 us per
Newton iteration in ngspice, the lane has about 2,900 of them (1,418 in `pi`, 686
in each demux, 92 in each sampler), and a step takes about 3.3 iterations at an
average of 4.5 ps. The channel ladder adds about as much as 400 transistors.

What was done:

- The edge demux is a copy of the data demux, checked on its own bench
  (`dr2_demux_pair`), so the lane carries only its loads. This removes 686
  transistors.
- The far end starts at 0.6 ns and the run holds 230 bits, the fewest that leave
  at least 127 compared bits after the 6.7 ns channel, the AFE's settling and the
  demux pipeline.
- The equaliser search uses one AC sweep per code with the channel's S21 from the
  model, because an AC sweep of the channel ladder costs about 40 ms a frequency.

### Maximum time step

We ran the whole lane on the long channel at tt (schematic) with the codes that the
search found in the reference run (equaliser code 5, interpolator code 59, every
trim 0) and changed only the `tran` line, or added one `.option`, each run in its
own folder. The 8 ps run is `lane_long` at tt through `signoff sim`. A step holds
when it gives the same decisions as the reference (errors, every demux bit and every
sampler's own decision), an eye within 2%, latency within 5 ps and the same
early/late votes. All runs shared one machine with other work (load about 10 on 8
cores), three of ours at a time, so their CPU times compare with each other better
than with CI's.

| Run | Maximum step | Options | CPU s | Time points | Demux bits differing | Sampler decisions differing | Eye at 100 ps (mV) | Eye at the clock edge (mV) | Latency (ns) | Votes early/late | Holds |
|---|---|---|---|---|---|---|---|---|---|---|---|
| reference | 8 ps | | 2146 | 11320 | 0 of 224 | 0 of 459 | 391.15 | 393.58 | 14.5575 | 0/23 | |
| step8_klu | 8 ps | `klu` | 1760 | 11320 | 0 of 224 | 0 of 459 | 391.15 (0.0%) | 393.58 (0.0%) | 14.5575 (0.0 ps) | 0/23 | yes |
| step8_reltol_klu | 8 ps | `reltol=2e-3 klu` | 1709 | 11299 | 0 of 224 | 0 of 459 | 391.15 (0.0%) | 393.60 (0.0%) | 14.5575 (0.0 ps) | 0/23 | yes |
| step16 | 16 ps | | 1414 | 7267 | 0 of 224 | 4 of 459 | 366.32 (-6.4%) | 338.37 (-14.0%) | 14.5527 (-4.8 ps) | 0/23 | no |
| step24 | 24 ps | | 1292 | 6266 | 0 of 224 | 16 of 459 | 353.24 (-9.7%) | 288.27 (-26.8%) | 14.5483 (-9.2 ps) | 0/23 | no |
| step16_klu | 16 ps | `klu` | 1241 | 7267 | 0 of 224 | 4 of 459 | 366.32 (-6.4%) | 338.37 (-14.0%) | 14.5527 (-4.8 ps) | 0/23 | no |
| step16_reltol_klu | 16 ps | `reltol=2e-3 klu` | 1198 | 7134 | 0 of 224 | 4 of 459 | 366.18 (-6.4%) | 338.09 (-14.1%) | 14.5528 (-4.7 ps) | 0/23 | no |

No larger step holds, so the lane keeps its 8 ps maximum step. Every run still
gave 0 errors in 164 bits, but the sampler input moved by up to 41 mV at 16 ps and
77 mV at 24 ps, and some edge decisions changed. The error starts in the linear
path. The pad voltage moved by up to 11 mV at 16 ps (rms 3.8 mV), the AFE's boost
multiplies it at the sampler input, and the channel delay found by the evaluation
grew from 6.774 ns to 6.782 and 6.792 ns. The interpolator's phases are far less
sensitive (`ph0` within 1.3 ps at 16 ps and 3.2 ps at 24 ps), as on the `pi` bench
alone. A larger step also saves less than on `pi` alone. The mean step was 6.5 ps
at 8 ps, 10.1 ps at 16 ps and 11.7 ps at 24 ps, because the clock and transmitter
edges (each a breakpoint of its source) and the truncation error keep most steps
shorter than the maximum.

The solver is the one setting that pays without a cost. With `.option klu` the
16 ps run took exactly the same time points as with the default Sparse solver, gave
the same waveforms to the printed digit and took 12% less CPU time. A looser
`reltol` (2e-3) on top of KLU saved another 3.5% and moved the sampler input by up
to 2.4 mV, with every decision the same, so we leave `reltol` alone. ngspice's own
count for that run shows why nothing else moves the CPU time much: 3.8 Newton
iterations a time point, and 86% of the analysis spent loading the matrix, which is
the PSP evaluation of every transistor. At 8 ps the same `reltol` held (sampler
input within 0.06 mV) but saved only 3%. The lane deck now sets `klu` and keeps
the 8 ps step.

At 8 ps the KLU run gave the same time points and figures as the reference and
took 1760 CPU seconds against 2146, 18% less. The lane still costs about 29 CPU
minutes a run on the long channel at tt, above the 20 that CI's budget asks for,
and the short channel was not run with these settings.

What is left is the transistor count. `pi` holds half of the lane's transistors,
and most of them (the decoder and both weight registers) are static while the code
is held, so a smaller interpolator would be the next step.

### CPU per run in CI

From the clean-clone run of `.ci/run` on a85eafe, the interpolator with register clocks
from the pins and 802 devices (extracted AFE, 8 ps maximum step, KLU, benches sharing 8
cores on a quiet machine), CPU seconds as the command benches print them:

| Run | Characterisation | Training and holds | Transistor lane | Wall time of the run |
|---|---|---|---|---|
| lane_long, tt | 123 | 91 (two holds) | 727 | 1000 |
| lane_long, slow | 144 | 98 (two holds) | 669 | 962 |
| lane_long, fast | 109 | 53 (one hold) | 745 | 958 |
| lane_short, tt | 104 | 49 (one hold) | 652 | 843 |
| model, tt | 97 | 9 and 9 | | 119 |
| model, slow | 131 | 8 and 9 | | 153 |
| model, fast | 100 | 11 and 9 | | 123 |
| logic (18 cases) | | 166 in all | | 172 |
| flow | | | | 1088 (the flow's 27.5 minutes on two threads and 41 s of gate-level run) |

| Deck bench | Wall time of each run |
|---|---|
| dr1_demux_samplers, tt | 288 s |
| dr2_demux_pair, tt | 523 s |
| dr34_pi_phases, tt, slow, fast | 473, 463 and 477 s |
| dr5_pi_steps, tt | 618 s |
| dr5_pi_carries, slow, fast | 446 and 494 s |
| pi_carry, 20 mismatch samples at tt | 126 s in all |
| sampler_trim, nominal at tt, slow and fast | 37, 37 and 38 s |
| sampler_trim, each of 60 mismatch samples | 9 to 16 s, 663 s in all |

The whole run took 1928 s and 186.0 CPU minutes. Against eaf8620 below, the transistor
lanes went from about 57 to 63 CPU minutes (the interpolator went from 778 to 802
devices, and its holds now reach two at slow), and the deck benches took 5 to 10% more
wall time each, on the same quiet machine; part of that is the machine, since the
unchanged `dr1` and `dr2` took 7 and 14% more too.

The run on eaf8620 (the interpolator with output-timed register clocks, 778 devices,
extracted AFE, with a `make crossed` on three more cores for the first 8 minutes):

| Run | Characterisation | Training and holds | Transistor lane | Wall time of the run |
|---|---|---|---|---|
| lane_long, tt | 88 | 70 (two holds) | 673 | 910 |
| lane_long, slow | 116 | 46 (one hold) | 618 | 844 |
| lane_long, fast | 89 | 39 (one hold) | 685 | 888 |
| lane_short, tt | 88 | 40 (one hold) | 588 | 776 |
| model, tt | 89 | 9 and 9 | | 118 |
| model, slow | 116 | 9 and 10 | | 145 |
| model, fast | 92 | 8 and 9 | | 119 |
| logic (18 cases) | | 152 in all | | 175 |
| flow | | | | 1028 (the flow's 26.4 minutes on two threads and 35 s of gate-level run) |

| Deck bench | Wall time of each run |
|---|---|
| dr1_demux_samplers, tt | 269 s |
| dr2_demux_pair, tt | 459 s |
| dr34_pi_phases, tt, slow, fast | 432, 404 and 436 s |
| dr5_pi_steps, tt | 561 s |
| dr5_pi_carries, slow, fast | 417 and 446 s |
| pi_carry, 20 mismatch samples at tt | 120 s in all |
| sampler_trim, nominal at tt, slow and fast | 33, 36 and 36 s |
| sampler_trim, each of 60 mismatch samples | 11 to 12 s, 658 s in all |

That run took 1780 s and 168.1 CPU minutes. Against 0475a6c below, the lanes
fell from about 121 to 57 CPU minutes and the flow from 48 to 26 on the same logic,
and the review benches came to about 58 minutes against 65, although
`dr34_pi_phases` now runs at three corners and `dr5_pi_carries` at two. The deck
benches' wall times on this quieter machine are about 40% of those below (dr1 269
against 686 s), so part of the fall is the machine's load, not the circuits.

The run before, on 0475a6c (extracted AFE, 8 ps maximum step,
KLU, benches sharing 8 cores, with a `make crossed` on two more cores for the first
45 minutes), CPU seconds of each part as the command benches print them. "Training
and holds" is every round of training on the model with the interpolator held at
each trained code (`train_and_hold_cpu_s`).

| Run | Characterisation | Training and holds | Transistor lane | Whole bench |
|---|---|---|---|---|
| lane_long, tt | 196 | 210 (two holds) | 1423 | 1829 |
| lane_long, slow | 263 | 220 (two holds) | 1418 | 1900 |
| lane_long, fast | 200 | 118 (one hold) | 1484 | 1801 |
| lane_short, tt | 197 | 206 (two holds) | 1310 | 1713 |
| model, tt | 181 | 12 and 15 | | 208 |
| model, slow | 237 | 15 and 16 | | 268 |
| model, fast | 175 | 14 and 16 | | 205 |
| logic (18 cases) | | 263 in all | | 263 |
| flow | | | | 2882 (the flow's 47.0 minutes and 64 s of gate-level run) |

The deck benches print no CPU, so for them we give the wall time of each one-thread
ngspice run, from its folder's first file to its log's last write. With at most eight
runs on eight cores it is close to each run's CPU, but it is not a CPU count, and in
this run ten runs shared the eight cores for most of the review benches.

| Deck bench | Wall time of each run |
|---|---|
| dr1_demux_samplers, tt | 686 s |
| dr2_demux_pair, tt | 1089 s |
| dr34_pi_phases, tt | 552 s |
| dr5_pi_steps, tt | 1544 s |
| sampler_trim, nominal at tt, slow and fast | 85, 78 and 75 s |
| sampler_trim, each of 60 mismatch samples | 18 to 33 s, 24 s on average, 1425 s in all |
| afe_ac, slow | 11 s |

The faults took 469 s of wall time. The whole run took 3708 s and 285.2 CPU minutes
(`.ci/run`'s own count of every child it waited for). The four lane runs cost about
121 CPU minutes between them, the review benches about 65 minutes of wall time, the
flow 48, the mismatch row about 28, the model runs about 11 and the logic bench 4.

Against the run on 50b9a74 (274.3 CPU minutes on a quiet machine; 4675793 gave 258.5)
the lanes cost about 10 CPU minutes more. Their transistor runs are as before (the
new sampler has 56 instances in its trim path against 59), but the characterisation
now also measures the sampler's noise and the bias current (about 15 s), the trim
search takes longer on the wider DAC, and the slow and short lanes needed a second
interpolator hold. The flow costs 8 minutes more on a logic of 11,716 generic cells
against 10,670 (the tie-break), and the review benches ran about 25% longer on the
shared machine. A mismatch sample runs only the calibration and the residual search
now; in a quiet run of the row alone it costs about 17 CPU s (`doc/notes/sampler.md`),
against 72 to 81 s for the steered DAC. The row's 28 minutes here are wall time on a
loaded machine. To fit the 200 CPU minutes of a 2-core machine, the leaner
interpolator is the next step: `pi` holds half of each lane's transistors, sets most
of the characterisation's and every hold's CPU, and is the cell of two of the four
review benches.

### CPU with the rebuilt interpolator

The rebuilt `pi` holds 778 devices against 1,432, so the lane's cells hold about 2,300
against about 2,950. Single `signoff sim` runs of each lane bench on the rebuilt cell
(extracted AFE, up to ten runs sharing eight cores), CPU seconds as the benches print
them and the whole command's user CPU:

| Run | Characterisation | Training and holds | Transistor lane | Whole command |
|---|---|---|---|---|
| lane_long, tt | 94 | 68 (two holds) | 631 | 794 |
| lane_long, slow | 123 | 42 (one hold) | 579 | 745 |
| lane_long, fast | 98 | 39 (one hold) | 647 | 786 |
| lane_short, tt | 96 | 41 (one hold) | 573 | 711 |

A lane now costs 12 to 13 CPU minutes where the clean-clone run on 0475a6c gave 28.5
to 31.7. The transistor lane is about 10 CPU minutes against 22 to 25, a larger cut
than the device count alone (0.78 of the old) would give; we have not looked at the
step count to say why. The characterisation is 94 to 123 s against 196 to 263 s. The
CI run's figures are in the README.

With register clocks from the pins `pi` holds 802 devices. Single `signoff sim` runs of
the lane benches on that cell (commit 3fe437b, extracted AFE, seven to eight runs
sharing eight cores) gave 710, 658, 741 and 619 CPU s of transistor lane for
lane_long at tt, slow and fast and lane_short at tt, and the clean-clone CI run on
a85eafe 727, 669, 745 and 652 s (table above): about 11 to 12.5 CPU minutes a lane
of transistor simulation, 5 to 10% above the 778-device cell.

## Eye at the sampling instant

`eye_mv` is read on the sampler input at the instants where the data samplers
decide, which is each data clock's (`ph0`, `ph2`, `ph4`, `ph6`) mid-rail rising
crossing plus the sampler's aperture delay. `gustrel.laneeval.evaluate` takes the
aperture as an argument. `benches/lane.py` passes the aperture that the
characterisation of the same run measured on the sampler (`aperture_ps` in
`characterisation.json`, about 56 ps at tt), and prints it.

In the reference run the eye is 391.15 mV at 100 ps after the clock edge and
393.58 mV at the edge itself, so on the long channel at tt the sampling instant
lies on the flat top of the eye.

## Bench code

`benches/lane.py` is the entry of three benches (`python3 benches/lane.py
model|long|short`). Each characterises the blocks at its corner and trains the
logic on the model. `model` then prints the model's figures, and `long` and `short`
run the transistor lane with the codes the logic found. The rest is in the package:

| Module | Contents |
|---|---|
| `gustrel/characterise.py` | block characterisation at the corner, from `afe_char.py` (AFE response per code, coupling, full swing), `sampler_char.py` (aperture, trim table, clock-to-q) and `pi_char.py` (eight phases per settled hold, the hold at the trained code) |
| `gustrel/timebase.py` | the time origin that the lane deck and the model share |
| `gustrel/training.py` | the logic in Icarus through cocotb around the bit-level front end |
| `gustrel/lanedeck.py` | lane constants, the code, clock and supply sources, the transmitter and the lane deck (`lane_deck` takes the codes as `LaneCodes`, the maximum step and extra options) |
| `gustrel/laneeval.py` | the lane's figures from its waveform table, and its demux decisions for comparing two runs |
| `gustrel/measure.py` | the measurement primitives that these use |

The cells are instantiated only inside `circuits/rx_lane.sp`.

## Sampling phase against the model

The lane holds the interpolator code that the logic trained on the model, so the
model must put its sampling instants where the transistors do. Two figures hold it.
`phase_error_ps` is the lane's data sampling instant (each data clock's mid-rail
rising crossing plus the characterised aperture, taken after `TX_START`) less the
model's instant at the held code, folded into half a UI either side and averaged
over the compared window. `edge_balance_ps` is the median, over the 0011 and 1100
transitions that the edge samplers vote on, of the edge sampler's instant less the
time at which the sampler input crosses zero between the two data instants around
it. Both are rows at every corner the lane runs, within 10 ps and within one
interpolator step (19.5 ps).

Read on the waveforms of the lane runs kept from before this work (logic of 765bbbf,
extracted AFE, the same codes as the clean-clone CI run on 6464a08), with the model
of those runs, the lane sampled 57.0 ps after the model
at fast, 35.2 ps at tt and 12.4 ps at slow, and its edge samplers voted late on every
transition. Four things put it there. The deck starts its clocks 270 ps before the
far end's first bit, 42.5 ps late modulo one UI, and the model took the clock at the
first bit. The interpolator was characterised with 40 fF on each output, which put
ph0 21 ps later than the lane's own loads. The lane held the last sample of the
dither. And the aperture came from the integrating nodes at a fixed read, 77 ps
early at tt, 42 ps at fast and 112 ps at slow against the instant at which `q`
flips. The edge balance there was +25.2 ps at fast, +38.6 ps at tt, +5.4 ps at slow
and +50.6 ps on the short channel at tt, with the aperture of that time.

The model now shares the deck's time origin (`gustrel/timebase.py`), the
interpolator is characterised with the lane's loads on all eight outputs, the lane
holds the code at the mean of the dither over the last lock window, and the aperture
is read from `q`. The table between measured codes (every eight) misses up to about
a step of INL, so the lane bench also holds the interpolator at the held code, adds
that hold to the model's tables and trains again until the held code repeats. In
these runs one hold was enough at fast, slow and on the short channel. At tt the
first training held code 9, the table with that hold gave 11, and the table with
both gave 9 again.

| Run (extracted AFE, ec44e4e) | Codes (equaliser, interpolator) | Errors | Eye | `phase_error_ps` | `edge_balance_ps` | Votes early / late |
|---|---|---|---|---|---|---|
| lane_long, tt (2f922e9) | 3, 9 (mean 8.64) | 0 of 165 | 325 mV | -0.27 | -1.95 | 21 / 2 |
| lane_long, fast | 2, 9 (mean 8.59) | 0 of 164 | 206 mV | -0.28 | -1.57 | 13 / 10 |
| lane_long, slow | 5, 10 (mean 9.56) | 0 of 166 | 387 mV | +0.09 | +7.04 | 23 / 0 |
| lane_short, tt | 0, 8 (mean 7.53) | 0 of 183 | 625 mV | -0.26 | -0.68 | 25 / 0 |

The simulator adds no noise, so every symmetric transition that sees the same
sampling offset votes the same way, and a balance of a ps or two can still give
all votes one way. At slow the votes are all early while the balance is 7 ps late.
The slow sampler's two aperture flips lie 36 ps apart, because near its balance
point the StrongARM has not decided when its clock falls, so an edge sample taken
on a crossing there keeps whatever the latch held. The rows read the balance from
the waveforms, which does not depend on that.

## Short channel: sampling phase taken from the linear AFE

On the short channel the lane bench chose equaliser code 3 and interpolator code 62
(lane_short at tt in CI, schematic), and the samplers' decisions agreed with the
sign of the sampler input at their clock edges for only 72% of the bits, although
no sample there was closer to zero than 345 mV. Read against the sampler input 100
ps after each clock edge the decisions agree for 98% of the bits. Two things add up.
The sampling phase comes from the AC response of the AFE at its operating point,
while on the short channel the AFE swings about 1.4 Vppd at its output and is
slower than its small-signal delay. The StrongARM also decides about 100 ps after
its clock crosses mid-rail, and the held code does not allow for that. On the long
channel the same offsets stay inside an eye that is open from 60 ps before to 210
ps after the clock edge, so the long lane has no error.

The fix is to find the phase from a short transient of the termination, the AFE and
its sampler loads through the channel, and to subtract the aperture delay measured
on the sampler's own bench. Until that is done, `prbs_short` stays open.

## Edge votes at the held code

With the codes that the logic found on the model (long channel, tt: equaliser code
4, interpolator code 62, trims -1 and 0), the transistor lane gave 0 errors in 164
bits, a 391 mV eye at the sampling instant against 426 mV from the model over the
same bits (8.8%), and 0 early against 23 late votes from its own edge samplers
(`signoff sim signoff/lane.toml lane_long --corner tt`, schematic). Read from the
run's waveforms, the edge samplers' instants (clock crossing plus the 56 ps
aperture) lie a median 21 ps after the sampler input's zero crossings, and the data
samplers' instants 136 ps before the next crossing. So the held phase is one
interpolator step (19.5 ps) late against the lane's own transitions.

That is the size of the loop's own dither. At lock the CDR moves the code by one
step either way, and the lane holds the code that the sequencer read at the end of
training, which is one sample of that dither. The simulator adds no noise, so every
symmetric transition sees the same 21 ps and votes the same way. A one-step offset
costs 0.06 UI of the data samplers' margin and is not a model error. A larger
imbalance (several steps, or votes split the other way at another corner) would be.
