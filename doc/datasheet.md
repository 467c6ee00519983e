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

The AFE section describes the AFE on its held rail, with its own runs named. The
sections Data through the lane, Trained codes, Jitter tolerance, Power, Other blocks and
Specification rows still give the figures of the clean-clone CI run on commit a85eafe,
before the AFE moved to its held rail; the README's Results table gives those of the CI
run on 2c7ccb6 with the held rail. Every other figure below comes from the clean-clone
CI run on commit a85eafe (`.ci/run`, which runs `signoff run signoff/afe.toml` and then
`signoff run signoff/lane.toml`), unless a row says otherwise. We call it the CI run. Its records are
`build/signoff/lane/report.json` and `build/signoff/afe/report.json`, with
`spec/values.csv`, `spec/table.md` and each bench's `command.log` beside them. Later
commits changed documents, comments, plots and the pending list only.

Each figure is of one of three kinds:

- Transistor lane. The benches `lane_long` and `lane_short` simulate the AFE's
  netlist extracted from its layout (capacitance only) and every other block as a
  schematic with estimated wire loads.
- Model. The `model` bench characterises the blocks at its corner (extracted AFE,
  other blocks schematic) and trains the RTL logic in Icarus on the model built from
  that characterisation.
- Block bench. The AFE's benches use the extracted netlist, and the other blocks'
  benches their schematics.

Note that signoff's own tables mark the lane rows "on the schematic". The run's
characterisation records name the netlists that were used ("extracted afe, other
cells schematic").

## Operating conditions

The specification asks for 1.2 V ±5% and -40 to 125 C. CI holds every row at three
corners.

| Corner | Process | Supply | Temperature | Resistors, capacitors, HBT |
|---|---|---|---|---|
| tt | tt | 1.20 V | 27 C | typical |
| slow | ss | 1.14 V | 125 C | wcs |
| fast | ff | 1.26 V | -40 C | bcs |

The crossed corners (ss at 1.14 V and -40 C, ff at 1.14 V and 125 C, ss with bcs
passives, ff with wcs passives) are not part of CI. One run of `sweeps/crossed.toml`
on the schematic found failures there in the AFE and the sampler, and the demux pair
bench found no operating point at slow and cold; the interpolator's phase spacing held
at all four (6.9 to 11.1 ps). Each stands in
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
| long | tt | 0 of 168 | 456 mV | 508 mV | 11.6 % | 14.54 ns | -0.20 ps | +6.14 ps | 5 / 18 |
| long | slow | 0 of 153 | 389 mV | 399 mV | 2.7 % | 14.87 ns | -0.18 ps | -9.37 ps | 18 / 5 |
| long | fast | 0 of 168 | 414 mV | 449 mV | 8.3 % | 14.36 ns | -0.34 ps | -17.21 ps | 20 / 3 |
| short | tt | 0 of 187 | 632 mV | 704 mV | 11.5 % | 14.61 ns | -0.26 ps | +4.17 ps | 9 / 16 |

These figures come from the CI run's `lane_long` at each corner and `lane_short` at
tt (commit a85eafe), on the transistor lane with the extracted AFE. The bits are those compared after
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
and 1100 transitions (`edge_balance_ps`, within one interpolator step). Both are met
on the long channel at tt, slow and fast and on the short channel at tt. The simulator adds
no noise, so a balance of a ps or two can still send every vote one way. The model's
error on the short channel is not held to a row, since `model_agreement` is set on the
long channel.

### Eye

The eye, the margin scan and the training trace come from the CI run's `lane_long`
at slow on a85eafe, drawn by `doc/plots.py` from its folder (389 mV, 0 errors in 153
bits).

![Eye at the sampler input, long channel, slow corner](eye_long_slow.png)

### Margin scan

The model's eye height against the sampling phase at the trained code, with the
voltage budget that it must clear (the sampler's measured noise, 1.98 mV rms at
slow, taken to an estimated 1e-12, and 1 ps rms of random jitter), from the same slow
run's characterisation.

![Margin scan from the model, long channel, slow corner](margin_scan_long_slow.png)

## Trained codes

| Channel | Corner | Equaliser code | Interpolator code | Trims d0 d1 d2 d3 | Trims e0 e1 e2 e3 | Training, reset to lock |
|---|---|---|---|---|---|---|
| long | tt | 5 | 58 | 0 1 0 0 | 0 0 0 0 | 40.1 us |
| long | slow | 5 | 59 | -1 -2 -3 -2 | -2 -2 -2 -2 | 41.4 us |
| long | fast | 4 | 8 | 0 0 -2 -1 | -1 -1 -1 -1 | 54.3 us |
| short | tt | 0 | 9 | -1 -1 -1 -1 | -1 -1 -1 -1 | 48.7 us |
| short | slow | 2 | 8 | -1 0 -1 0 | -1 -1 -1 -1 | 47.1 us |
| short | fast | 1 | 6 | -1 -1 -1 -1 | -1 -1 -1 -1 | 49.4 us |

The lanes' codes come from the CI run's `lane_long` and `lane_short` (commit
a85eafe), which train the RTL logic in Icarus through cocotb on the model of their
corner (noise seed 1, far end at 0 ppm), hold the interpolator at the mean of the
loop's dither over its last lock window, add that settled hold on all eight outputs
to the model, and train again until the code repeats (two holds on the long channel
at tt and slow, one elsewhere). The short channel at slow and fast comes from the
`model` bench, which trains once. At tt the `model` bench kept equaliser code 5 and
interpolator code 58 on the long channel in 37.6 us, the time that the `train_long`
row holds.

The equaliser code reaches the AFE as seven thermometer lines `eq1..eq7`, decoded in the logic (`eq_o`). The interpolator code is
binary here (0 to 63) and reaches the `pi` cell Gray coded on `g5..g0`, and a rising
code moves every phase later by 1/64 of the 800 MHz period (19.5 ps). A trim is a
signed code from -63 to 63 whose positive values raise the sampler's threshold. The
characterisation gives a mean step of 4.30 mV at tt, 5.63 mV at slow and 3.74 mV at
fast, so the threshold scan reaches 234 to 356 mV.

On the long channel no scan side reaches a DAC end at any code or corner
(`open_sides_long`), so the narrowest window decides: code 5 wins at tt and slow and
code 4 at fast. The kept code's estimated 1e-12 eye is the best code's at tt and slow
and 0.88 of it at fast, where code 6 is best (`trained_eye_ratio_long`):

| Channel | Corner | Kept code, estimated 1e-12 eye | Best code, estimated 1e-12 eye | Ratio | Scan sides at a DAC end (of 64) |
|---|---|---|---|---|---|
| long | tt | 5, 341.8 mV | 5, 341.8 mV | 1.00 | 0 |
| long | slow | 5, 229.0 mV | 5, 229.0 mV | 1.00 | 0 |
| long | fast | 4, 284.8 mV | 6, 322.2 mV | 0.88 | 0 |
| short | tt | 0, 618.5 mV | 4, 709.9 mV | 0.87 | 40 |
| short | slow | 2, 682.0 mV | 4, 698.1 mV | 0.98 | 0 |
| short | fast | 1, 685.3 mV | 7, 714.3 mV | 0.96 | 48 |

These are the CI run's `model` benches. On the short channel at tt and fast the
eyes of codes 0 to 4 pass both DAC ends, those codes tie, and the sequencer measures
the phase windows of the two lowest (codes 0 and 1) and keeps the wider: code 0 at tt,
code 1 at fast.
The scan and the peak-distortion eye measure different things, so the kept code
need not be the best code's.

On the short channel at fast the start code 7 over-equalises, and about half of the
edge samples between equal bits disagree with them at every interpolator code, as
they would for a misaligned demux. The sequencer therefore judges alignment only on
windows of clean data, and a misaligned reading counts from the first clean window
of the equaliser sweep (`doc/notes/logic.md`).

### Training

![Training on the long channel at the slow corner](training_long_slow.png)

## Jitter tolerance

The high-frequency jitter tolerance is A = W - 2e - d at an estimated 1e-12, for the
long channel at the code that the logic kept at that corner.

| Corner | Code | Tolerance A | Opening W | Static error e: budget + lock point + half the dead zone | Dither d | Peak-distortion eye | Eye less the voltage budget |
|---|---|---|---|---|---|---|---|
| tt | 5 | 0.420 UIpp | 0.627 UI | 14.11 + 7.87 + 0.61 = 22.59 ps | 19.53 ps | 395.4 mV | 341.8 mV |
| slow | 5 | 0.234 UIpp | 0.496 UI | 14.57 + 15.11 + 1.53 = 31.22 ps | 19.53 ps | 291.0 mV | 229.0 mV |
| fast | 4 | 0.499 UIpp | 0.637 UI | 9.91 + 0.75 + 1.05 = 11.71 ps | 19.53 ps | 335.8 mV | 284.8 mV |

These are the model's `jtol_*` and `pda_*_long` figures from the CI run's `model`
bench at each corner (commit a85eafe), for the code that bench kept; e is (W - d - A)
/ 2 from the printed figures, and the lock point's share is e less the printed budget
and half the dead zone. A negative
tolerance means the opening that clears the voltage budget is narrower than 2e + d.
The budget's static error carries the worst of the eight measured phases against
their spacing, 10.7, 11.2 and 6.9 ps at tt, slow and fast since the 4:1 blenders (the
odd phases' 34 ps early at fast set most of e before).

The 1e-12 is an estimate from Gaussian tails, not a count of errors. The model
assumes:

| Quantity | Assumed |
|---|---|
| Input-referred noise | the sampler's, measured by the characterisation at that corner (1.66 mV rms at tt, 1.98 at slow, 1.37 at fast), Gaussian, independent per decision |
| Random jitter | 1 ps rms at each sampler |
| Estimated 1e-12 | 7 sigma on each side of the eye |
| Residual offset after centring | 12 mV, counted twice |
| Sampler sensitivity | from the characterisation (0.04 mV at tt, 4.56 mV at slow, under 0.01 mV at fast) |
| Baseline wander | peak to peak over a settled PRBS7 pattern of the coupling's shift (time constant measured down to 100 kHz) and the response beyond one PRBS7 period, added bit by bit |
| Static error e | the worst of the eight phases against 156.25 ps spacing and the interpolator INL that data and edge phases do not share (both from the characterisation), and 3 ps of aperture mismatch |
| Lock point | the distance from where early and late votes balance (the middle of the detector's dead zone where there is one) to the centre of the opening, added to e with half the dead zone |
| Dither d | one interpolator step |

The training runs use the same noise with no timing jitter.

## Power

| Block | long, tt | long, slow | long, fast | short, tt |
|---|---|---|---|---|
| AFE (four stages and replica) | 7.78 mW | 5.02 mW | 13.13 mW | 9.22 mW |
| Eight samplers with offset DACs | 0.61 mW | 0.48 mW | 0.83 mW | 0.60 mW |
| Interpolator and buffers (`pi`) | 2.74 mW | 2.05 mW | 3.79 mW | 2.77 mW |
| Data demux | 0.60 mW | 0.54 mW | 0.69 mW | 0.61 mW |
| Edge demux, as a copy of the data demux | 0.60 mW | 0.54 mW | 0.69 mW | 0.61 mW |
| Bias | 0.10 mW | 0.09 mW | 0.11 mW | 0.09 mW |
| Lane with clock buffers | 12.44 mW | 8.72 mW | 19.26 mW | 13.90 mW |
| Logic (routed, typical Liberty, its own activity) | 13.93 mW | not run | not run | not run |
| Energy per bit, lane and logic | 8.24 pJ | not run | not run | not run |
| Energy per bit, lane alone | 3.89 pJ | 2.72 pJ | 6.02 pJ | 4.34 pJ |

The lane's figures come from the CI run's `lane_long` at each corner and
`lane_short` at tt (commit a85eafe, the interpolator with register clocks from the pins), on the transistor lane with the extracted AFE. Each block has its
own supply in `rx_lane`, and the figure is its mean supply power over the compared
window. The edge demux is not simulated in the lane (only its loads are), so its
power is counted as a copy of the data demux's. The logic's power comes from the
routed logic at the typical Liberty corner (`logic_power`, from the CI run's `flow`
bench as in the Logic section), the only corner at which that row is held. Its
activity is the logic's own: the routed netlist simulated in Icarus (zero delay)
through the logic bench's long-channel training case, 4,762 `clk100` cycles from
reset through lock and 1,000 locked cycles of PRBS7, read by OpenSTA with the
extracted wires and the clock tree. It is the mean over the whole run, training
included, and counts no glitches. The energy per bit is (`lane_power` +
`logic_power`) / 3.2 Gb/s, with `lane_power` the long channel at tt, and meets its
limit of 15 pJ with the logic at 8.24 pJ. The samplers draw 0.2 mW more than with
the old trim DAC, the standing current of the offset DACs (about 47 uA a sampler).

The AFE draws more in the lane than at the operating point of its block bench
(5.80 mW at tt, below), and most on the short channel, whose signal is the largest.
That difference has not been broken down.

## AFE

The four inverter stages sit on a rail `vafe` that a loop inside the block holds, so
that a replica inverter carries the current of a constant-gm reference on rppd. The
loop takes drive away through its pass device where the stages are strong and adds it
cold by forward-biasing the stages' pmos n-wells. The boost comes from seven equal
segments, each a slice of a stage's load steered between a diode and an active inductor
by switches at its sources, on the rails. `eq1..eq7` select them as a thermometer, so
every code adds boost. `doc/notes/afe.md` describes the design.

The drawn block measures 189.6 x 55.5 um, 10,540 um2 (signoff's `afe.area_um2`).
The kit's KLayout DRC deck found no violation (density rules are not run on this cell,
antenna rules not at all), and Magic and netgen matched 237 devices and 19 ports. The
extraction holds 373 transistors and 978 fF of wiring capacitance.

Boost at 1.6 GHz, AFE alone with 100 fF per output (`afe_boost`, `doc/notes/afe_layout.md`):

| Corner | Code 0, schematic / extracted | Code 7, schematic / extracted | Power, extracted |
|---|---|---|---|
| tt | 0.82 / 0.52 dB | 16.11 / 15.78 dB | 2.23 mW |
| slow | -0.73 / -1.40 dB | 12.87 / 12.02 dB | 1.92 mW |
| fast | 1.64 / 1.63 dB | 18.24 / 18.36 dB | 2.71 mW |

With the eight samplers as load (`afe_ac`, schematic, and the crossed corners of
`make crossed` on be4aac3):

| Figure | tt | slow | fast | ss, 1.14 V, -40 C | ff, 1.14 V, 125 C | ss, 125 C, bcs | ff, 1.26 V, -40 C, wcs |
|---|---|---|---|---|---|---|---|
| Boost, code 0 / code 7 | 0.65 / 15.94 dB | -0.80 / 12.86 dB | 1.51 / 18.08 dB | -0.42 / 14.01 dB | 0.81 / 15.57 dB | -0.64 / 13.75 dB | 1.49 / 17.07 dB |
| Smallest step between codes | 1.74 dB | 1.58 dB | 1.84 dB | 1.70 dB | 1.60 dB | 1.55 dB | 1.82 dB |
| Rail, output common mode | 1.058, 0.573 V | 1.038, 0.572 V | 1.045, 0.562 V | 1.121, 0.628 V | 0.885, 0.495 V | 1.057, 0.590 V | 1.019, 0.543 V |
| Power | 2.23 mW | 1.92 mW | 2.71 mW | 1.37 mW | 2.87 mW | 2.31 mW | 2.16 mW |

The loop (`afe_loop`) keeps 18 mV of room at ss, 1.14 V, -40 C, where its amplifier's
output sits at 0.09 V and the wells take 0.53 V of forward bias, and 255 to 436 mV at
the other corners. Its phase margin is 63 to 112 degrees, and from 0 V with the supply
ramped over 1 us the rail settles within 1% by 1.0 us. The replica's gm times the
reference's rppd falls 8 to 30% below its tt value at the other corners, because the loop
holds the current rather than the gm.

The rails' current was compared by hand with the average DC limits of the kit's tech
LEF (1 mA per um of Metal1, 2 mA per um of Metal2 to Metal4, 0.4 mA per via cut); the
block draws 2.15 mA at fast, and `doc/notes/afe_layout.md` gives the widths and cuts.
No electromigration tool was run and no temperature derating was applied.

## Other blocks

| Figure | tt | slow | fast | Source |
|---|---|---|---|---|
| Sampler trim range, the smaller of the two signs | 342.1 mV | 432.8 mV | 279.0 mV | `sampler_trim`, schematic |
| Trim step, INL (line through the ends), monotonic | 5.43 mV, 0.54 steps, yes | 6.89 mV, 0.58 steps, yes | 4.43 mV, 0.51 steps, yes | `sampler_trim`, schematic |
| Residual offset after trim, worst of 20 fixed-seed samples | 7.70 mV | 7.71 mV | 5.70 mV | `sampler_trim`, schematic |
| Calibrated trim code without mismatch | 0 | 0 | 0 | `sampler_trim`, schematic |
| Sampler clock to q at 40 mV and at 400 mV | 343 / 225 ps | 500 / 310 ps | 212 / 151 ps | `sampler_trim`, schematic |
| Sampler input capacitance, kickback at 40 mV | 7.08 fF, 0.29 mV | 7.47 fF, 0.18 mV | 6.84 fF, 0.31 mV | `sampler_trim`, schematic |
| Sampler input-referred noise | 1.66 mV rms | 1.98 mV rms | 1.37 mV rms | characterisation, schematic |
| Differential termination | 99.9 ohm | 108.4 ohm | 92.1 ohm | `term_ac`, schematic |
| Pad capacitance per side | 200 fF | 217 fF | 182 fF | `term_ac`, schematic |
| Differential return loss at 1.6 GHz | -22.7 dB | -21.0 dB | -22.1 dB | `term_ac`, schematic |
| Interpolator step and INL over codes 0 to 56 | 19.20 / 9.5 ps | 19.22 / 8.9 ps | 19.54 / 0.3 ps | characterisation, schematic, the lane's loads |
| Interpolator latency, Gray pins to the last output | 4.80 ns | 5.12 ns | 4.53 ns | characterisation, schematic |
| Phase spacing error of the eight phases | 10.26 ps | 11.02 ps | 8.52 ps | `dr34_pi_phases`, schematic |
| Intervals further than one code step from 1250 ps, the worst beyond it | 166, 8.4 ps | 74, 16.1 ps (risky steps only) | 4, 0.5 ps (risky steps only) | `dr5_pi_steps` at tt, `dr5_pi_carries` at slow and fast, schematic |
| Smallest interpolator step at a binary carry, 20 mismatch samples | 12.5 ps | | | `pi_carry`, schematic |
| PRBS7 errors through four samplers and the data demux, 40 and 400 mVppd | 0 of 137 at each | not run | not run | `dr1_demux_samplers`, schematic |
| Edge words misaligned after a reset release | 0 of 8 | not run | not run | `dr2_demux_pair`, schematic |

These come from the CI run on a85eafe, except the interpolator's step, INL and
latency, which come from the `characterise` bench of the same cell (the recorded
characterisations in `tests/cases/`), and the noise, which comes from the
characterisation too. CI runs `dr34_pi_phases` at every corner, `dr5_pi_steps` at tt and
`dr5_pi_carries` at slow and fast; `make review-corners` runs the demux benches at
slow and fast outside CI. The phase spacing meets its 15 ps at tt, slow and fast. The
binary carries no longer hop, but `dr5_pi_steps` and `dr5_pi_carries` still count
intervals beyond their limit at every corner (`signoff/pending`, `doc/notes/pi.md`).

## Specification rows

| Row | Limit | Held at | Result |
|---|---|---|---|
| PRBS7 errors, long channel (`prbs_long`, `prbs_long_tt`) | 0, at least 127 bits | tt, slow, fast | met at tt, slow and fast (0 of 168, 153 and 168); fails at ss, 1.14 V, -40 C, where the samplers do not resolve (pending) |
| Lane's sampling instant less the model's (`phase_error_long`, `phase_error_short`) | within 10 ps | tt, slow, fast (short channel at tt) | met, -0.34 to -0.18 ps |
| Edge instant less the input's zero crossing (`edge_balance_long`, `edge_balance_short`) | within 19.5 ps | tt, slow, fast (short channel at tt) | met, -17.21 to +6.14 ps on the long channel, +4.17 ps on the short |
| PRBS7 errors, short channel (`prbs_short`) | 0, at least 127 bits | tt | met |
| Eye height at the sampler input, long channel (`eye_long_slow`) | at least 80 mV | slow | met |
| Boost at 1.6 GHz, code 0 and code 7 (`boost_min`, `boost_max`) | at most 2 dB, at least 11 dB | slow | met |
| Residual offset after trim (`residual_offset`) | at most 12 mV | tt, slow, fast | met |
| Latency, pad to 32-bit register (`latency`) | at most 40 ns | tt, slow, fast | met |
| Energy per bit with the logic, typical (`energy_pj_per_bit`) | at most 15 pJ/bit | tt | met, 8.24 pJ/bit |
| Training from reset to lock (`train_long`, `train_short`) | at most 100 us | tt, slow, fast | met |
| Jitter tolerance at an estimated 1e-12 (`jtol_hf`), stretch | at least 0.15 UIpp | tt, slow, fast | met, 0.234 to 0.499 UIpp |
| Differential return loss at 1.6 GHz (`return_loss`), stretch | at most -15 dB | tt, slow, fast | met |
| Model's eye against the lane, long channel (`model_agreement`) | at most 20 % | tt, slow, fast | met |
| Sampler trim range (`trim_range`) | at least 48 mV | tt, slow, fast | met |
| Threshold reach, INL and monotonicity (`trim_reach`, `trim_inl`, `trim_monotonic`) | at least 250 mV, at most 1 step, monotonic | tt, slow, fast | met |
| Scan sides at a DAC end, long channel (`open_sides_long`) | 0 | tt, slow, fast | met |
| Trained code's estimated 1e-12 eye over the best code's, long channel (`trained_eye_ratio_long`) | at least 0.8 | tt, slow, fast | met, 0.88 to 1.00 |
| Calibrated code without mismatch (`cal_code_nominal`) | -1 to 1 | tt, slow, fast | met |
| AFE alone, boost at code 7 (`afe_boost_code7`) | at least 11 dB | tt, slow, fast | met |
| AFE DRC and LVS | no violation, match | layout | met |
| Logic bench (`logic_bench`, `logic_cases`) | 0 failures, at least 6 cases | recorded tt characterisation | met, 18 of 18 |
| Review benches (`dr1_*`, `dr2_*`, `dr5_runts`) | as in the table above | tt | met, except `dr5_runts` (166 intervals, the worst 8.4 ps beyond the limit), pending |
| Interpolator rows (`dr34_spacing`; `dr5_carries_runts`; `pi_carry_monotonic`) | 15 ps; 0; above 0 in 20 mismatch samples | tt, slow, fast; slow and fast; tt | `dr34_spacing` met at tt, slow and fast; `dr5_carries_runts` missed (74, 4); `pi_carry_monotonic` met (12.5 ps); pending where missed |
| Logic slack and routing (`setup_slack_*`, `hold_slack_*`, `route_violations`) | at least 0 ns, 0 violations | slow and fast Liberty corners | met |

A stretch row is printed and gates nothing. Every open row and its reason stand in
`signoff/pending`.

## Logic

The logic (`gustrel_logic`, `rtl/`) is taken through the stock OpenROAD flow for
ihp-sg13g2 by `flow/run.sh` and timed after routing with one Liberty corner loaded
at a time, `clk100` at 10 ns and a 5% derate. The figures come from the CI run's
`flow` bench.

| Figure | Value |
|---|---|
| Setup slack, slow Liberty (1.08 V, 125 C) | 1.37 ns |
| Hold slack, slow Liberty | 0.36 ns |
| Setup slack, fast Liberty (1.32 V, -40 C) | 2.65 ns |
| Hold slack, fast Liberty | 0.09 ns |
| Detailed routing violations, router passes | 0, 5 |
| Power, typical Liberty, the logic's own activity | 13.93 mW |
| Cells without fill, cell area, die area | 14,721, 194,535 um2, 363,506 um2 |

The CDR's vote is registered ahead of its loop filter, so the loop holds four
`clk100` cycles from the samples to the code register, and the tracking Kp's reset
value is a shift of 5 (`doc/logic.rst`).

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
| `cal` | `cal_o` | calibration (mutes the AFE's first stage) |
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
