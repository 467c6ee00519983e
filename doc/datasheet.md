# Gustrel receive lane datasheet

Gustrel is one 3.2 GBd NRZ receive lane in IHP SG13G2 1.2 V CMOS, from the pads to
16-bit words at 200 MHz (and, through the logic's gearbox, 32-bit words at
100 MHz). Every figure below names the run that made it. The AFE is drawn: its
figures, and every lane figure, come from its netlist extracted from the layout
(`layout/afe.py`, capacitance only), with the other blocks as schematics with
estimated wire loads as `cparasitic`. The remaining block figures come from
schematic simulation in ngspice with the PDK's models.

## Operating conditions

| Corner | Process | Supply | Temperature | Resistors, capacitors |
|---|---|---|---|---|
| tt | tt | 1.20 V | 27 C | typical |
| slow | ss | 1.14 V | 125 C | wcs |
| fast | ff | 1.26 V | -40 C | bcs |

## Lane

From `signoff run signoff/lane.toml` in CI on a clean clone, extracted AFE (the run
recorded in README.md).

| Figure | tt | slow | fast |
|---|---|---|---|
| PRBS7 errors, long channel | 0 of 164 bits | 0 of 165 bits | 2 of 163 bits (pending) |
| PRBS7 errors, short channel | 0 of 182 bits | | |
| Equaliser code chosen, long channel | 2 | 5 | 2 |
| Eye height at the sampler input, long channel, at the sampling instant | 203 mV | 388 mV | 155 mV |
| Latency, pad to 32-bit register | 14.65 ns | 14.94 ns | 14.46 ns |
| Lane power with clock buffers | 11.10 mW | 8.51 mW | 17.84 mW |
| Energy per bit, lane only | 3.5 pJ | 2.7 pJ | 5.6 pJ |
| Differential return loss at 1.6 GHz (term_ac, schematic; no AFE) | -22.7 dB | -21.0 dB | -22.1 dB |

A run of a few hundred bits proves no low error rate: each count above is the number
of bits simulated and compared, with the devices silent in transient.

## Blocks

| Cell | Ports | Function |
|---|---|---|
| `rx_term` | `padp padn vdd vss` | 2 x 50 ohm rppd to a centre tap on 3 pF cmim, ESD diodes, pad metal; 200 fF per side |
| `afe` | `inp inn outp outn ctle0 ctle1 vga0 cal vdd vss` | 1 pF AC coupling biased through rhigh, calibration mute, two CTLE and two VGA inverter stages with switched active-inductor loads; drawn, 182.9 x 38.8 um (7,070 um2, signoff's `afe.area_um2`) |
| `sampler` | `inp inn clk cal t0..t5 tsign ib vcm q qb vdd vss` | calibration switches, StrongARM on the rising clock edge, output latch, sign + 6 bit current trim DAC |
| `pi` | `ckip ckin ckqp ckqn g0..g5 ph0..ph7 dk0..dk7 vdd vss` | clock receivers, Gray register, decoder, weight registers, four 16-slice mixers, eight blenders, sampler and demux buffers |
| `demux` | `d0..d3 dk0..dk7 rstb rsync drstb dout0..dout15 clk200 clk100 vdd vss` | two-step retiming, four 1:4 TSPC shift-and-load rows, dividers to 100 MHz, reset synchroniser with relaunch on `dk4` |
| `bias` | `vdd vss ib0..ib7 vcm` | beta-multiplier reference, eight 10 uA outputs, replica common-mode reference |

The equaliser code is `4 * ctle1 + 2 * ctle0 + vga0`, in order of rising boost.
The interpolator code `g5..g0` is Gray coded, and a rising code moves every phase
later by 1/64 of the 800 MHz period. Sampler trim `tsign = 1` with magnitude N
raises the threshold by about N steps.

| Block figure | tt | slow | fast | Bench |
|---|---|---|---|---|
| AFE boost, code 0 / code 7 | 0.74 / 18.46 dB | -1.53 / 13.48 dB | 1.53 / 19.95 dB | afe_ac, extracted AFE |
| AFE power (4 stages and replica) | 5.80 mW | 3.56 mW | 10.93 mW | afe_ac, extracted AFE |
| Sampler trim range, mean step | 147 mV, 2.33 mV | 171 mV, 2.96 mV | 98 mV, 1.69 mV | sampler_trim |
| Sampler clock to q, 40 mV / 400 mV | 418 / 216 ps | 529 / 273 ps | 298 / 164 ps | sampler_trim |
| `pi` step, INL, phase spacing error | 19.0, 23.6, 5.98 ps | | | dr34_pi_phases |
| `pi` power | 2.80 mW | | | dr34_pi_phases |
| Demux power, one instance | 0.61 mW | 0.54 mW | 0.69 mW | dr1_demux_samplers |
| Bias output current, vcm | 10.0 uA, 0.603 V | 11.6 uA, 0.570 V | 9.6 uA, 0.637 V | bias_dc |
| Termination, pad capacitance per side | 99.9 ohm, 200 fF | 108.4 ohm, 217 fF | 92.1 ohm, 182 fF | term_ac |

The block figures come from `signoff sim` of each bench at that corner: the AFE's from its
extracted netlist (`layout/afe.py`, doc/notes/afe_layout.md), the others' from schematics.
The AFE's figures at slow were also produced by the CI run above. The other block
figures come from earlier single runs of their benches; CI's own values of the trim
range (156, 235 and 115 mV) are in README.md.
