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

RESULTS_TABLE

## Running it

Two commands do all the set-up on a fresh machine (Debian with the PDK, ngspice
and `signoff` installed, as on the project's build machines). The first runs the
lane at the typical corner, which is the main job; the second runs the tests.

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

REVIEW_TABLE

The design review and the coverage of each finding are in `doc/design_review.rst`.

## Not built yet

The model, the logic and its flow, the AFE layout and the four faults are not
built. Each stands in `signoff/pending`, with every row that waits on it. The
rules that the logic must follow are in `doc/logic.rst`.

## Continuous integration

`.ci/run` installs what it uses, runs `make test`, runs `signoff run
signoff/lane.toml` whole, runs the review benches at the typical corner, and prints
`signoff/pending`. CI_TIME
