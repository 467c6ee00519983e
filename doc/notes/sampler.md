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

Searches that started from an operating point read the trim DAC before it had settled. At code 63 the clock pumps the cascode gate line (vcas) up by about 100 mV, from 717 mV to 822 mV at tt, and the reference (ib and the active unit gate line) by 2 to 4 mV. At code 0 neither moves by more than 0.1 mV. The pmos diode that makes vcas can only source current, so the upward kicks from the switch gates are removed only by the 2.5 uA sink. At code 63 vcas needs about four cycles and the reference about five to come within 1 mV over two cycles. This is the same effect that kept q at 0 for the first cycles of the lane's trim search.

We tried larger decoupling on ib (10 um square) and vcas (8 um square), twice the vcas current and 6 um caps on each unit gate line. The shifts fell to about 25 mV on vcas and 7 mV on the reference, but they now took more than ten cycles, so the cell was left as it was.

We then tried a long nmos diode (0.3/1 um) from vcas to vss beside the pmos diode, so that the line can sink the upward kicks. In a scratch testbench at code 63, vcas settled within the first cycle at every corner (660 mV at tt, 628 mV at slow, 687 mV at fast), but the reference still took three to four cycles, because its own diode and the 63 unit gates set its time constant. The lower vcas also weakened the DAC. The nominal range at tt fell from 165.8 mV to 87.8 mV (step 1.39 mV), and at fast both ends fell inside the first pass of their searches (sampler_trim, schematic, 40 ps step). We kept the cell without it.

Every transient in sampler_trim now starts from its operating point with zero at the driver input and runs a pre-roll cycle by cycle from the fourth cycle on. The pre-roll ends at the first cycle where the last three rising edges give periods equal within 1 ps, and ib, vcas, both unit gate lines and the driver's bias moved less than 1 mV over the last two cycles. A transient that has not settled after twelve cycles fails. Codes near 0 settle in four cycles, and codes 63 and -63 in seven. A calibration probe is still a transient of its own, because after a change of sign the newly biased unit gate line takes its charge from ib, and after a change of magnitude the reference needs four to five cycles anyway. The threshold searches pause every four cycles (ngspice `stop` and `resume`) to set the next levels, so the pre-roll is paid once per threshold. Clock-to-q, power and input capacitance now follow the residual search in the same transient, because they use the same code.

## Clock check at the fast corner

With an 80 ps maximum step, three of five runs at fast failed the clock check of a pre-roll with successive periods 1.7 to 3.2 ps apart. The clock is an ideal pulse through two bench inverters, and the periods read from the same run with finer steps agree. In a scratch testbench (fast corner, mismatch sample 2, 11 cycles at code 0) the largest difference of successive periods was 2.3 ps at 80 ps, 0.01 ps at 40 ps and 30 ps, and 0.002 ps at 20 ps and 5 ps, leaving out the first two periods after the operating point. At 80 ps a cycle holds about 40 time points and a clk rising edge only two or three of them, and the points fall at a different place on the edge in every cycle. From 40 ps down they fall at the same place in every cycle, and the interpolated edge times then agree. So the cause was the reading of the edges, not the clock. The step is now 40 ps, and the 1 ps and 1 mV limits are unchanged.

## Step and CPU

Each figure of a 40 ps run was compared with a run of the same deck at 20 ps (scratch copies of the signoff decks, schematic, nominal).

| Figure | tt, 40 ps | tt, 20 ps | fast, 40 ps | fast, 20 ps |
|---|---|---|---|---|
| offset_mv | 1.80 | 1.80 | 0.17 | 0.17 |
| low_end_mv | -171.0 | -165.8 | -113.7 | -113.7 |
| high_end_mv | 165.8 | 165.8 | 113.7 | 113.7 |
| range_mv | 165.8 | 165.8 | 113.7 | 113.7 |
| cal_code | 0 | 0 | 0 | 0 |
| residual_mv | 0.30 | 0.30 | 0.30 | 0.30 |
| clkq_40mv_ps | 428.1 | 424.6 | 259.2 | 261.9 |
| cin_ff | 9.71 | 9.68 | 8.37 | 8.27 |
| CPU (s) | 36.5 | 43.0 | 34.7 | 44.0 |

Every threshold agrees exactly except the low end at tt, which fell into the neighbouring interval of its 5.2 mV search. The end searches cannot show a smaller difference, so all we can say is that this end moved by less than one interval. The +63 end, which moved by 10 mV at 80 ps, now agrees. Clock-to-q agrees within 3.5 ps and the input capacitance within 0.1 fF. The 80 ps runs of the earlier bench took 48 s at tt, and the 20 ps runs 72 s. A nominal run now needs about 36 CPU s, because the pre-roll stops when the DAC has settled and clock-to-q no longer needs a transient of its own.

## Residual offset after calibration

These come from sampler_trim on the schematic with a 40 ps maximum step, `signoff sim signoff/lane.toml sampler_trim --corner C --samples 20 -j 2`, which runs the nominal deck and the row's twenty fixed seeds. The tt corner ran before every threshold search was allowed its retry over the full window. That retry only acts where a first pass fails to bracket its threshold, and none did at tt, so those figures stand for the present deck.

| Corner | Nominal cal_code | Nominal range (mV) | Residual, worst sample (mV) | Samples over 12 mV | Offset before calibration, worst (mV) | Clock-to-q at 40 mV, nominal / worst (ps) | Input capacitance, nominal / worst (fF) | CPU per run (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 165.8 | 2.30 (sample 1) | 0 of 20 | 30.7 | 428 / 447 | 9.7 / 10.4 | 37.4 |
| slow | 0 | 242.5 | 4.90 (sample 7), 18 of 20 ran | 0 of 18 | 29.1 | 616 / 644 | 11.2 / 11.7 | 40.2 |
| fast | 0 | 113.7 | 1.30 (sample 13) | 0 of 20 | 30.7 | 259 / 268 | 8.4 / 8.7 | 48.4 |

The CPU per run is the CPU time of the whole `signoff sim` call divided by its 21 runs, on a shared machine. The smallest range among the samples was 119.5 mV at tt, 176.8 mV at slow and 57.7 (sample 9) mV at fast, and the longest pre-roll was nine cycles.

At slow, samples 12 and 14 gave no figures. In both, ngspice stopped with "timestep too small" (at node ck_a and ck_b) during the +63 end search, about 150 ps after a clock source edge, which is where clk crosses at slow. We have not found the cause yet, so the residual row at slow is still open for those two seeds.

At fast, the first run stopped at sample 9, whose +63 end lay below the 80 mV first level of its search. The searches for the ends and the offset now get the same single retry over the full window as the residual search, which makes that end's resolution 9.6 mV when it is used. Sample 9 then gave an offset of -30.7 mV, a +63 end of 57.7 mV and a residual of 0.30 mV.

The runs cost 37 to 48 CPU s each, so the aim of 30 s is not met yet. Most of a run is still pre-roll, about seven cycles in each of the eleven transients, and the reference of the DAC sets that time, not vcas.
