## Channels

Both channels are our own RLGC models, and no standard is claimed for them. Each
side of the 100 ohm pair is modelled as a 50 ohm single-ended line in odd mode, so
the S21 of one side with 50 ohm at both ends is the differential insertion loss.
The short channel is a package trace followed by a board trace. The long channel
is a board trace, a connector, 300 mm of thin twinax and a second connector. In
each channel we solve the board length so that the loss at 1.6 GHz is exactly
3 dB or 16 dB, and the other pieces keep the lengths given below.

### Line values

Every line has R(f) = R_dc + R_s sqrt(f) and G(f) = 2 pi f C tan(delta), with
L = Z0 t_d and C = t_d / Z0 from the impedance and the delay per metre.

| Line | Z0 (ohm) | t_d (ns/m) | R_dc (ohm/m) | R_s (ohm/m/sqrt(Hz)) | tan(delta) | Loss at 1.6 GHz (dB/m) |
|---|---|---|---|---|---|---|
| package (build-up trace) | 50 | 6.15 | 46 | 7.3e-3 | 0.010 | 30.8 |
| board (3.5 mil FR-4 stripline) | 50 | 6.83 | 10 | 3.1e-3 | 0.022 | 18.1 |
| connector | 40 | 6.0 | 10 | 3.0e-3 | 0.010 | 16.5 |
| twinax (40 AWG, foamed dielectric) | 50 | 4.2 | 3.5 | 1.55e-3 | 0.0007 | 5.7 |

Two details keep the lines causal, which matters because we compare the ladder's
pulse with an FFT of S21. The skin term carries its internal inductance, so the
series impedance is R_dc + (1 + j) R_s sqrt(f) + j 2 pi f L. The permittivity
follows the wideband Debye form between 10 MHz and 100 GHz, so tan(delta) is
exact at 1.6 GHz and nearly flat over the band, and C falls by about 3% per decade
on the board. The connector is simply a 10 mm piece of 40 ohm line (80 ohm
differential), which stands in for the pin field and its footprint.

### Lengths and loss

| Channel | Pieces | Loss at 100 MHz | at 1.6 GHz | at 3.2 GHz | Delay |
|---|---|---|---|---|---|
| short | package 20.0 mm, board 131.3 mm | 0.71 dB | 3.00 dB | 4.69 dB | 1.04 ns |
| long | board 765.0 mm, connector 10 mm, twinax 300 mm, connector 10 mm | 3.45 dB | 16.00 dB | 25.3 dB | 6.72 ns |

The delay is the phase delay at 1.6 GHz. We cannot make the long channel much
shorter in time with realistic values, because the board loses about 2.6 dB per
nanosecond of delay and the twinax only 1.3 dB. For a 1 V pulse of one UI
(312.5 ps, 80 ps edges) into a matched load, the main cursor is 0.844 V on the
short channel and 0.339 V on the long one, with a first post-cursor of 0.052 V and
0.160 V.

![Insertion loss of both channels](doc/channel_loss.png)

### SPICE ladder

`python3 -m gustrel.channel write long channel_long.sp` writes
`.subckt channel_long inp inn outp outn`, and `write short` writes `channel_short`.
The N side is identical to the P side, and every shunt element returns to node 0.
Ideal R, L and C are used because the channel is a bench element, not part of the
IP.

Each line piece is cut into sections of at most 40 ps. A section holds the
conductor loss once (R_dc in series with six parallel R-L branches fitted to the
skin term) and the dielectric loss once (five series R-C branches fitted to G).
Its L and C are split into cells of 10 ps (5 ps on the short channel), so the
ladder's cut-off stays above 30 GHz. The branch poles are fixed and the values are
fitted by least squares from 30 MHz to 20 GHz. We keep the loss branches to one
set per 40 ps to hold the element count down. With the branches in every cell the
ladder had about three times as many elements for the same pulse, and at 80 ps spacing the
sections resonate near 6 GHz and move the loss at 1.6 GHz by 0.1 dB.

The long ladder holds 10.7k elements and the short one 2.1k. On its own, the long
ladder took about 33 CPU seconds for a 15.5 ns transient at a 4 ps step. Per
Newton iteration it costs about as much as 400 PSP transistors, which should be
budgeted in the lane runs.

### Checks

`python3 -m pytest tests/test_channel.py` compares the ngspice ladder with the S21
model in about 45 CPU seconds. The cursors are taken at 1 UI spacing from three
before to twenty after the S21 pulse peak.

| Check | Limit | short | long |
|---|---|---|---|
| S21 loss at 1.6 GHz | 0.05 dB from target | 3.000 dB | 16.000 dB |
| ladder AC loss at 1.6 GHz | 0.3 dB from target | 3.002 dB | 16.018 dB |
| ladder pulse peak against S21 | 3% | -0.9% | +0.03% |
| worst cursor difference, share of peak | 2% | 1.3% | 0.4% |

Above 5 GHz the long ladder loses a few dB more than the line (51.0 dB against
48.1 dB at 8 GHz), where the pulse carries almost no energy. The other commands are
`python3 -m gustrel.channel report`, which prints the lengths, loss and delay, and
`python3 -m gustrel.channel plot doc/channel_loss.png`, which redraws the figure.
