# sampler design notes

These are the parts of the sampler that did not work at first, with what we changed. Figures marked sampler_trim come from that bench. The others come from scratch testbenches built around the same cells, at tt unless stated, all on the schematic.

## Trim DAC that hardly moved the threshold

The first DAC had its unit sinks in weak inversion, with their sources on a common node that a clocked foot switch pulled to vss at every rising edge. That node sat at 0.41 V in reset and fell to vss at each rising edge, which kicked the shared unit gate line through the gate-source capacitance of all 63 units, and the line could not recover within a cycle. Code 63 moved the threshold by only 72 mV, and the small codes moved it by uneven amounts.

The units now have their sources on vss and static gates, so nothing clocked touches the reference. Two more versions failed before the present one. With the sign on the unit gates and the switches driven to vdd, the idle array's inner nodes floated, and at codes beyond 48 the decisions depended on earlier cycles. With the sign moved to the switch gates, only the active array's inner nodes were attached, and their charge flowed back into the integrating node as it fell. A current probe on intp at code -63 showed 20 uA in the first 150 ps against 68 uA in the reset phase, and codes of -1 and +1 moved the threshold the wrong way. The switches are now driven to vcas (about 0.72 V at tt) in both arrays and the sign stays on the unit gates. The switches then stay saturated as cascodes while the integrating node falls to about 0.4 V, the idle array's inner nodes sit below the switch threshold, and both integrating nodes see the same switch load. The mean step is now 2.3 mV at tt, 3.0 mV at slow and 1.7 mV at fast, and code 63 reaches 147 mV at tt and 171 mV at slow (sampler_trim).

Note that the step is not uniform. At the fast corner the smaller end is close to 100 mV, which still leaves twice the 48 mV that the row asks for.

## Hysteresis from the output latch

The first output latch was a NAND pair connected straight to xm and xp. Its input capacitance depended on the latch state, so the previous bit loaded one side more than the other. The search read an offset of +5.5 mV on a device with no mismatch, and the two ends of the trim range came out at -69 mV and +116 mV. The latch inputs are now inverters. Both StrongARM outputs are precharged high every cycle, so the inverters start every decision in the same state and the latch state never reaches xm or xp. The offset at code 0 fell to within the 2.5 mV resolution of the search and the range became symmetric.

## Decisions that did not finish in time

With a 2 um input pair, a 4 um tail and a plain NOR latch, clock-to-q was 590 ps at 40 mV at tt. Within about 1.4 mV of the threshold the StrongARM had not resolved when clk fell, so q kept the previous bit, and a rising and a falling staircase gave thresholds 2.8 mV apart. The input pair is now 3 um and the tail 8 um, the cross-coupled pmos is smaller, and the latch inverters trip near 0.8 V and drive q through push-pull stages. Clock-to-q at 40 mV is now 418 ps at tt, 529 ps at slow and 298 ps at fast (sampler_trim).

Shrinking the xm and xp reset devices to 0.3 um saved a few ps but left the node that had fallen a few mV low at the next rising edge at the slow corner. With a constant 1 mV input the decisions then alternated from cycle to cycle, and the offset read at code 0 depended on the staircase that led up to it (4.3 mV against 0.3 mV, sampler_trim at slow). Those devices are 1 um now, which costs 6 ps at 40 mV and 2.4 fF of clock load.

The threshold searches in sampler_trim read xp against xm just before reset rather than q, because q holds the previous bit when a decision is missed. The calibration search reads q, as the logic does.

## Calibration that saw a different offset

With cal = 1 the first input stage tied each gate to vcm through its own 0.3 um switch. The clock kicks each gate by up to 0.2 V, and the two switches recovered those kicks at different rates, so calibration trimmed a different offset from the one seen through the pass gates. In one mismatch sample the offset was +13.8 mV with cal = 0 while the calibration chose code +5, which raised the threshold further (tt, 20 samples in an early run of sampler_trim). The gates are now also tied to each other with cal = 1.

Part of the difference remains, because the pass gates carry the same kick in normal operation and calibration cannot see their mismatch. When we switched off mismatch in the pass gates alone, the offset of one sample fell from about 10 mV to 2.5 mV. With the present cell, residuals over six scratch mismatch seeds at tt are 0.3 to 7.7 mV. In an earlier run, pass gates of 1.5 um brought three seeds from 7.4, 6.2 and 3.7 mV to 4.3, 5.6 and 4.3 mV and made clock-to-q 30 ps faster, but they added 3.3 fF to each input (11.8 fF small-signal). We kept 1 um, because the AFE drives 16 of these inputs.

## Calibration through the AFE's own output

Calibration now runs with the sampler's pass gates on and the AFE's first stage muted, so sampler_trim drives the sampler under test from a copy of the last AFE stage (VGA2, with its active-inductor loads and its own mismatch). The stage's inputs rest at an `afe_replica` trip point. They carry zero differential while calibrating and the test levels otherwise. The stage also carries the 30 fF route per side and seven more sampler inputs, each reduced to its pass gates and the gate of its StrongARM input device. Their kicks are left out, because they fall on other phases and are the same during calibration and operation.

Every threshold is the driver's static output at the threshold less its output at zero input. The driver's offset therefore counts in `offset_mv` and `residual_mv`, as it does in the lane. `driver_offset_mv` and `driver_gain` are printed as well. The stage's differential gain is about 1.0 from input to output.

## Trim DAC that is pumped by the clock

Searches that started from an operating point read the trim DAC before it had settled. The clock pumps the cascode gate line (vcas) up by about 100 mV, from 717 mV to 822 mV at tt, and the reference (ib and the active unit gate line) by about 8 mV. The pmos diode that makes vcas can only source current, so the upward kicks from the switch gates are removed only by the 2.5 uA sink. Both nodes take about six cycles to settle. This is the same effect that kept q at 0 for the first cycles of the lane's trim search.

We tried larger decoupling on ib (10 um square) and vcas (8 um square), twice the vcas current and 6 um caps on each unit gate line. The shifts fell to about 25 mV on vcas and 7 mV on the reference, but they now took more than ten cycles, so the cell was left as it was and the bench waits instead. Every transient in sampler_trim now discards its first eight cycles and fails unless the last three of them show equal clock periods within 1 ps and ib, vcas, both unit gate lines and the driver's bias within 1 mV. A calibration probe is a transient of its own, because after a change of sign the newly biased unit gate line takes its charge from ib and needs several nanoseconds to recover. The threshold searches pause every four cycles (ngspice `stop` and `resume`) to set the next levels, so the pre-roll is paid once per threshold.

## CPU per run

| Run (schematic, nominal, tt) | Max step | CPU |
|---|---|---|
| previous bench, sampler driven from 50 ohm | 20 ps | 35 s |
| present bench | 20 ps | 72 s |
| present bench | 80 ps | 48 s |

The step was raised to 80 ps. The offset at code 0 (1.80 mV), the low end (-165.8 mV) and the residual (0.30 mV) came out the same as with 20 ps. The high end moved by two intervals of its 5.2 mV search (155.5 mV against 165.8 mV), so the range search at code +63 is the least settled figure. Most of the time is spent in the pre-rolls, about 60 of the 150 cycles of a run.

## Residual offset after calibration

These come from sampler_trim on the schematic with 80 ps maximum step, `signoff sim --samples 4` at each corner, so only the first four of the row's twenty seeds were run.

| Corner | Nominal cal_code | Nominal range (mV) | Residual, worst of 4 samples (mV) | Offset before calibration, worst (mV) | Clock-to-q at 40 mV (ps) | Input capacitance (fF) |
|---|---|---|---|---|---|---|
| tt | 0 | 155.5 | 0.70 (3 of 4 finished) | 23.0 | 421 | 11.7 |
| slow | 0 | 247.6 | 1.50 | 29.5 | 615 | 11.7 |
| fast | no figures | no figures | 1.10 (2 of 4 ran) | 8.3 | 255 | 8.6 |

At the fast corner three of five runs failed the clock check of the pre-roll in a calibration probe, with successive periods 1.7 to 3.2 ps apart. The clock source is ideal, so we read this as the 80 ps step cutting the fast edges coarsely around the pause points, not as a clock that has not settled. It is not fixed yet.
