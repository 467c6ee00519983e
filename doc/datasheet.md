# Gustrel receive lane datasheet

Gustrel is one 3.2 GBd NRZ receive lane in IHP SG13G2 1.2 V CMOS, from the pads to a
32-bit word at 100 MHz. The line is terminated in 100 ohm of rppd and AC coupled on
chip into two inverter CTLE stages and two inverter VGA stages on a rail that a
constant-gm loop holds, each loaded by slices steered between a diode and an active
inductor. They recover up to 16 dB of channel loss at 1.6 GHz with no
DFE or FFE. A quarter-rate bank of four data and four edge StrongARM samplers, each
with an offset pair whose current DAC moves its threshold by at least ±250 mV, is
clocked by a phase interpolator that rotates the quadrature 800 MHz clocks in 64
steps, and a TSPC demux takes the data to 16 bits at 200 MHz. The logic, on the
100 MHz word clock, gears the data to 32 bits, checks PRBS7, closes a bang-bang CDR
onto the interpolator code, and after reset trains the equaliser code and the eight
sampler trims.

The figures below come from the clean-clone CI run on commit 56fbc8b unless the text
beside them names another run. We call it the CI run. `.ci/run` ran `signoff run
signoff/afe.toml` and then `signoff run signoff/lane.toml` in 2962 s of wall time and
283.0 CPU minutes on 8 cores. The AFE signed off (SIGNOFF PASS). The lane is not signed
off (SIGNOFF OPEN), because 61 of its 67 rows were met and the other six
(`edge_balance_short`, `dr5_runts`, `dr5_carries_runts`, `trim_inl`, `trim_monotonic`
and `trained_eye_ratio_long`) are missed. All six stand in `signoff/pending` and are
marked below. The lane's three faults and the AFE's layout fault were all caught. The
run's records are `build/signoff/lane/report.json` and `build/signoff/afe/report.json`,
with `spec/values.csv`, `spec/table.md` and each bench's folder (`spec/BENCH/CORNER/`,
holding its `command.log` or `run.log`) beside them.

A few figures come from other runs, and each names its run where it stands:

- The crossed corners come from `make crossed` on 8ffa7a7 (schematic throughout),
  recorded in `doc/notes/crossed.md`, which keeps the figures of the blocks that did
  not change (sampler, bias, termination, demux and interpolator) from its run on
  be4aac3. 8ffa7a7 holds the same circuits as 56fbc8b. Its layout differs only in the
  place of the rail loop's capacitors XCr and XCc, which stand 0.35 um higher on
  56fbc8b, and no schematic run sees that difference.
- The AFE's boost on the schematic, beside the extracted figures of the CI run, comes
  from `signoff sim signoff/afe.toml afe_boost --schematic` on 8ffa7a7, recorded in
  `doc/notes/afe_layout.md`.
- One observation of the sequencer comes from a training run on the recorded fast
  characterisation (schematic), recorded in `doc/notes/logic.md`, as the Trained codes
  section says.

Each figure is of one of three kinds:

- Transistor lane. The benches `lane_long` and `lane_short` simulate the AFE's
  netlist extracted from its layout (capacitance only) and every other block as a
  schematic with estimated wire loads. The calibration benches `cal_mute_long` and
  `cal_mute_short` simulate the front end in the same way.
- Model. The `model` bench characterises the blocks at its corner (extracted AFE,
  other blocks schematic) and trains the RTL logic in Icarus on the model built from
  that characterisation.
- Block bench. The AFE's benches (`afe_boost`, `afe_ac`, `afe_loop`) and `term_ac`,
  whose load is the AFE, use the extracted netlist. The other blocks' benches use their
  schematics.

Note that signoff's own tables mark the lane rows "on the schematic". The run's
characterisation records and the calibration benches' logs name the netlists that
were used ("extracted afe, other cells schematic").

## Operating conditions

The specification asks for 1.2 V ±5% and -40 to 125 C. CI signs the lane off at
three corners.

| Corner | Process | Supply | Temperature | Resistors, capacitors, HBT |
|---|---|---|---|---|
| tt | tt | 1.20 V | 27 C | typical |
| slow | ss | 1.14 V | 125 C | wcs |
| fast | ff | 1.26 V | -40 C | bcs |

The crossed corners (ss at 1.14 V and -40 C, ff at 1.14 V and 125 C, ss with bcs
passives, ff with wcs passives) are not part of CI. The last run of
`sweeps/crossed.toml` (`make crossed` on 8ffa7a7, schematic) met every AFE, loop and
demux row at all four and held the interpolator's phase spacing (6.9 to 11.1 ps), but
the sampler gave no figures at ss, 1.14 V, -40 C and at ff, 1.14 V, 125 C and missed
5 mV at ff, 1.26 V, -40 C with wcs passives. Each stands in
`signoff/pending`. At ss, 1.14 V, -40 C the samplers do not resolve, so the lane fails
its long-channel PRBS7 row there; it is not signed off at the other crossings.

The lane benches drive the lane as follows.

| Input | Condition |
|---|---|
| Data | PRBS7 at 3.2 GBd, 230 bits, after 0.6 ns at 0 V differential |
| Far end | 800 mVppd into 100 ohm, 50 ohm per side, 80 ps edges, 200 fF of pad capacitance per side |
| Clocks | quadrature 800 MHz on `ckip`/`ckin` and `ckqp`/`ckqn`, 60 ps edges, through 50 ohm |
| Reset | `rstb` released at 2 ns through 50 ohm |
| Codes | the equaliser, interpolator and trim codes that the logic found on the model of the same corner, held on the pins |

## Channels

Both channels are the project's own RLGC models (`doc/channel.md`), and no
compliance with any standard is claimed.

| Channel | Pieces | Loss at 1.6 GHz |
|---|---|---|
| short | package 20 mm, board 131.3 mm | 3.0 dB |
| long | board 765 mm, connector, twinax 300 mm, connector | 16.0 dB |

![Insertion loss of both channels](channel_loss.png)

## Data through the lane

CI runs `lane_long` at all three corners and `lane_short` at tt only, because the
specification sets the short channel's row at typical. The short channel has not
been simulated on transistors at slow or fast.

| Channel | Corner | Errors in bits compared | Eye at the sampler input | Model's eye, same bits | Model's error | Latency | Sampling instant less the model's | Edge instant less the crossing | Edge votes early / late |
|---|---|---|---|---|---|---|---|---|---|
| long | tt | 0 of 168 | 208 mV | 201 mV | 3.6 % | 14.66 ns | -0.36 ps | -3.67 ps | 7 / 16 |
| long | slow | 0 of 153 | 164 mV | 152 mV | 7.3 % | 14.97 ns | -0.43 ps | -12.83 ps | 11 / 12 |
| long | fast | 0 of 167 | 307 mV | 326 mV | 6.0 % | 14.47 ns | -0.28 ps | -2.51 ps | 8 / 15 |
| short | tt | 0 of 186 | 451 mV | 508 mV | 12.8 % | 14.73 ns | -0.22 ps | +52.79 ps | 0 / 25 |

These figures come from the CI run's `lane_long` at each corner and `lane_short` at
tt, on the transistor lane with the extracted AFE. The bits are those compared after
settling. A run of this length proves no low error rate, and ngspice's devices are
silent in transient, so each count is only what was simulated.

The eye is the differential eye height at the sampler input, read at the data
samplers' sampling instants (the clock's mid-rail crossing plus the aperture delay
characterised in the same run). The model's eye is built from exactly the same bits,
window and sampling delay, with the AC coupling in. Latency is the worst bit from its
start at the pad to the 32-bit output register. It is the transistor lane's delay to
the demux words plus the gearbox's own register cycles on the simulated `clk100`. The
edge votes are the lane's own edge samplers' votes on 0011 and 1100 at the held
interpolator code.

The lane's sampling instant is its data clocks' mid-rail crossings plus the aperture,
set against the model's instant at the held code (`phase_error_ps`, within 10 ps),
and the edge instant is set against the sampler input's zero crossing over the 0011
and 1100 transitions (`edge_balance_ps`, within one interpolator step). The sampling
instant is met on both channels. The edge instant is met on the long channel at tt,
slow and fast, but on the short channel at tt it comes 52.79 ps late and every vote is
late, so `edge_balance_short` is missed (pending). The simulator adds no noise, so a
balance of a ps or two can still send every vote one way. The model's error on the
short channel is not held to a row, since `model_agreement` is set on the long channel.

Once bits are compared, the AFE's rail drifts by 1.1, 4.8 and 5.7 mV on the long
channel at tt, slow and fast and by 8.2 mV on the short channel, with 43 to 64 mV of
ripple from the data.

### Eye

The eye, the margin scan and the training trace come from `lane_long` at slow in the
clean-clone CI run on f307a92, drawn by `doc/plots.py` from its folder as `make plots`
does (164 mV, 0 errors in 153 bits). They have not been redrawn from the CI run.

![Eye at the sampler input, long channel, slow corner](eye_long_slow.png)

### Margin scan

The model's eye height against the sampling phase at the trained code 5, with the
voltage budget that it must clear (the sampler's measured noise, 1.97 mV rms at
slow, taken to an estimated 1e-12, and 1 ps rms of random jitter), from the same slow
run's characterisation. The dotted line marks the phase at which the logic locked
(interpolator code 0).

![Margin scan from the model, long channel, slow corner](margin_scan_long_slow.png)

## Trained codes

| Channel | Corner | Equaliser code | Interpolator code | Trims d0 d1 d2 d3 | Trims e0 e1 e2 e3 | Training, reset to lock |
|---|---|---|---|---|---|---|
| long | tt | 4 | 0 | 0 -1 0 0 | -1 -1 -1 -1 | 35.7 us |
| long | slow | 5 | 0 | 0 1 0 0 | 0 0 0 0 | 34.4 us |
| long | fast | 5 | 60 | 0 -1 -1 -1 | -1 -1 -1 -1 | 36.3 us |
| short | tt | 1 | 62 | 0 0 0 0 | 0 0 0 0 | 45.4 us |
| short | slow | 3 | 62 | 0 0 0 0 | 0 0 0 0 | 33.8 us |
| short | fast | 1 | 59 | -1 0 0 0 | -1 -1 -1 -1 | 47.4 us |

The lanes' codes come from the CI run's `lane_long` and `lane_short`, which train the
RTL logic in Icarus through cocotb on the model of their corner (noise seed 1, far end
at 0 ppm), hold the interpolator at the mean of the loop's dither over its last lock
window, add that settled hold on all eight outputs to the model, and train again until
the code repeats (two holds on the long channel at fast, one elsewhere). The short
channel at slow and fast comes from the CI run's `model` bench, which trains once. The
`model` bench kept equaliser code 4 and interpolator code 0 on the long channel at tt
in 35.7 us, and it gives the times that the `train_long` and `train_short` rows hold
(35.0 to 35.7 us on the long channel, 33.8 to 47.4 us on the short).

The equaliser code reaches the AFE as seven thermometer lines `eq1..eq7`, decoded in the logic (`eq_o`). The interpolator code is
binary here (0 to 63) and reaches the `pi` cell Gray coded on `g5..g0`, and a rising
code moves every phase later by 1/64 of the 800 MHz period (19.5 ps). A trim is a
signed code from -63 to 63 whose positive values raise the sampler's threshold. The
characterisation gives a mean step of 5.31 mV at tt, 5.75 mV at slow and 5.73 mV at
fast, so the threshold scan reaches 334 to 361 mV on either sign.

No scan side reaches a DAC end on either channel at any code or corner
(`open_sides_long`, and `open_sides_short` from the `model` bench), so the narrowest
window decides. A code replaces the best one only
where its narrowest window is wider by more than one trim step, and codes within a step
of each other tie (`doc/logic.rst`). On the long channel no tie came up. Code 4 wins at
tt with a narrowest window of 35 steps, and code 5 at slow and fast. The kept code's
estimated 1e-12 eye is the best code's at slow and fast, but at tt it is 0.68 of that
of code 5, so `trained_eye_ratio_long` is missed there (pending):

| Channel | Corner | Kept code, estimated 1e-12 eye | Best code, estimated 1e-12 eye | Ratio | Scan sides at a DAC end (of 64) |
|---|---|---|---|---|---|
| long | tt | 4, 116.5 mV | 5, 170.4 mV | 0.684 | 0 |
| long | slow | 5, 68.5 mV | 5, 68.5 mV | 1.000 | 0 |
| long | fast | 5, 225.4 mV | 5, 225.4 mV | 1.000 | 0 |
| short | tt | 1, 446.6 mV | 2, 448.4 mV | 0.996 | 0 |
| short | slow | 3, 431.9 mV | 2, 435.1 mV | 0.993 | 0 |
| short | fast | 1, 445.5 mV | 2, 447.7 mV | 0.995 | 0 |

These are the CI run's `model` benches. On the short channel at tt and fast codes 1
and 2 tie, and the sequencer measures the phase windows of both and keeps the wider,
code 1 (13 against 11 steps at tt and 13 against 12 at fast). `lane_short`'s last
training at tt tied the same two codes and kept code 1 as well. At slow code 3 wins
without a tie. The scan and the peak-distortion eye measure different things, so the
kept code need not be the best code's.

A start code that over-equalises can make the edge samples between equal bits disagree
with them at every interpolator code, as they would for a misaligned demux. On the
recorded fast characterisation (schematic) a training run found 41 and 51 % of those
edge samples wrong at codes 6 and 7 with every word clean (`doc/notes/logic.md`). The sequencer
therefore judges alignment only on windows of clean data, and a misaligned reading
counts from the first clean window of the equaliser sweep.

### Training

![Training on the long channel at the slow corner](training_long_slow.png)

## Jitter tolerance

The high-frequency jitter tolerance is A = W - 2e - d at an estimated 1e-12, for the
long channel at the code that the logic kept at that corner.

| Corner | Code | Tolerance A | Opening W | Static error e: budget + lock point + half the dead zone | Dither d | Peak-distortion eye | Eye less the voltage budget |
|---|---|---|---|---|---|---|---|
| tt | 4 | 0.140 UIpp | 0.451 UI | 14.11 + 20.00 + 4.69 = 38.80 ps | 19.53 ps | 167.5 mV | 116.5 mV |
| slow | 5 | -0.314 UIpp | 0.198 UI | 14.57 + 39.31 + 16.34 = 70.22 ps | 19.53 ps | 127.6 mV | 68.5 mV |
| fast | 5 | 0.153 UIpp | 0.474 UI | 9.93 + 26.61 + 3.80 = 40.34 ps | 19.53 ps | 274.5 mV | 225.4 mV |

These are the model's `jtol_*` and `pda_*_long` figures from the CI run's `model`
bench at each corner, for the code that bench kept. e is (W - d - A) / 2 from the
printed figures, and the lock point's share is e less the printed budget and half the
dead zone. A negative tolerance means the opening that clears the voltage budget is
narrower than 2e + d, as at slow, where the opening is 62 ps and the dead zone 32.7 ps
wide. The stretch row `jtol_hf` (at least 0.15 UIpp) is therefore missed at tt and
slow and met at fast. The lock point makes the largest share of e at tt, slow and fast.
The budget's static error carries the worst of the eight measured phases against
their spacing, 10.7, 11.2 and 6.9 ps at tt, slow and fast.

The 1e-12 is an estimate from Gaussian tails, not a count of errors. The model
assumes:

| Quantity | Assumed |
|---|---|
| Input-referred noise | the sampler's, measured by the characterisation at that corner (1.64 mV rms at tt, 1.97 at slow, 1.42 at fast), Gaussian, independent per decision |
| Random jitter | 1 ps rms at each sampler |
| Estimated 1e-12 | 7 sigma on each side of the eye |
| Residual offset after centring | 12 mV, counted twice |
| Sampler sensitivity | from the characterisation (0.08 mV at tt, 3.60 mV at slow, under 0.01 mV at fast) |
| Baseline wander | peak to peak over a settled PRBS7 pattern of the coupling's shift (time constant measured down to 100 kHz) and the response beyond one PRBS7 period, added bit by bit |
| Static error e | the worst of the eight phases against 156.25 ps spacing and the interpolator INL that data and edge phases do not share (both from the characterisation), and 3 ps of aperture mismatch |
| Lock point | the distance from where early and late votes balance (the middle of the detector's dead zone where there is one) to the centre of the opening, added to e with half the dead zone |
| Dither d | one interpolator step |

The training runs use the same noise with no timing jitter.

## Power

| Block | long, tt | long, slow | long, fast | short, tt |
|---|---|---|---|---|
| AFE (four stages and the rail loop) | 2.72 mW | 2.39 mW | 3.59 mW | 3.79 mW |
| Eight samplers with offset DACs | 0.60 mW | 0.47 mW | 0.83 mW | 0.60 mW |
| Interpolator and buffers (`pi`) | 2.29 mW | 1.90 mW | 3.44 mW | 2.48 mW |
| Data demux | 0.60 mW | 0.54 mW | 0.69 mW | 0.60 mW |
| Edge demux, as a copy of the data demux | 0.60 mW | 0.54 mW | 0.69 mW | 0.60 mW |
| Bias | 0.10 mW | 0.09 mW | 0.11 mW | 0.09 mW |
| Lane with clock buffers | 6.91 mW | 5.93 mW | 9.35 mW | 8.17 mW |
| Logic (routed, typical Liberty, its own activity) | 13.88 mW | not run | not run | not run |
| Energy per bit, lane and logic | 6.50 pJ | not run | not run | not run |
| Energy per bit, lane alone | 2.16 pJ | 1.85 pJ | 2.92 pJ | 2.55 pJ |

The lane's figures come from the CI run's `lane_long` at each corner and
`lane_short` at tt (the interpolator with register clocks from the pins), on the transistor lane with the extracted AFE. Each block has its
own supply in `rx_lane`, and the figure is its mean supply power over the compared
window. The edge demux is not simulated in the lane (only its loads are), so its
power is counted as a copy of the data demux's. The logic's power comes from the
routed logic at the typical Liberty corner (`logic_power`, from the CI run's `flow`
bench as in the Logic section), the only corner at which that row is held. Its
activity is the logic's own. The routed netlist is simulated in Icarus (zero delay)
through the logic bench's long-channel training case on the recorded tt
characterisation, 5,460 `clk100` cycles in all (reset to lock in 44.6 us, then 1,000
locked cycles of PRBS7), and OpenSTA reads that activity with the extracted wires and
the clock tree. It is the mean over the whole run, training included, and counts no
glitches. The energy per bit is (`lane_power` + `logic_power`) / 3.2 Gb/s, with
`lane_power` the long channel at tt, and comes to 6.50 pJ against its limit of 15 pJ.

The AFE draws more in the lane than at the operating point of its block bench
(2.21 mW at tt in `afe_ac`, below), and most on the short channel, whose signal is the
largest. That difference has not been broken down.

## AFE

The four inverter stages sit on a rail `vafe` that a loop inside the block holds, so
that a replica inverter carries the current of a constant-gm reference on rppd. The
loop takes drive away through its pass device where the stages are strong and adds it
cold by forward-biasing the stages' pmos n-wells. The boost comes from seven equal
segments, each a slice of a stage's load steered between a diode and an active inductor
by switches at its sources, on the rails. `eq1..eq7` select them as a thermometer, so
every code adds boost. `doc/notes/afe.md` describes the design.

With `cal` asserted, four switches in the drains of the first stage's gm inverters open
and cut those inverters from the stage's outputs. The stage's loads then hold the
outputs at their trip point, so every sampler calibrates through its own input path
against the output offset of every stage behind the gm inverters, and the far end's
data stay out. The gm inverters' own share of the offset is not seen in calibration and
is left to the threshold scan's centring. The CI run's characterisation of the
extracted AFE puts its transfer with `cal` asserted at -70.6 dB at 1.6 GHz at tt, and
at no more than -66.6 dB over the sweep at tt, slow and fast.

`cal_mute_long` and `cal_mute_short` check calibration while the far end sends. They
simulate the termination, the extracted AFE with `cal` asserted at code 0, the bias
block and the lane's eight samplers at trim 0, first with the far end idle and then
with it sending PRBS7 through the channel. The sequencer's calibration search then
runs on the quiet line's sampler input and on one settled PRBS7 period at all 64
interpolator phases, with the thresholds and aperture of the corner's recorded
characterisation. The rows `cal_shift_long` and `cal_shift_short` hold the worst
distance between the two calibrated thresholds to the residual offset's 12 mV. In the
CI run (long / short channel):

| Figure | tt | slow | fast |
|---|---|---|---|
| Calibrated threshold, sending less quiet (`cal_shift_mv`) | 0 / 0 mV | 0 / 0 mV | 0 / 0 mV |
| Swing at the samplers while sending (`leak_mvpp`) | 1.61 / 2.10 mVpp | 1.26 / 1.57 mVpp | 1.55 / 1.66 mVpp |
| Swing at the samplers on the quiet line (`quiet_mvpp`) | 1.49 / 1.50 mVpp | 0.99 / 0.99 mVpp | 1.43 / 1.42 mVpp |
| Real samplers' share of ones at trim 0 (`ones_pct_min` to `ones_pct_max`) | 48.4 to 50.0 % on both | 0 to 50.0 % on both | 50.0 to 51.6 % on both |
| CPU (`cal_mute_cpu_s`) | 279 / 204 s | 270 / 209 s | 303 / 207 s |

The drawn block measures 188.3 x 55.5 um, 10,467 um2 (signoff's `afe.area_um2`).
The kit's KLayout DRC deck found no violation (density rules are not run on this cell,
antenna rules not at all). The deck does not measure the wide-line spaces (M1.e, M1.f,
Mn.e, Mn.f) between two wide lines; `layout/wide_space.py`, run on the drawn block by
`tests/test_wide_space.py`, finds none too small. Magic and netgen matched the layout to the schematic
uniquely. signoff's LVS check reports 239 devices and 19 ports, and netgen counts
124 nets and 256 devices once parallel fingers are merged, the 19 ports among them.
The extraction holds 373 transistors and 986 fF of wiring capacitance.

Boost at 1.6 GHz, AFE alone with 100 fF per output (`afe_boost`). The extracted
figures and the power come from the CI run, and the schematic figures from the run on
8ffa7a7 recorded in `doc/notes/afe_layout.md`:

| Corner | Code 0, schematic / extracted | Code 7, schematic / extracted | Power, extracted |
|---|---|---|---|
| tt | 0.60 / 0.36 dB | 16.00 / 15.82 dB | 2.21 mW |
| slow | -1.05 / -1.63 dB | 12.62 / 11.97 dB | 1.90 mW |
| fast | 1.47 / 1.50 dB | 18.18 / 18.44 dB | 2.69 mW |

With the eight samplers as load (`afe_ac`). The tt, slow and fast columns come from the
CI run on the extracted AFE, and the crossed corners from `make crossed` on 8ffa7a7 on
the schematic (`doc/notes/crossed.md`):

| Figure | tt | slow | fast | ss, 1.14 V, -40 C | ff, 1.14 V, 125 C | ss, 125 C, bcs | ff, 1.26 V, -40 C, wcs |
|---|---|---|---|---|---|---|---|
| Boost, code 0 / code 7 | 0.22 / 15.70 dB | -1.62 / 12.05 dB | 1.38 / 18.30 dB | -0.72 / 13.72 dB | 0.58 / 15.41 dB | -0.92 / 13.60 dB | 1.25 / 16.87 dB |
| Smallest step between codes | 1.70 dB | 1.53 dB | 1.80 dB | 1.70 dB | 1.60 dB | 1.55 dB | 1.82 dB |
| Rail, output common mode | 1.058, 0.573 V | 1.038, 0.571 V | 1.045, 0.563 V | 1.122, 0.626 V | 0.885, 0.495 V | 1.057, 0.588 V | 1.019, 0.545 V |
| Power | 2.21 mW | 1.90 mW | 2.69 mW | 1.35 mW | 2.85 mW | 2.28 mW | 2.14 mW |

The loop (`afe_loop`, extracted AFE in the CI run) keeps 431, 332 and 436 mV of room at
tt, slow and fast, with 68, 72 and 66 degrees of phase margin, and the wells take 119,
218 and 15 mV of forward bias there. From 0 V with the supply ramped over 1 us the rail
settles within 1% by 0.95 to 0.97 us and ends within 0.003 mV of its operating point.
At the crossed corners (`make crossed` on 8ffa7a7, schematic) the loop keeps 19 mV of
room at ss, 1.14 V, -40 C, where its amplifier's output sits at 0.09 V and the wells
take 0.53 V of forward bias, and 256 to 409 mV at the other three, with 63 to 112
degrees of phase margin. The replica's gm times the reference's rppd falls 18.4, 25.5
and 11.0% short of 0.8 at tt, slow and fast (`afe_replica_gm`, printed only), because
the loop holds the current rather than the gm.

The rails' current was compared by hand with the average DC limits of the kit's tech
LEF (1 mA per um of Metal1, 2 mA per um of Metal2 to Metal4, 0.4 mA per via cut). The
block draws 2.14 mA at fast (2.69 mW at 1.26 V in the CI run's `afe_boost`), and
`doc/notes/afe_layout.md` gives the widths and cuts. No electromigration tool was run
and no temperature derating was applied.

## Other blocks

| Figure | tt | slow | fast | Source |
|---|---|---|---|---|
| Sampler trim range, the smaller of the two signs | 306.6 mV | 330.5 mV | 384.8 mV | `sampler_trim`, schematic |
| Trim step, INL (line through the ends), monotonic | 4.97 mV, 8.46 steps, yes | 5.27 mV, 7.75 steps, yes | 6.21 mV, 10.77 steps, no | `sampler_trim`, schematic |
| Residual offset after trim, worst of 20 fixed-seed samples | 7.70 mV | 9.70 mV | 9.70 mV | `sampler_trim`, schematic |
| Calibrated trim code without mismatch | 0 | 0 | 0 | `sampler_trim`, schematic |
| Sampler clock to q at 5, 40 and 400 mV | 471 / 371 / 258 ps | 601 / 495 / 323 ps | no figure / 252 / 174 ps | `sampler_trim`, schematic |
| Sampler input capacitance, kickback at 40 mV | 6.83 fF, 0.54 mV | 7.74 fF, 0.48 mV | 6.68 fF, 1.02 mV | `sampler_trim`, schematic |
| Sampler input-referred noise | 1.64 mV rms | 1.97 mV rms | 1.42 mV rms | characterisation, schematic |
| Differential termination | 99.9 ohm | 108.4 ohm | 92.1 ohm | `term_ac`, schematic with the extracted AFE as load |
| Pad capacitance per side | 200 fF | 217 fF | 182 fF | `term_ac`, as above |
| Differential return loss at 1.6 GHz | -23.7 dB | -21.8 dB | -22.8 dB | `term_ac`, as above |
| Interpolator step and INL over codes 0 to 56 | 19.19 / 9.5 ps | 19.22 / 8.9 ps | 19.54 / 0.3 ps | characterisation, schematic, the lane's loads |
| Interpolator latency, Gray pins to the last output | 4.80 ns | 5.12 ns | 4.53 ns | characterisation, schematic |
| Phase spacing error of the eight phases | 10.26 ps | 11.02 ps | 8.52 ps | `dr34_pi_phases`, schematic |
| Intervals further than one code step from 1250 ps, the worst beyond it | 166, 8.4 ps | 74, 16.1 ps (risky steps only) | 4, 0.5 ps (risky steps only) | `dr5_pi_steps` at tt, `dr5_pi_carries` at slow and fast, schematic |
| Smallest interpolator step at a binary carry, 20 mismatch samples | 12.5 ps | | | `pi_carry`, schematic |
| PRBS7 errors through four samplers and the data demux, 40 and 400 mVppd | 0 of 137 at each | not run | not run | `dr1_demux_samplers`, schematic |
| Edge words misaligned after a reset release | 0 of 8 | not run | not run | `dr2_demux_pair`, schematic |

These come from the CI run's block benches, except the sampler's noise and the
interpolator's step, INL and latency, which come from the characterisation that the
CI run's `model` bench made at each corner. `sampler_trim` drives its samplers from the
last AFE stage on its held rail. There the sampler input's common mode sits below the
offset DAC's (567 against 595 mV at tt), and the threshold bows with the code, so
`trim_inl` is missed at tt, slow and fast and `trim_monotonic` at fast (pending,
`doc/notes/sampler.md`). At fast the sampler gave no clock-to-q figure at 5 mV,
because q did not switch before the clock fell (`sampler_clkq_5mv`, a stretch row that
only prints).

CI runs `dr34_pi_phases` at tt, slow and fast, `dr5_pi_steps` at tt and `dr5_pi_carries`
at slow and fast. `make review-corners` runs the demux benches at slow and fast outside
CI. The phase spacing meets its 15 ps at tt, slow and fast. The binary carries no
longer hop, but `dr5_pi_steps` and `dr5_pi_carries` still count intervals beyond their
limit at tt, slow and fast (pending, `doc/notes/pi.md`).

## Specification rows

| Row | Limit | Held at | Result |
|---|---|---|---|
| PRBS7 errors, long channel (`prbs_long`, `prbs_long_tt`) | 0, at least 127 bits | tt, slow, fast | met at tt, slow and fast (0 of 168, 153 and 167); fails at ss, 1.14 V, -40 C, where the samplers do not resolve (pending) |
| Lane's sampling instant less the model's (`phase_error_long`, `phase_error_short`) | within 10 ps | tt, slow, fast (short channel at tt) | met, -0.43 to -0.22 ps |
| Edge instant less the input's zero crossing (`edge_balance_long`, `edge_balance_short`) | within 19.5 ps | tt, slow, fast (short channel at tt) | met on the long channel, -12.83 to -2.51 ps; missed on the short channel, +52.79 ps at tt (pending) |
| PRBS7 errors, short channel (`prbs_short`) | 0, at least 127 bits | tt | met, 0 of 186 |
| Eye height at the sampler input, long channel (`eye_long_slow`) | at least 80 mV | slow | met, 164 mV |
| Boost at 1.6 GHz, code 0 and code 7 (`boost_min`, `boost_max`) | at most 2 dB, at least 11 dB | slow | met, -1.62 and 12.05 dB |
| Smallest boost added by one code (`boost_step`) | at least 1 dB | tt, slow, fast | met, 1.53 to 1.80 dB |
| Rail loop's room, phase margin, start-up time and start-up error (`afe_loop_headroom`, `afe_loop_phase_margin`, `afe_loop_startup`, `afe_loop_startup_error`) | at least 0 mV, at least 45 degrees, at most 2 us, at most 1 mV | tt, slow, fast | met, worst 332 mV, 66 degrees, 0.97 us and 0.003 mV |
| Calibrated threshold with the far end sending less the quiet line's (`cal_shift_long`, `cal_shift_short`) | at most 12 mV | tt, slow, fast | met, 0 mV |
| Residual offset after trim (`residual_offset`) | at most 12 mV | tt, slow, fast | met, worst 9.70 mV |
| Latency, pad to 32-bit register (`latency`) | at most 40 ns | tt, slow, fast | met, 14.47 to 14.97 ns |
| Energy per bit with the logic, typical (`energy_pj_per_bit`) | at most 15 pJ/bit | tt | met, 6.50 pJ/bit |
| Training from reset to lock (`train_long`, `train_short`) | at most 100 us | tt, slow, fast | met, 33.8 to 47.4 us |
| Jitter tolerance at an estimated 1e-12 (`jtol_hf`), stretch | at least 0.15 UIpp | tt, slow, fast | missed at tt (0.140 UIpp) and slow (-0.314 UIpp), met at fast (0.153 UIpp) |
| Differential return loss at 1.6 GHz (`return_loss`), stretch | at most -15 dB | tt, slow, fast | met, -23.7 to -21.8 dB |
| Model's eye against the lane, long channel (`model_agreement`) | at most 20 % | tt, slow, fast | met, 3.6 to 7.3 % |
| Sampler trim range (`trim_range`) | at least 48 mV | tt, slow, fast | met, 306.6 to 384.8 mV |
| Threshold reach, INL and monotonicity (`trim_reach`, `trim_inl`, `trim_monotonic`) | at least 250 mV, at most 1 step, monotonic | tt, slow, fast | reach met (306.6 to 384.8 mV); INL missed at tt, slow and fast (7.75 to 10.77 steps, pending); monotonicity met at tt and slow, missed at fast (pending) |
| Scan sides at a DAC end, long channel (`open_sides_long`) | 0 | tt, slow, fast | met |
| Trained code's estimated 1e-12 eye over the best code's, long channel (`trained_eye_ratio_long`) | at least 0.8 | tt, slow, fast | met at slow and fast (1.00); missed at tt, 0.68 (pending) |
| Calibrated code without mismatch (`cal_code_nominal`) | -1 to 1 | tt, slow, fast | met, 0 |
| AFE alone, boost at code 7 (`afe_boost_code7`) | at least 11 dB | tt, slow, fast | met, 11.97 to 18.44 dB |
| AFE DRC and LVS | no violation, match | layout | met (the wide-line spaces from `layout/wide_space.py`) |
| Logic bench (`logic_bench`, `logic_cases`, and one row per case) | 0 failures, at least 6 cases | recorded tt characterisation | met, 18 of 18 |
| Review benches (`dr1_*`, `dr2_*`, `dr5_runts`) | as in the table above | tt | met, except `dr5_runts` (166 intervals, the worst 8.4 ps beyond the limit), pending |
| Interpolator rows (`dr34_spacing`; `dr5_carries_runts`; `pi_carry_monotonic`) | 15 ps; 0; above 0 in 20 mismatch samples | tt, slow, fast; slow and fast; tt | `dr34_spacing` met at tt, slow and fast (8.52 to 11.02 ps); `dr5_carries_runts` missed (74 at slow, 4 at fast), pending; `pi_carry_monotonic` met (12.5 ps) |
| Logic slack and routing (`setup_slack_*`, `hold_slack_*`, `route_violations`) | at least 0 ns, 0 violations | slow and fast Liberty corners | met |

A stretch row is printed and gates nothing. Besides `jtol_hf` and `return_loss`, the
CI run printed `lane_power`, `logic_power`, `afe_replica_gm`, `sampler_clkq_40mv` and
`sampler_clkq_5mv` (no figure at fast), whose figures are in the sections above.
Every open row and its reason stand in `signoff/pending`.

## Logic

The logic (`gustrel_logic`, `rtl/`) is taken through the stock OpenROAD flow for
ihp-sg13g2 by `flow/run.sh` and timed after routing with one Liberty corner loaded
at a time, `clk100` at 10 ns and a 5% derate. The figures come from the CI run's
`flow` bench.

| Figure | Value |
|---|---|
| Setup slack, slow Liberty (1.08 V, 125 C) | 1.13 ns |
| Hold slack, slow Liberty | 0.37 ns |
| Setup slack, fast Liberty (1.32 V, -40 C) | 2.63 ns |
| Hold slack, fast Liberty | 0.10 ns |
| Detailed routing violations, router passes | 0, 5 |
| Power, typical Liberty, the logic's own activity | 13.88 mW |
| Cells without fill, cell area, die area | 14,885, 194,498 um2, 359,658 um2 |

The CDR's vote is registered ahead of its loop filter, so the loop holds four
`clk100` cycles from the samples to the code register, and the tracking Kp's reset
value is a shift of 5. The threshold search finds each side of a window to one trim
step, so scan scores within one step of each other tie, and the tie-break by phase
window decides between the two lowest tied codes (`doc/logic.rst`). The logic bench
passed all 18 of its cases in the CI run, the four tie-break cases and the case with
every code tied among them.

The picture of the routed logic dates from commit c0709cc and has not been redrawn
from the CI run.

![Routed logic](logic_layout.png)

## Registers

Addresses are word addresses on `reg_addr[5:0]`. A write takes effect on the rising
edge of `clk100` while `reg_write` is high, and `reg_rdata` is combinational from the
address. Unlisted addresses read 0. The read-only registers show live state, and
their reset values are those right after reset.

| Address | Name | Bits | Field | Access | Reset |
|---|---|---|---|---|---|
| 0x00 | CONTROL | [0] | restart training (write 1, reads 0) | W | 0 |
| | | [1] | equaliser override | RW | 0 |
| | | [2] | interpolator override (loop held) | RW | 0 |
| 0x01 | GAINS | [3:0] | Kp shift, acquisition | RW | 0x3 |
| | | [7:4] | Ki shift, acquisition | RW | 0xA |
| | | [11:8] | Kp shift, tracking | RW | 0x5 |
| | | [15:12] | Ki shift, tracking | RW | 0xC |
| 0x02 | START_CODE | [2:0] | equaliser code of the first lock | RW | 7 |
| 0x03 | EQ_OVERRIDE | [2:0] | equaliser code while overridden | RW | 0 |
| 0x04 | PI_OVERRIDE | [5:0] | interpolator code while overridden | RW | 0 |
| 0x08 | STATUS | [7:0] | `cal_fail`, bit k for d0 to d3 and then e0 to e3 | RO | 0 |
| | | [8] | `align_fail` | RO | 0 |
| | | [9] | inverted PRBS7 | RO | 0 |
| | | [10] | CDR lock | RO | 0 |
| | | [11] | lock | RO | 0 |
| | | [12] | checker synchronised | RO | 0 |
| | | [19:16] | sequencer state | RO | 0 |
| | | [23:20] | retries from the first lock | RO | 0 |
| 0x09 | ERRORS | [31:0] | bit errors while lock is reported, saturating (any write clears it) | RW | 0 |
| 0x0A | CODES | [2:0] | equaliser code in use | RO | 0 |
| | | [10:8] | trained equaliser code | RO | 0 |
| | | [21:16] | interpolator code, binary | RO | 0 |
| | | [30:24] | width in trim codes of the kept code's narrowest window | RO | 0 |
| 0x0B | DATA_TRIMS | [31:0] | d0 to d3 as signed bytes, d0 in [7:0] | RO | 0 |
| 0x0C | EDGE_TRIMS | [31:0] | e0 to e3 as signed bytes, e0 in [7:0] | RO | 0 |
| 0x0D | LOCK_CYCLES | [31:0] | `clk100` cycles from reset or restart to lock, saturating | RO | 0 |

| State | Step | State | Step |
|---|---|---|---|
| 0 | calibration | 5 | threshold probe |
| 1 | halt | 6 | score |
| 2 | first lock | 7 | final lock |
| 3 | relock | 8 | data lock |
| 4 | wait for the checker | 9 | locked |

## Pins

The lane is `rx_lane` (`circuits/rx_lane.sp`) with the edge demux and the logic
(`gustrel_logic`). No netlist joins the three yet. In the lane benches the codes are
held on `rx_lane`'s pins, and the logic runs on the model.

| Pin | Direction | Cell port | Function |
|---|---|---|---|
| `padp`, `padn` | in | `rx_lane` | line from the channel |
| `ckip`, `ckin`, `ckqp`, `ckqn` | in | `rx_lane` | quadrature 800 MHz clocks, I and Q, each differential |
| `rstb` | in | `rx_lane`, logic `rst_ni` | asynchronous reset, active low. The data demux synchronises its release, and the logic has its own synchroniser |
| `reg_addr[5:0]`, `reg_wdata[31:0]`, `reg_write` | in | logic `reg_addr_i`, `reg_wdata_i`, `reg_write_i` | register bus on `clk100` |
| `reg_rdata[31:0]` | out | logic `reg_rdata_o` | register read data |
| `word[31:0]` | out | logic `word_o` | data word on the rising edge of `clk100`, bit 0 the earliest |
| `lock` | out | logic `lock_o` | training finished and data locked |
| `clk100` | out | `rx_lane`, logic `clk_i` | 100 MHz word clock from the data demux, the logic's only clock |
| `vdd_term`, `vdd_afe`, `vdd_smp`, `vdd_pi`, `vdd_dmx`, `vdd_bias` | supply | `rx_lane` | 1.2 V, one per block so that the benches measure power by block |
| `vss` | supply | `rx_lane` | ground |

Inside the lane, `rx_lane` and the logic are joined as follows.

| `rx_lane` | Logic | Function |
|---|---|---|
| `g5..g0` | `pi_code_o[5:0]` | interpolator code, Gray coded |
| `eq1..eq7` | `eq_o[1]..eq_o[7]` | equaliser code as a thermometer, `eq_k` high for k up to the code |
| `cal` | `cal_o` | calibration (opens the four drain switches that cut the AFE's first-stage gm inverters from its outputs) |
| `tdK_0..tdK_5`, `tdK_s` | `trim_o[7K+5:7K]`, `trim_o[7K+6]` | data sampler K's trim magnitude and sign (sign 1 for a positive trim) |
| `teK_0..teK_5`, `teK_s` | `trim_o[7K+33:7K+28]`, `trim_o[7K+34]` | edge sampler K's trim magnitude and sign |
| `dout0..dout15` | `dout_i[15:0]` | data half word at 200 MHz |
| edge demux `dout0..dout15` | `eout_i[15:0]` | edge half word at 200 MHz |

`rx_lane` also brings out `clk200`, which the logic does not use.

The cells and their ports:

| Cell | Ports |
|---|---|
| `rx_term` | `padp padn vdd vss` |
| `afe` | `inp inn outp outn eq1..eq7 cal vctl vpg vafe vnw vbias vdd vss` (`vctl` and `vpg` joined by `rx_lane`) |
| `sampler` | `inp inn clk t0..t5 tsign ib q qb vdd vss` |
| `pi` | `ckip ckin ckqp ckqn g0..g5 ph0..ph7 dk0..dk7 vdd vss` |
| `demux` | `d0..d3 dk0..dk7 rstb rsync drstb dout0..dout15 clk200 clk100 vdd vss` |
| `bias` | `vdd vss ib0..ib7` |
