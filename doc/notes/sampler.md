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
