# Gustrel

Gustrel is a 3.2 GBd NRZ receive lane for accelerator ASICs linked across a board
or a short cable, in IHP SG13G2 1.2 V CMOS. It takes the differential signal at the
pads to a 32-bit word at 100 MHz. Equalisation is CTLE only: two inverter CTLE
stages and two inverter VGA stages, each peaked by an inverter active inductor,
recover up to 16 dB of channel loss at 1.6 GHz with no DFE or FFE, so the data
latency stays short. A quarter-rate bank of StrongARM samplers is clocked by a
phase interpolator that rotates quadrature 800 MHz clocks, and a TSPC demux brings
the data to 16 bits at 200 MHz. The lane is hand-written SPICE on the PDK's
devices, sized from gm/ID and inverter delay tables generated in ngspice.

```
 pad+ESD   100R    AC    CTLE x2     VGA x2        8 StrongARM         TSPC 1:4 x4          logic @100 MHz
 --||--+--/\/\--+--||--|>AI--|>AI--|>AI--|>AI--+--> D0..D3 -> SR -> data demux - 16b@200M -> gearbox 32b -> word[31:0]
       |   rppd | CM                           +--> E0..E3 -> SR -> edge demux - 16b@200M -> BB-PD - PI filter -+
 bench I/Q 800 MHz -> clock receivers -> PI (I', Q') -> 8 matched blenders -> buffers -> samplers, demux          |
                                          ^ Gray code[5:0] <------------------------------------------------------+
 trim DACs, cal switches, CTLE/VGA codes <-- register block and sequencer
```

The logic, the model and the AFE layout are not built yet; see "Not built yet".

## Results

Figures from one `signoff run signoff/lane.toml` in a clean clone (CI, schematic
netlists with estimated wire loads; nothing is extracted yet, and the model does
not exist yet). Rows still open are marked pending; their reasons are in
`signoff/pending`.

| Row | Limit | tt | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| PRBS7 errors, long channel (`prbs_long_tt`, `prbs_long`) | 0 | 0 of 164 bits | 0 of 165 bits | 0 of 164 bits | lane_long, schematic | met on the schematic; extracted CTLE/VGA and model codes pending |
| PRBS7 errors, short channel (`prbs_short`) | 0 | no result | | | lane_short, schematic | pending |
| Eye height at the sampler input, long channel (`eye_long_slow`) | at least 80 mV | 394 mV | 189 mV | 421 mV | lane_long, schematic | met at slow |
| Boost at 1.6 GHz, code 0 (`boost_min`) | at most 2 dB | 1.08 dB (a) | -1.01 dB | 1.83 dB (a) | afe_ac, schematic | met at slow; extraction pending |
| Boost at 1.6 GHz, code 7 (`boost_max`) | at least 11 dB | 17.86 dB (a) | 14.22 dB | 18.07 dB (a) | afe_ac, schematic | met at slow; extraction pending |
| Trim range (`trim_range`) | at least 48 mV | 147 mV | 171 mV | 98 mV | sampler_trim, schematic | met |
| Residual offset after trim, 20 mismatch samples (`residual_offset`) | at most 12 mV | | worst 24.7 mV | | sampler_trim, schematic | pending (5 of 60 samples over) |
| Latency, pad to 32-bit register (`latency`) | at most 40 ns | 14.56 ns | 14.88 ns | 14.36 ns | lane_long, schematic, gearbox edges from the simulated `clk100` | met |
| Lane power with clock buffers (`lane_power`) | stretch | 12.43 mW | 9.30 mW | 19.19 mW | lane_long, schematic | printed |
| Energy per bit with the logic | at most 15 pJ/bit | 3.9 pJ/bit without the logic | | | lane_long, schematic | pending (no synthesised logic) |
| Return loss at 1.6 GHz (`return_loss`) | stretch, -15 dB | -23.7 dB | -21.8 dB | -22.9 dB | term_ac, schematic | met |
| Model agreement, training time, jitter tolerance | | | | | model | pending (not built) |
| Logic bench, slack, routing | | | | | logic flow | pending (not built) |

(a) From `signoff sim signoff/lane.toml afe_ac` at that corner, not from the CI run,
which runs this bench only at the slow corner that the rows name.

Power at tt by block (lane_long in CI, schematic): AFE 7.95 mW, eight samplers
0.39 mW, `pi` 2.75 mW, data demux 0.61 mW, edge demux 0.61 mW (counted as a copy
of the data demux, see below), bias 0.12 mW, termination 0 mW; 12.43 mW in all.
The codes that the lane bench chose on the long channel were equaliser code 5 at
tt, 7 at slow and 4 at fast.

The eye below is the sampler input of that run, folded on the data samplers'
clock edges. The StrongARM decides about 100 ps after its clock crosses mid-rail
(see `doc/notes/lane.md`), so the eye figures above, taken at the clock edge, are
not the opening at the sampler's own instant.

![Eye at the sampler input, long channel, tt](doc/eye_long_tt.png)

## Running it

Two commands do all the set-up on a fresh machine (Debian with the PDK, ngspice
and `signoff` installed, as on the project's build machines). The first runs the
lane at the typical corner, which is the main job (about 50 CPU minutes on one
core); the second runs the tests (about one minute).

```
make lane
make test
```

Both install the Python packages of `requirements.txt` (numpy, scipy,
scikit-rf, matplotlib, pytest) with pip on first use.

`signoff` is the project's sign-off tool, and the project needs it. It is not part
of this repository. `make signoff` runs `signoff run signoff/lane.toml`, which runs
every bench at the corners that the specification's rows name and holds each
figure to its limit. Only a last line of `SIGNOFF PASS` is signed off. While rows
are still open the last line reads `SIGNOFF OPEN`, and every open row is listed in
`signoff/pending` with its reason.

## The lane bench

`benches/lane.py` is the command bench `lane_long` (and `lane_short`). It includes
the corner's models and the cells that signoff hands it, writes the channel ladder
with `gustrel.channel`, and finds the lane's codes on block benches in the same run
before it simulates the whole lane:

- Equaliser code. One AC sweep per code of the termination, the AFE and its eight
  sampler loads, at the 400 harmonics of the 127-bit pattern, times the channel's
  S21 from the model, gives the periodic PRBS7 waveform of the linearised lane. The
  code with the widest eye is kept, with the delay from a bit's start to its best
  sampling instant.
- Interpolator code. A short transient of the `pi` cell at codes 0 and 32 gives the
  phase per code. The nearest code to the best sampling instant (modulo one UI) is
  measured and corrected at most twice.
- Trim code. A binary search of one sampler's trim code, with its inputs shorted to
  `vcm` by `cal`, on the majority of seven decisions. Without mismatch the eight
  samplers are alike, so the code serves all of them.

The far end then idles at 0 V differential and sends PRBS7 at 3.2 GBd, 800 mVppd
into 100 ohm, 50 ohm per side, with 80 ps edges and 200 fF of pad capacitance.
Every run starts from 0 V with the supplies ramped, because the clocked cells have
no unique operating point. The bench compares the 16-bit demux words, read at
every `clk100` edge, with the bits sent, and prints:

| Figure | Meaning |
|---|---|
| `errors`, `bits` | bit errors and bits compared after settling |
| `eye_mv` | differential eye height at the sampler input, at the data samplers' clock edges |
| `latency_ns` | worst bit, from its start at the pad to the 32-bit output register, with the gearbox's `clk100` edges taken from the simulated `clk100` |
| `early_votes`, `late_votes` | the edge samplers' bang-bang votes on 0011 and 1100 at the held code |
| `power_mw`, `power_<block>_mw` | mean supply power by block over the compared window |

The edge demux is a copy of the data demux and is checked on its own bench
(`dr2_demux_pair`). In the lane its place is taken by its loads on the edge
samplers and the `dk` clocks, to hold the run within its CPU budget, and its power
is counted as a copy of the data demux's.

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

## Review benches

The benches that the design review asked for run at the typical corner in CI
(`make review` runs them alone). Figures from the CI run on a clean clone,
schematic:

| Bench | What it checks | Result at tt |
|---|---|---|
| `dr1_demux_samplers` | data demux driven by four real samplers, PRBS7 at 40 mVppd and 400 mVppd | 0 errors in 137 bits at each swing, demux 0.61 mW |
| `dr2_demux_pair` | data and edge demux pair, reset released at each of the eight phase positions | 0 of 8 releases misaligned (31 edge bits checked per release) |
| `dr34_pi_phases` | `pi` with eight real samplers and two real demuxes as loads, codes 0, 5, 16, 37 and 53 | spacing error 5.98 ps, dk skew 0.44 ps, duty error 7.8 %, step 19.0 ps, INL 23.6 ps, 2.80 mW |
| `dr5_pi_steps` | `pi` stepping every Gray code up and down through both wraps, code arrival sliding over the period, demux dividers attached | narrowest pulse 470 ps, no runt, `clk100` period 9.73 to 10.18 ns |

The `clk100` period moves because the interpolator turns by up to eight steps of
19.5 ps within one period of the bench's stepping.

The design review and the coverage of each finding are in `doc/design_review.rst`.

## Not built yet

The model, the logic and its flow, the AFE layout and the four faults are not
built. Each stands in `signoff/pending`, with every row that waits on it. The
rules that the logic must follow are in `doc/logic.rst`.

## Continuous integration

`.ci/run` installs what it uses, runs `make test`, runs `signoff run
signoff/lane.toml` whole, runs the review benches at the typical corner, and prints
`signoff/pending`. The last run on a clean clone took 3111 s on 8 cores (SIGNOFF OPEN, 40 tests passed), over the 30 minutes that CI aims at, because each lane run costs about 45 CPU minutes (`doc/notes/lane.md`).
