# Gustrel

Gustrel is a 3.2 GBd NRZ receive lane for accelerator ASICs linked across a board
or a short cable, in IHP SG13G2 1.2 V CMOS. It takes the differential signal at the
pads to a 32-bit word at 100 MHz. Equalisation is CTLE only: two inverter CTLE
stages and two inverter VGA stages recover up to 16 dB of channel loss at 1.6 GHz with
no DFE or FFE, so the data latency stays short. The stages sit on a rail that a
constant-gm loop holds over supply and temperature, and seven thermometer lines steer
slices of their loads between a diode and an active inductor, so every code adds
about 1.7 dB of boost. A quarter-rate bank of StrongARM samplers, each with an offset
pair set by its own current DAC that moves its threshold by at least ±250 mV, is clocked by a
phase interpolator that rotates quadrature 800 MHz clocks, and a TSPC demux brings
the data to 16 bits at 200 MHz. The lane is hand-written SPICE on the PDK's
devices, sized from gm/ID and inverter delay tables generated in ngspice.

```
 pad+ESD   100R    AC    CTLE x2     VGA x2        8 StrongARM         TSPC 1:4 x4          logic @100 MHz
 --||--+--/\/\--+--||--|>AI--|>AI--|>AI--|>AI--+--> D0..D3 -> SR -> data demux - 16b@200M -> gearbox 32b -> word[31:0]
       |   rppd | CM                           +--> E0..E3 -> SR -> edge demux - 16b@200M -> BB-PD - PI filter -+
 bench I/Q 800 MHz -> clock receivers -> PI (I', Q') -> 8 matched blenders -> buffers -> samplers, demux          |
                                          ^ Gray code[5:0] <------------------------------------------------------+
 trim DACs, cal switches, eq1..eq7       <-- register block and sequencer
```

The AFE is drawn (`layout/afe.py`), and every lane bench simulates its extracted
netlist. The logic goes through the stock OpenROAD flow (`flow/run.sh`).

## Results

Figures from one run of `.ci/run` in a clean clone on commit 56fbc8b, with the AFE's
calibration switches (`signoff run signoff/afe.toml`, then `signoff run
signoff/lane.toml`). Every bench that holds the AFE simulated its netlist extracted from
the layout (`layout/afe.py`, capacitance only); the other blocks are schematics with
estimated wire loads. The Source column says which. Every lane ran with the codes that
the logic found on the model of its own corner, after the interpolator was held at that
code and the logic trained again. Rows still open are marked pending; their reasons are
in `signoff/pending`.

| Row | Limit | tt | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| PRBS7 errors, long channel (`prbs_long_tt`, `prbs_long`) | 0 | 0 of 168 bits | 0 of 153 bits | 0 of 167 bits | lane_long, extracted AFE | met at tt, slow and fast; fails at ss, 1.14 V, -40 C (pending) |
| PRBS7 errors, short channel (`prbs_short`) | 0 | 0 of 186 bits | | | lane_short, extracted AFE | met |
| Eye height at the sampler input, long channel (`eye_long_slow`) | at least 80 mV | 208 mV | 164 mV | 307 mV | lane_long, extracted AFE, at the sampling instant | met at slow |
| Model's eye against the lane (`model_agreement`) | at most 20 % | 3.6 % | 7.3 % | 6.0 % | lane_long, model against the lane with the extracted AFE | met |
| Lane's sampling instant less the model's, long channel (`phase_error_long`) | within 10 ps | -0.36 ps | -0.43 ps | -0.28 ps | lane_long, extracted AFE, against the model at the held code | met |
| Edge samplers' instant less the input's zero crossing, long channel (`edge_balance_long`) | within 19.5 ps | -3.67 ps | -12.83 ps | -2.51 ps | lane_long, extracted AFE | met |
| The same, short channel (`phase_error_short`, `edge_balance_short`) | within 10 ps / 19.5 ps | -0.22 / +52.79 ps | | | lane_short, extracted AFE, 25 transitions | edge balance pending |
| AFE rail once bits are compared, drift / ripple | printed | 1.1 / 53 mV | 4.8 / 43 mV | 5.7 / 64 mV | lane_long, extracted AFE | printed |
| Calibrated threshold with the far end sending less the quiet line's (`cal_shift_long`, `cal_shift_short`) | at most 12 mV | 0 / 0 mV | 0 / 0 mV | 0 / 0 mV | cal_mute_long, cal_mute_short, extracted AFE, 64 interpolator phases | met |
| Boost at 1.6 GHz, code 0 / code 7 (`boost_min`, `boost_max`) | at most 2 dB / at least 11 dB | | -1.62 / 12.05 dB | | afe_ac with eight real samplers, extracted AFE | met |
| Smallest boost added by one code (`boost_step`) | at least 1 dB | 1.70 dB | 1.53 dB | 1.80 dB | afe_ac, extracted AFE | met |
| AFE alone, boost at code 7 (`afe_boost_code7`, signoff/afe.toml) | at least 11 dB | 15.82 dB | 11.97 dB | 18.44 dB | afe_boost, extracted AFE | met |
| AFE DRC and LVS (signoff/afe.toml) | 0 errors, match | 0 errors, match | | | KLayout deck, Magic and netgen; the wide-line spaces (M1.e, M1.f, Mn.e, Mn.f) from `layout/wide_space.py` in the tests | met |
| Rail loop's room, phase margin, start-up (`afe_loop_headroom`, `afe_loop_phase_margin`, `afe_loop_startup`) | at least 0 mV, 45 deg, at most 2 us | 431 mV, 68 deg, 0.96 us | 332 mV, 72 deg, 0.97 us | 436 mV, 66 deg, 0.95 us | afe_loop, extracted AFE | met |
| Replica gm against 0.8 over the reference's rppd (`afe_replica_gm`) | stretch | -18.4 % | -25.5 % | -11.0 % | afe_loop, extracted AFE | printed |
| Trim range (`trim_range`) | at least 48 mV | 307 mV | 331 mV | 385 mV | sampler_trim, driven by the last AFE stage on its held rail, schematic | met |
| Threshold reach, INL and monotonicity of the offset pair (`trim_reach`, `trim_inl`, `trim_monotonic`) | at least 250 mV, at most 1 step, 1 | 307 mV, 8.46, 1 | 331 mV, 7.75, 1 | 385 mV, 10.77, 0 | sampler_trim, as above | INL and monotonicity pending |
| Calibrated code without mismatch (`cal_code_nominal`) | -1 to 1 | 0 | 0 | 0 | sampler_trim, schematic | met |
| Residual offset after trim, 20 mismatch samples (`residual_offset`) | at most 12 mV | worst 7.70 mV | worst 9.70 mV | worst 9.70 mV | sampler_trim, schematic | met |
| Sampler clock to q at 5 mV / 40 mV (`sampler_clkq_5mv`, `sampler_clkq_40mv`) | stretch | 471 / 371 ps | 601 / 495 ps | missed / 252 ps | sampler_trim, schematic | printed |
| Latency, pad to 32-bit register (`latency`) | at most 40 ns | 14.66 ns | 14.97 ns | 14.47 ns | lane_long, extracted AFE, with the gearbox's register cycles | met |
| Training from reset to lock, long channel (`train_long`) | at most 100 us | 35.7 us | 35.0 us | 35.7 us | model (logic in Icarus on the model of the extracted AFE) | met |
| Training from reset to lock, short channel (`train_short`) | at most 100 us | 45.1 us | 33.8 us | 47.4 us | model | met |
| Scan sides at a DAC end, long channel (`open_sides_long`) | 0 | 0 | 0 | 0 | model | met |
| Trained code's estimated 1e-12 eye over the best code's, long channel (`trained_eye_ratio_long`) | at least 0.8 | 0.68 | 1.00 | 1.00 | model | pending at tt |
| Logic bench (`logic_bench`, `logic_cases`) | 0 failures, at least 6 cases | 0 of 18 fail | | | logic, on the recorded tt characterisation (schematic AFE) | met |
| Jitter tolerance at an estimated 1e-12 (`jtol_hf`) | stretch, 0.15 UIpp | 0.140 UIpp | -0.314 UIpp | 0.153 UIpp | model, the sampler's measured noise, 1 ps rms random jitter | missed at tt and slow |
| Lane power with clock buffers (`lane_power`) | stretch | 6.91 mW | | | lane_long, extracted AFE | printed |
| Logic power, typical Liberty (`logic_power`) | stretch | 13.88 mW | | | flow, routed logic with its own activity from the logic bench's training case | printed |
| Energy per bit with the logic (`energy_pj_per_bit`) | at most 15 pJ/bit | 6.50 pJ/bit | | | lane_long and flow | met |
| Return loss at 1.6 GHz (`return_loss`) | stretch, -15 dB | -23.7 dB | -21.8 dB | -22.8 dB | term_ac, schematic | met |
| Setup and hold slack of the routed logic, slow corner (`setup_slack_slow`, `hold_slack_slow`) | at least 0 | 1.13 / 0.37 ns | | | flow, routed, 5% derate | met |
| Setup and hold slack of the routed logic, fast corner (`setup_slack_fast`, `hold_slack_fast`) | at least 0 | 2.63 / 0.10 ns | | | flow, routed, 5% derate | met |
| Detailed routing violations (`route_violations`) | 0 | 0 | | | flow | met |

Codes that the logic found on the model, with which the transistor lane then ran
(CI on 56fbc8b, extracted AFE). The lane benches hold the interpolator at the mean of
the loop's dither over its last lock window, measure that hold on every output and
train again until the code repeats.

| Channel | Corner | Equaliser code | Interpolator code (dither's mean) | Training | Model PRBS7 eye | Lane eye | Edge votes early / late |
|---|---|---|---|---|---|---|---|
| long | tt | 4 | 0 (0.08), one hold | 35.7 us | 201 mV | 208 mV | 7 / 16 |
| long | slow | 5 | 0 (0.23), one hold | 34.4 us | 152 mV | 164 mV | 11 / 12 |
| long | fast | 5 | 60 (60.00), two holds | 36.3 us | 326 mV | 307 mV | 8 / 15 |
| short | tt | 1 | 62 (62.00), one hold | 45.4 us | 508 mV | 451 mV | 0 / 25 |

The `model` bench at each corner (CI on 56fbc8b, model of the extracted AFE) kept code
4, 5 and 5 on the long channel at tt, slow and fast. At tt the scan's narrowest window of code 4
(35 steps) is more than a step wider than code 5's, so no tie-break runs and code 4 is
kept, whose estimated 1e-12 eye is 116.5 mV against 170.4 mV for code 5 (ratio 0.68,
pending): the codes' eyes differ in width more than in height, and the scan at the
locked phase ranks them by height. At slow and fast the kept code is the best one. No scan side reached a DAC
end on the long channel. The jitter tolerance at an estimated 1e-12 is below its 0.15
UIpp stretch goal at tt and slow (0.15 UIpp at fast).

Power at tt by block (lane_long in CI, extracted AFE): AFE 2.72 mW, eight samplers
0.60 mW, `pi` 2.29 mW, data demux 0.60 mW, edge demux 0.60 mW (counted as a copy of
the data demux), bias 0.10 mW; 6.91 mW in all. The routed logic adds 13.88 mW from its
own activity (`flow`), so lane and logic come to 6.50 pJ a bit.

The plots below come from the same CI run's `lane_long` at slow (`doc/plots.py` on its
folder, as `make plots` does): the sampler input of the transistor lane with the
extracted AFE, folded on the data samplers' clock edges with the characterised sampling
instant marked (164 mV, 0 errors in 153 bits), the model's eye height against the
sampling phase at the trained code with its voltage budget, and the logic's training
trace on the model of that corner.

![Eye at the sampler input, long channel, slow](doc/eye_long_slow.png)
![Margin scan from the model, long channel, slow](doc/margin_scan_long_slow.png)
![Training trace, long channel, slow](doc/training_long_slow.png)

## Running it

Two commands do all the set-up on a fresh machine (Debian with the PDK, ngspice,
Icarus Verilog, Verilator, Yosys and `signoff` installed, as on the project's build
machines). The first runs the lane at the typical corner, which is the main job
(about 20 CPU minutes on one core in the last CI run: characterisation, training on
the model and the transistor lane); the second runs the tests (265 s in that run).

```
make lane
make test
```

Both install the Python packages of `requirements.txt` (numpy, scipy,
scikit-rf, matplotlib, pytest, cocotb, gdstk, klayout) with pip on first use, and `make lane`
first draws the AFE (`make layout`), whose extracted netlist the lane simulates.

`signoff` is the project's sign-off tool, and the project needs it. It is not part
of this repository. `make signoff` runs `signoff run signoff/lane.toml`, which runs
every bench at the corners that the specification's rows name and holds each
figure to its limit. Only a last line of `SIGNOFF PASS` is signed off. While rows
are still open the last line reads `SIGNOFF OPEN`, and every open row is listed in
`signoff/pending` with its reason.

Other targets: `make layout` (the AFE's GDS in `build/gds/`, generated and never
committed), `make layout-png` (its picture in `doc/`), `make model` and `make logic`
(the model and logic benches),
`make rtl-lint`, `make rtl-synth` and `make rtl-reset` (the logic's lint, Yosys
synthesis with its cell count and a quick slow-corner timing estimate, and the
Icarus reset test), `make flow` and `make
flow-png` (the logic through the stock OpenROAD flow, and its picture), `make plots`
(the datasheet's plots), `make review-corners`
(the review benches at slow and fast) and `make crossed` (the crossed corners).

## The lane benches

`benches/lane.py` is the entry of three command benches. Each first characterises
the blocks at its corner through the models and cells that signoff hands it
(`gustrel/characterise.py`): the AFE's response for every equaliser code from one AC
sweep with the eight real samplers as its load, its delay and saturation at full
swing from a short transient, the coupling's time constant from a sweep down to
100 kHz, the interpolator's eight phases from settled holds at codes 0 and 8 with
the lane's loads on every output, the sampler's aperture (the instant at which its
decision `q` flips, with a clock edge copied from the interpolator), trim table and
clock-to-q. Each block's part is its own module (`gustrel/afe_char.py`,
`gustrel/sampler_char.py`, `gustrel/pi_char.py`). Every transient starts from a
settled state and fails if it did not settle. The logic is then trained on the
model of that corner in Icarus through cocotb (`gustrel/training.py`), from reset
to lock. The model and the lane deck share one time origin (`gustrel/timebase.py`).

- `model` trains on both channels and prints the training times, the trained codes,
  the model's peak-distortion eye, its PRBS7 eye over the lane's bits, and the
  high-frequency jitter tolerance with the noise and jitter that it assumes.
- `lane_long` and `lane_short` hold the interpolator at the code the logic settled
  on (the mean of its dither over the last 64-cycle lock window), add that settled
  hold to the model and train again until the code repeats (three rounds at most),
  then go on to the whole transistor lane at that corner with the codes that the
  logic found (equaliser code, interpolator code and the eight trims). The far end
  idles at 0 V differential and then sends PRBS7 at
  3.2 GBd, 800 mVppd into 100 ohm, 50 ohm per side, with 80 ps edges and 200 fF of
  pad capacitance. The run uses an 8 ps maximum step and the KLU solver
  (`doc/notes/lane.md`).

| Figure | Meaning |
|---|---|
| `errors`, `bits` | bit errors and bits compared after settling |
| `eye_mv` | differential eye height at the sampler input, read at the data samplers' sampling instants (clock mid-rail crossing plus the characterised `aperture_ps`, the instant at which `q` flips) |
| `model_eye_mv`, `eye_error_pct` | the model's eye over the same bits, window and sampling delay, with the AC coupling in, and its error against `eye_mv` |
| `latency_ns` | worst bit, from its start at the pad to the 32-bit output register: the transistor lane to the demux words, then the gearbox's own register cycles on the simulated `clk100` |
| `early_votes`, `late_votes` | the lane's own edge samplers' votes on 0011 and 1100 at the held code |
| `phase_error_ps` | the lane's data sampling instant less the model's at the held code, the circular mean over the compared window (`edge_phase_error_ps` for the edge samplers, `phase_error_spread_ps` across the four data phases) |
| `edge_balance_ps` | median over the 0011 and 1100 transitions of the edge samplers' instant less the zero crossing of the sampler input; positive is late |
| `held_pi_code_*`, `mean_pi_code_*`, `pi_dither_pp_*`, `pi_holds`, `held_phase_spacing_ps` | the code held, the dither's mean and spread over the last lock window, the interpolator holds made, and the worst phase spacing over every hold |
| `power_mw`, `power_<block>_mw` | mean supply power by block over the compared window |

`cal_mute_long` and `cal_mute_short` check calibration while the far end sends. The
front end runs on transistors (termination, the extracted AFE with `cal` asserted at
code 0, the bias block and the lane's eight samplers at trim 0 with their output loads,
eight bench clock phases at 45 degrees through 50 ohm). The far end first idles, then
sends PRBS7 through the channel. The bench reads the quiet line and one settled PRBS7
period at the sampler input, then runs the sequencer's search (seven probes of 6
discarded and 8 counted words, a trim up on more than 32 ones of 64) on each of them at
all 64 interpolator phases, with the threshold table and aperture of the recorded
characterisation of the corner (`tests/cases/`). `cal_shift_mv` is the worst distance
between the two calibrated thresholds, held at the residual offset's 12 mV
(`cal_shift_long`, `cal_shift_short`). The bench fails if the quiet line or the pattern
does not repeat, and prints the swing at the samplers (`leak_mvpp`) and the real
samplers' share of ones at trim 0. A decision is taken as the sign of the sampler input
at the aperture less the threshold, not from the samplers themselves, whose search
would cost a microsecond of transient.

The edge demux is a copy of the data demux and is checked on its own bench
(`dr2_demux_pair`). In the lane its place is taken by its loads on the edge
samplers and the `dk` clocks, to hold the run within its CPU budget, and its power
is counted as a copy of the data demux's.

## The logic and the model

The logic (`rtl/`, `doc/logic.rst`) gears the demux words to 32 bits, checks PRBS7,
closes a bang-bang CDR with a proportional-integral filter onto the interpolator's
Gray code, and trains the lane: sampler calibration with `cal` asserted, first lock
at a start code, a threshold search of every data sampler at each equaliser code,
the code with the widest narrowest window (codes within a trim step tie, and ties are
broken by measuring the two lowest tied codes' phase windows with the loop's votes
held), centring, relock and data lock. It reads back the scan's open sides and the tie-break on the register bus. It
passes `verilator --lint-only -Wall` with no warning, synthesises in Yosys to 11,872
generic cells, and passes an Icarus reset test that fails on any X or Z output.
`make rtl-synth` also maps it onto the kit's slow Liberty and times it with an
ideal clock and no wires, a quick estimate that names the worst register path in
seconds and gates nothing.

With `cal` asserted the AFE's first stage cuts its gm inverters from its outputs by
switches in their drains, so every sampler calibrates through its real pass gates
against the output offset of every stage behind those inverters, and the far end's
data stays out (`doc/notes/afe.md`). The gm inverters' own share of the offset is left
to the threshold scan's centring.

The model (`gustrel/pulse.py`, `frontend.py`, `pda.py`, `cdr.py`, `doc/model.md`)
builds the pulse response from the channel and the characterised AFE, gives the logic
four data and four edge decisions per 800 MHz cycle with seeded noise and a far-end
offset of up to 100 ppm, and computes the peak-distortion eye and the linearised CDR
with its jitter tolerance. A rate from the model is an estimate: it assumes the
sampler's input-referred noise that the characterisation measures at that corner
(1.66 mV rms at tt, 1.98 at slow, 1.37 at fast) and 1 ps rms of random jitter.

The logic bench (`benches/logic.py`, on the recorded tt characterisation in
`tests/cases/`) runs eighteen self-checking cases, each with its own row.

## The AFE layout

`layout/afe.py` draws the AFE with gdstk, device by device on the kit's layers, and
wires it by explicit paths; it reads every device size from `circuits/afe/*.sp`.
`signoff/afe.toml` (kind analog) checks it with the kit's KLayout DRC deck and with
Magic and netgen, and runs the block bench `afe_boost` (the AFE alone with 100 fF per
output) at tt, slow and fast on the extracted netlist. The deck measures the wide-line
spaces (M1.e, M1.f, Mn.e, Mn.f) as a separation between a metal and its wide part, where
a wide line's own edge shields the gap, so it does not measure two wide lines side by
side; `layout/wide_space.py` measures those four rules on the metal alone, and
`tests/test_wide_space.py` runs it on the drawn block, which has no such space too small
(a `tool:` row in `signoff/pending` keeps the deck's gap open). `signoff/lane.toml` gives the
AFE its `layout` key, so `afe_ac`, `model`, `lane_long`, `lane_short` and every other
bench that holds the AFE simulate the extracted block; the other blocks are still
schematics with estimated wire loads. The floorplan, the failures found while
drawing and what the extraction changed are in `doc/notes/afe_layout.md`. With the calibration
switches, the extracted wiring takes 0.65 dB of boost at code 7 at slow (11.97 dB
against 12.62 dB on the schematic, `afe_boost`).

![AFE layout: pads' side at the left, input column, four stages with their slices, rail loop](doc/afe_layout.png)

## The logic through the flow

`flow/run.sh` takes the logic through the stock OpenROAD flow in `$FLOW_HOME`,
which the project only configures (`flow/config.mk`, `flow/constraint.sdc`, two
small track and layer scripts): synthesis through `read_slang`, floorplan,
placement, clock tree, routing and the final report, with the platform's slow and
fast Liberty both loaded in every repair. `flow/activity.py` then runs the routed
netlist in Icarus on the kit's cell models, driven by the logic bench's long-channel
training case (recorded tt characterisation, seed 1) from reset through lock and
1,000 locked cycles of PRBS7, 4,569 `clk100` cycles in all, and dumps a VCD of every
cell's pins. `flow/figures.py` opens the routed design once per corner with only
that corner's Liberty, the constraints and the extracted parasitics, and prints the
worst setup and hold slack at slow and fast, the detailed router's violations and
passes, the power at the typical corner from that VCD (clock tree and wires
included), the cell count and the area. A VCD that leaves more than 1% of the pins
without activity fails the bench. The command bench `flow` in `signoff/lane.toml`
runs all three and prints the flow's own CPU as `flow_cpu_min`.

The constraints put `clk100` at 10 ns with a 5% derate either way. The demux words
hold still for 2.5 ns on either side of every `clk100` edge, so both edges get an
input delay of 2.5 ns; the register bus and every output get a fifth of the period.

The CDR's vote is registered ahead of its loop filter, so the loop holds four
`clk100` cycles, and the model's loop latency is held to the RTL's own count by
`tests/test_loop_latency.py`. The global router is kept mostly off Metal2 and
Metal3, where the cells' pins are reached. The attempts, the routing variants and
the power are in `doc/notes/logic_flow.md`.

| Figure | Value |
|---|---|
| Worst setup slack, slow Liberty (1.08 V, 125 C), routed | 1.37 ns |
| Worst hold slack, slow Liberty | 0.36 ns |
| Worst setup slack, fast Liberty (1.32 V, -40 C) | 2.65 ns |
| Worst hold slack, fast Liberty | 0.09 ns |
| Detailed routing violations, passes | 0, 5 |
| Power, typical Liberty, the logic's own activity | 13.93 mW |
| Cells (without fill) | 14,721 |
| Cell area / die area | 194,535 / 363,506 um2 |
| The flow's own CPU (two threads), the gate-level run | 27.5 CPU min, 41 CPU s |

These come from the `flow` bench of the CI run on a85eafe (the logic is that of
0475a6c). The power is the mean over the 4,762 simulated cycles of the logic bench's
training case on the recorded tt characterisation of the interpolator with register
clocks from the pins, training included, and counts no glitches. The flow took 27.5
CPU minutes there (26.4 on eaf8620, 47.0 on 0475a6c on a busier machine), and the aim
of about 20 CPU minutes is still not met (`flow_cpu` in `signoff/pending`).

![Routed logic](doc/logic_layout.png)

## Channels

Both channels are the project's own RLGC models, and no compliance with any
standard is claimed. `gustrel.channel` solves their lengths for the loss at
1.6 GHz and writes each as a SPICE ladder with skin and dielectric branches, whose
pulse is checked against an FFT of the line's S21 from scikit-rf
(`tests/test_channel.py`). The details are in `doc/channel.md`.

| Channel | Pieces | Loss at 1.6 GHz | Delay |
|---|---|---|---|
| short | package 20 mm, board 131.3 mm | 3.0 dB | 1.04 ns |
| long | board 765 mm, connector, twinax 300 mm, connector | 16.0 dB | 6.72 ns |

![Insertion loss of both channels](doc/channel_loss.png)

## The interpolator

`pi` rotates the bench's quadrature 800 MHz clocks in 64 steps of 19.5 ps. Each of
its four mixers (I', I'b, Q', Q'b) holds binary-weighted slices of 8, 4, 2, 1 and 1
units, each wider slice built of unit devices in parallel, so the Gray-to-binary XOR
chain is the whole decoder. The Gray register loads on the Q' group's clock, the Q'
weights a period later, and the I' weights copy the Q' weights three quarters of a
period after that, so the decoder has a whole period at every corner. The register
clocks come from the input pins: the Q' group loads on the Q pin in an even quadrant
and on the Ib pin in an odd one, the I' group a quarter period earlier, so every
weight change lands while both of a mixer's lines stand on the same side of mid-rail,
at every code and corner. Clocks taken from the interpolator's own outputs moved by
hundreds of ps over corners, and the binary carries hopped the wrong way for a
period. Each quadrant select loads on its own edge and changes only while its line
carries no weight. Eight blenders with a 4:1 pmos ratio make the odd phases, with
separate sampler and demux buffers. The cell holds 802 devices, against 1,432 in the
cell it replaces, and a lane's transistor simulation costs 11 to 12.5 CPU minutes in
the CI run on a85eafe against 22 to 25 with that cell (`doc/notes/pi.md`,
`doc/notes/lane.md`).

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| Step, fitted over codes 0 to 56 (ps) | 19.20 | 19.22 | 19.54 | characterise, schematic, the lane's loads |
| INL at codes 0 to 56, even / odd phases (ps) | 9.5 / 10.2 | 8.9 / 8.9 | 0.3 / 0.2 | characterise |
| Worst phase spacing error (ps) | 10.75 | 11.15 | 6.85 | characterise |
| Same, `dr34_spacing` (at most 15 ps) | 10.26 | 11.02 | 8.52 | dr34_pi_phases, schematic |
| Step, INL over codes 0, 5, 16, 37, 53 (ps) | 19.03, 22.8 | 19.18, 15.7 | 18.97, 25.3 | dr34_pi_phases |
| Latency, Gray pins to the last output (ps) | 4799 | 5121 | 4527 | characterise |
| Power (mW) | 2.72 | 2.19 | 3.42 | dr34_pi_phases, with eight samplers and two demuxes as loads |
| Smallest step at the carries 3-4, 7-8, 11-12, 20 mismatch samples (ps) | 12.5 | | | pi_carry, schematic |

These come from single `signoff sim` runs on commit 3fe437b, the cell that the
characterisations in `tests/cases/` were made on. `dr34_spacing` is met at all three
corners. The binary carries no longer hop: the worst interval of `dr5_pi_steps` lies
8.4 ps beyond its limit at tt, against 91.8 ps with the output-timed clocks, but the
bench still counts 166 intervals outside, 148 of them on ph1 and ph5 at mid-quadrant,
where its limit (the widest gap between the phases an output visited, 24.4 to 25.0
ps) lies below the settled step there (28.7 ps in a scratch run): the odd outputs
blend I' and Q', which take a code three quarters of a period apart, so the up and
down sweeps leave them at phases a median 5.6 ps apart and fill each other's gaps
(`doc/notes/review.md`). At slow the I' and
Q' outputs overshoot a step down by about 12 ps, and `dr5_pi_carries` counts 74
intervals there (4 at fast). Both rows are on `signoff/pending` with their attempts.

## Review benches

The benches that the design review asked for have rows in `signoff/lane.toml`, so
`signoff run` runs them and a miss fails CI. `dr5_pi_steps` holds every
rising-to-rising interval of every phase within 1250 ps plus or minus the largest
single-code step that the same run measures, which a one-cycle hop of 137 ps cannot
pass, and prints each interval outside that limit with its time and output.

| Bench | What it checks | Rows and corners |
|---|---|---|
| `dr1_demux_samplers` | data demux driven by four real samplers, PRBS7 at 40 mVppd and 400 mVppd | `dr1_errors_40mv`, `dr1_errors_full` (0), bits at least 137; tt |
| `dr2_demux_pair` | data and edge demux pair, reset released at each of the eight phase positions | `dr2_misaligned` (0 of 8); tt |
| `dr34_pi_phases` | `pi` with eight real samplers and two real demuxes as loads, codes 0, 5, 16, 37 and 53, each read only once every phase has held its period within 1 ps for two periods | `dr34_spacing` (at most 15 ps); tt, slow, fast |
| `dr5_pi_steps` | `pi` stepping every Gray code up and down through both wraps, code arrival sliding over the period, demux dividers attached | `dr5_runts` (0); tt |
| `dr5_pi_carries` | the same cell over the risky transitions only: the carries 3-4, 7-8 and 11-12 in an odd and an even quadrant, the four quadrant boundaries and the wrap, each up, down and up again | `dr5_carries_runts` (0); slow, fast |
| `pi_carry` | one mixer at codes 3, 4, 7, 8, 11 and 12 | `pi_carry_monotonic` (every step positive, 20 mismatch samples); tt |

Figures from single `signoff sim` runs on commit 3fe437b (schematic; wall time of each
run on its own core, with the machine's eight cores busy):

| Bench | tt | slow | fast |
|---|---|---|---|
| `dr34_pi_phases` | spacing 10.26 ps, step 19.03 ps, INL 22.8 ps, dk skew 0.35 ps, duty 5.1 %, 2.72 mW, 451 s | spacing 11.02 ps, step 19.18 ps, INL 15.7 ps, dk skew 0.68 ps, duty 2.7 %, 2.19 mW, 432 s | spacing 8.52 ps, step 18.97 ps, INL 25.3 ps, dk skew 5.05 ps, duty 10.8 %, 3.42 mW, 491 s |
| `dr5_pi_steps` | 166 runts, the worst 8.4 ps beyond its limit, widest gap 31.3 ps, narrowest pulse 514 ps, 622 s | | |
| `dr5_pi_carries` | | 74 runts, the worst 16.1 ps beyond, widest gap 31.7 ps, narrowest pulse 497 ps, 483 s | 4 runts, the worst 0.5 ps beyond, widest gap 40.8 ps, narrowest pulse 451 ps, 492 s |
| `pi_carry` | over 20 mismatch samples 3-4 12.5 to 16.9 ps, 7-8 22.6 to 33.4 ps, 11-12 19.3 to 27.7 ps, 124 s for the 20 | | |

`make review-corners` runs `dr1_demux_samplers`, `dr2_demux_pair`, `dr34_pi_phases`
and `dr5_pi_steps` at slow and fast. `dr1` and `dr2` were last run there on the old
interpolator, with 0 errors and 0 misaligned releases at both corners
(`doc/notes/review.md`); `dr5_pi_steps` has not been run at slow or fast.

The design review and the coverage of each finding are in `doc/design_review.rst`.

## Crossed corners

`sweeps/crossed.toml` runs each block's shortest bench at four crossings of the
specification's ranges (ss at 1.14 V and -40 C; ff at 1.14 V and 125 C; ss with bcs
passives; ff with wcs passives). Its limits are its own and CI never runs it. The
last whole `make crossed` ran on a worktree of 8ffa7a7, with the AFE's calibration
switches (schematic, 2889 s of wall time on two cores beside other runs, its CPU not
recorded, `doc/notes/crossed.md`), and ended in SIGNOFF FAIL on the sampler's two rows
only.

| Figure | ss, 1.14 V, -40 C | ff, 1.14 V, 125 C | ss, 125 C, bcs | ff, 1.26 V, -40 C, wcs |
|---|---|---|---|---|
| AFE boost, code 0 / code 7 (`afe_ac`) | -0.72 / 13.72 dB | 0.58 / 15.41 dB | -0.92 / 13.60 dB | 1.25 / 16.87 dB |
| Smallest step between codes | 1.70 dB | 1.60 dB | 1.55 dB | 1.82 dB |
| Rail loop's room, phase margin (`afe_loop`) | 19 mV, 112 deg | 364 mV, 63 deg | 256 mV, 75 deg | 409 mV, 82 deg |
| Sampler trim range (`sampler_trim`) | no figure | no figure | 334 mV | 445 mV |
| Sampler clock to q at 5 mV | no figure | no figure | 581 ps | missed |
| Demux releases misaligned | 0 of 8 | 0 of 8 | 0 of 8 | 0 of 8 |
| Interpolator phase spacing error | 10.1 ps | 6.9 ps | 11.1 ps | 8.5 ps |

The termination and the bias work at every crossing. Every AFE and loop row is met,
where the AFE on vdd gave 4.30 dB at code 7 at ss, 1.14 V, -40 C and 2.64 dB at
code 0 at ff, 1.26 V, -40 C with wcs passives. The sampler, now driven from the AFE's
last stage on its held rail, gives no figures at ss and -40 C (q misses at 40 mV at
0.628 V of input common mode), so the lane fails its long-channel PRBS7 row at that
crossing. It gives none at ff and 125 C either (the stage's swing on a 0.885 V rail
does not reach the end of the trim), and at ff, -40 C with wcs passives a 5 mV input
misses q. These stand in `signoff/pending`.

## Not built yet

Of the lane, only the AFE is drawn. The samplers, the interpolator, the demuxes,
the bias and the termination are schematics with estimated wire loads, and the
routed logic is a block of its own that no lane-level layout places yet.

## Continuous integration

`.ci/run` installs what it uses, runs `make test`, draws the AFE (`make layout`),
runs `signoff run signoff/afe.toml` (DRC, LVS, extraction, the block bench and the
layout fault) and `signoff run signoff/lane.toml` whole (the review benches and the
faults with it), prints `signoff/pending`, and prints its wall time and the CPU time
of everything it ran.

The last complete run on a clean clone (commit 56fbc8b, `../shared` beside it and an
empty HOME) took 2962 s on 8 cores and 283.0 CPU minutes and exited 0.
`signoff/afe.toml` ended in SIGNOFF PASS, and `signoff/lane.toml` in SIGNOFF OPEN with
61 of its 67 rows met, every miss on `signoff/pending` (`edge_balance_short`,
`trim_inl`, `trim_monotonic`, `trained_eye_ratio_long`, `dr5_runts`,
`dr5_carries_runts`), and its three faults caught. CI fits its two hours on 8 cores but
not the 200 CPU minutes that a 2-core machine runs in 100 minutes (`ci_cpu`, pending).
The six calibration benches took 204 to 303 CPU s each, 24.5 CPU minutes in all, the
four transistor lanes 817 to 944 CPU s, and each lane's characterisation 179 to 200 s.
The run on f307a92, with the same circuits, took 395.9 CPU minutes and 4003 s (lanes
1098 to 1256 CPU s), so a bench's CPU on this machine moves by up to a third from run to
run.

### Release check

`signoff run signoff/lane.toml --release` was not run. A release run allows no open
row, so with the rows of `signoff/pending` still open it cannot end in SIGNOFF PASS.
