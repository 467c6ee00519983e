# sampler design notes

These are the parts of the sampler that did not work at first, with what we changed. Figures marked sampler_trim come from that bench. The others come from scratch testbenches built around the same cells, at tt unless stated, all on the schematic.

## Trim DAC that hardly moved the threshold

The first DAC had its unit sinks in weak inversion, with their sources on a common node that a clocked foot switch pulled to vss at every rising edge. That node sat at 0.41 V in reset and fell to vss at each rising edge, which kicked the shared unit gate line through the gate-source capacitance of all 63 units, and the line could not recover within a cycle. Code 63 moved the threshold by only 72 mV, and the small codes moved it by uneven amounts.

The units were then given their sources on vss and static gates, so nothing clocked touches the reference. Two more versions failed after that. With the sign on the unit gates and the switches driven to vdd, the idle array's inner nodes floated, and at codes beyond 48 the decisions depended on earlier cycles. With the sign moved to the switch gates, only the active array's inner nodes were attached, and their charge flowed back into the integrating node as it fell. A current probe on intp at code -63 showed 20 uA in the first 150 ps against 68 uA in the reset phase, and codes of -1 and +1 moved the threshold the wrong way. The next version drove the switches to vcas (about 0.72 V at tt) in both arrays and kept the sign on the unit gates. The switches then stay saturated as cascodes while the integrating node falls to about 0.4 V, the idle array's inner nodes sit below the switch threshold, and both integrating nodes see the same switch load. Its mean step was 2.3 mV at tt, 3.0 mV at slow and 1.7 mV at fast. That DAC was replaced by the steered one below, because its range and linearity were not good enough for the sequencer.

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

Every transient in sampler_trim now starts from its operating point with zero at the driver input and runs a pre-roll cycle by cycle from the fourth cycle on. The pre-roll ends at the first cycle where the last three rising edges give periods equal within 1 ps, and ib, vcas, both unit gate lines and the driver's bias moved less than 1 mV over the last two cycles. A transient that has not settled after twelve cycles fails. With the vcas DAC, codes near 0 settled in four cycles, and codes 63 and -63 in seven. The steered DAC below no longer pumps vcas, but the reference still takes up to ten cycles. A calibration probe is still a transient of its own, because after a change of sign the newly biased unit gate line takes its charge from ib, and after a change of magnitude the reference needs four to five cycles anyway. The threshold searches pause every four cycles (ngspice `stop` and `resume`) to set the next levels, so the pre-roll is paid once per threshold. Clock-to-q, power and input capacitance now follow the residual search in the same transient, because they use the same code.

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

## Trim DAC steered between the integrating nodes (tried, not kept)

The cell keeps the vcas DAC. The steered DAC below reached the range that the
sequencer wants, but it adds about 150 devices to every sampler. In the lane that is
about 1,200 more transistors, which would raise a lane run's CPU by about half, and
the mismatch row rose from about 40 to about 80 CPU s a sample. Its INL stayed at 2
to 6 steps, so it would not have met the centring aim either. What follows is the
record of that attempt.

The sequencer needs the trim to reach at least ±190 mV at tt, about 3 mV a step, and it centres a data sampler at the middle code of its window, so the threshold must also be close to a line in the code. The vcas DAC above reached 156 mV at tt, and its thresholds were far from a line. We measure the line in sampler_trim. Runs without mismatch search eight more codes (±16, ±31, ±32, ±48), each within ten steps of the line through the ±63 thresholds, and print `trim_inl_steps`, the largest distance of any measured threshold (the ends, code 0 and the eight) from that line, in steps of that line. `trim_monotonic` is 1 when the eleven thresholds rise with the code, and `trim_carry_steps` is the smaller of the two steps at the ±31/±32 carries, in the same steps. The ends are then searched to 0.2 mV, the offset to 0.3 mV and the other codes to 0.16 step. The driver of a run without mismatch has an offset under 1 nV, and the bench uses that to tell the nominal run from a mismatch sample. The extra codes would otherwise triple the CPU of every sample.

The vcas DAC gave these thresholds (tt, schematic, sampler_trim):

| Code | -63 | -48 | -32 | -31 | -16 | 16 | 31 | 32 | 48 | 63 |
|---|---|---|---|---|---|---|---|---|---|---|
| Threshold (mV) | -164.6 | -96.0 | -48.0 | -57.6 | -28.8 | 26.0 | 57.6 | 48.0 | 96.0 | 155.7 |

The step grows from 1.6 mV at the small codes to 4.3 mV above 48, code 32 sits 3.8 steps below code 31, and the INL is 14.9 steps. We see three causes:

- The clock pumps vcas up by as much as 100 mV at the large codes, and the unit sinks sit close to the edge of saturation below their cascodes, so a large code raises its own current.
- Every unit of the active array is switched on and off, while the idle array's inner nodes are left without current. The sum of the currents on the two integrating nodes then grows with the code.
- Bit 5 (32 units) gives less per unit than bits 0 to 4, so the thresholds fall at the 31 to 32 carry.

The DAC now has two equal current cells per bit, each 2^b units of 0.3/0.8 um on the reference ib, and a cell is never switched off. Cell a rests on intn and cell b on intp, so a clear bit adds the same current to both nodes. A set bit moves both cells to intn for a positive code and both to intp for a negative one. The sum of the currents on the two nodes is then 126 units at every code, and the reference and the cells' inner nodes never see a change of sign. Each cell reaches its node through an nmos switch whose gate is driven to vcas or to vss, as before. The vcas line now carries 16 uA and 100 fF, and it moves by less than 1 mV during a cycle at any code, against 100 mV before. Because the step of one code moves two cells, each unit now carries 0.37 uA (10 uA over 27 in the reference mirror).

| Device | Size | Reason |
|---|---|---|
| XMd, reference diode | 0.3/0.8 um, m=27 | 0.37 uA per unit, for about 3 mV a step at tt |
| XMr, vcas sink | 0.3/0.8 um, m=43 | 16 uA, so the switch gate kicks are undone within a cycle |
| XMc, vcas diode | 6.4/0.13 um, ng=4 | keeps vcas near 0.73 V at 16 uA |
| XCc, vcas cap | cmim 8 x 8 um | about 100 fF against the gate kicks |
| Cells of bit b | 2 x 2^b units of 0.3/0.8 um | never switched off |
| Switches, bits 0 to 5 | 0.15, 0.15, 0.15, 0.3, 0.6, 1.2 um | about 10 uA/um from bit 2 up, so every cell sees the same inner node voltage |
| Switch gate drivers, pmos | 0.6 um for bits 0 to 3, 1.2 um for bit 4, 2.4 um for bit 5 | see below |

The attempts, all on the schematic with `signoff sim signoff/lane.toml sampler_trim` or a copy of its tt and fast decks:

| Version | Corner | Range (mV) | Step (mV) | INL (steps) | Carry (steps) | Monotonic |
|---|---|---|---|---|---|---|
| vcas DAC | tt | 155.7 | 2.54 | 14.9 | -3.8 | no |
| steered, 0.5 uA units, one driver size | tt | 371.7 | 5.90 | 5.96 | -1.5 | no |
| steered, 0.5 uA units, one driver size | fast | 246.1 | 3.91 | 3.65 | -1.2 | no |
| steered, 0.3 uA units, one driver size | tt | 139.9 | 2.23 | 3.21 | -2.0 | no |
| steered, 0.37 uA units, drivers scaled | tt | 203.1 | 3.37 | 4.12 | 0.8 | yes |
| steered, 0.37 uA units, drivers scaled | slow | 373.9 | 6.04 | 5.03 | 0.7 | yes |
| steered, 0.37 uA units, drivers scaled | fast | 119.1 | 1.90 | 3.05 | 1.8 | yes |

With one driver size for every bit, bits 4 and 5 gave 9% and 13% less threshold per unit than bits 0 to 3 (0.3 uA units at tt), and code 32 fell 2 steps below code 31. The large switches' gates sit behind the same driver resistance as the small ones, and the falling integrating node pulls them down further through their gate capacitance. The pmos drivers of bits 4 and 5 are now 1.2 and 2.4 um, and the carry became a step of 0.8 to 1.0 at tt.

Two effects remain, and neither is in the bit weights any more. The threshold grows faster than the current at large codes, because the input pair compresses at inputs of a few hundred mV. Between 0.3 and 0.5 uA units the tt range grew from 140 mV to 372 mV, and at 0.5 uA the step rose from 4.6 mV at code 16 to 5.9 mV at code 63. At slow the range is 374 mV, and the thresholds form the S that this gives: codes -48 to -16 lie 4 to 5 steps outside the line and codes 16 to 48 lie 2 to 3.5 steps inside it. At fast (119 mV) every code lies within 1 step of the line except -48 (3 steps). The other effect is a difference between the two signs. At tt the negative thresholds lie further out than the positive ones by 1.2 mV at code 16, 4 to 5 mV at 31 and 32, 12 mV at 48 and 18 mV at 63, so the negative half lies up to 4.1 steps off the line (4.9 in the first run) while the positive half stays within 1 step. The circuit without mismatch is symmetric, and ib and vcas settle to the same values in both end jobs (318.3 and 727 mV), so we suspect the search itself (the levels always rise within a pass) or a memory in the StrongARM at large inputs. We have not found it. The INL aim of 0.5 step is not met at any corner.

## Clock inverter nodes

At slow, mismatch samples 12 and 14 stopped with "timestep too small" at ck_a and ck_b during the +63 end search, 88 ps after the end of a clock source edge, which is where the first bench inverter switches at slow. Behind the 50 ohm source, ck_a carried only the gates of the first bench inverter (a few fF, a time constant of about 0.2 ps), and ck_b only the gates of the second. We took that stiff node to be the cause and gave both nodes a wire load (20 fF on ck_a, 5 fF on ck_b). With the vcas DAC, samples 12 and 14 then ran to the end (ngspice on copies of their signoff decks, 47 and 44 CPU s): offset 1.8 and -14.5 mV, cal_code 0 and 5, residual 1.9 and 4.9 mV. With the steered DAC all 20 slow samples ran as well.

The load is not the cure. With the steered DAC, fast mismatch sample 8 stopped in the same way at ck_a at 16.79 ns, 43 ps after the end of a source edge, during the first search segment of the -63 end. In every one of the three failures the transient had been paused, its input PWL rewritten with `alter` and resumed, and the failure came within three cycles after that, always just after a clock source edge. We have not found what in the inverters fails, so the bench inverters are gone. The 50 ohm source with its 60 ps edges now drives clk and its 5 fF wire directly, and the sampler's clock input is a few fF, so the edge at clk is the source's own. Fast sample 8 then ran to the end (ngspice on a copy of its signoff deck, 79 CPU s): offset 3.4 mV, range 113.4 mV, cal_code -1, residual 2.30 mV, clock-to-q 242 ps at 40 mV. With this bench, the nominal runs (`signoff sim signoff/lane.toml sampler_trim --corner C --samples 0 -j 1`) give:

| Corner | cal_code | Range (mV) | Ends (mV) | Step (mV) | INL (steps) | Carry (steps) | Monotonic | Clock-to-q at 40 mV (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 226.8 | -226.8 / 235.6 | 3.67 | 3.92 | 1.0 | yes | 359 | 129 |
| slow | 0 | 364.6 | -364.6 / 364.6 | 5.79 | 6.13 | 0.7 | yes | 488 | 141 |
| fast | 1 | 125.1 | -128.3 / 125.1 | 2.01 | 2.10 | 1.8 | yes | 241 | 148 |

The twenty mismatch samples of each corner in the next section ran with the bench inverters, before this change, and have not been rerun. Note that the tt ends moved by 5 and 32 mV with the clock edge, and the larger end is now +63 where it was -63 before, while codes -48 to 48 moved by at most 12 mV. The tt INL now comes from the +63 end, and the thresholds from -48 to +48 lie within 1.5 mV of being odd in the code. We take this as a sign that the ±63 searches, which start from a 130 mV first pass, read the ends with an error of their own, and the remaining asymmetry below is more likely in the search than in the DAC.


## Offset read at code +1

ngspice's `vector(4)` holds 0, 1, 2, 3, and the bench only set entries 0 and 2 of its code table. The offset job therefore searched code +1, so the `offset_mv` figures above this section (1.80 mV at tt, for example) are the threshold at +1. Every table is now cleared before use, and `offset_mv` is the threshold at code 0 (0.17 mV at tt). The residual search always used the calibrated code and is not affected.

## Residual offset after calibration

These come from sampler_trim on the schematic with the steered DAC, the bench inverters still in the clock path and a 40 ps maximum step, `signoff sim signoff/lane.toml sampler_trim --corner C --samples 20 -j 3`, which runs the nominal deck and the row's twenty fixed seeds. The nominal deck also measures the linearity codes.

| Corner | Nominal cal_code | Nominal range (mV) | Nominal step (mV) | Nominal INL (steps) | Residual, worst sample (mV) | Samples over 12 mV | Offset before calibration, worst (mV) | Smallest range of a sample (mV) | Clock-to-q at 40 mV, nominal / worst (ps) | Input capacitance, nominal / worst (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 203.1 | 3.37 | 4.12 | 7.30 (sample 16) | 0 of 20 | 40.5 (sample 9) | 156.1 (sample 9) | 353 / 371 | 9.4 / 9.5 |
| slow | 0 | 373.9 | 6.04 | 5.03 | 7.70 (sample 7) | 0 of 20 | 47.0 (sample 9) | 303.8 (sample 3) | 485 / 509 | 8.4 / 9.5 |
| fast | 1 | 119.1 | 1.90 | 3.05 | 4.30 (sample 1), 19 of 20 ran | 0 of 19 | 38.9 (sample 9) | 76.9 (sample 9) | 239 / 255 | 9.2 / 9.4 |

The calls took 1720 CPU s at tt, 1589 s at slow and 1772 s at fast, about 80 CPU s per run (the call's CPU time over its 21 runs, on a shared machine). Taking the nominal runs at the 129 to 148 s measured alone, a mismatch sample costs about 80 CPU s at tt, 72 s at slow and 81 s at fast, so the whole mismatch row costs about 85 CPU minutes against the aim of 20. The nominal runs are the longest, because they search eleven more thresholds. A mismatch sample runs five transients of searches and seven calibration probes, and the steered DAC's 150 more devices make every cycle slower than with the vcas DAC. Fast sample 8 stopped in the clock inverters (see above), so the fast row is not complete. At tt the first run of this cell with the three-edge settle check stopped sample 7 on the 0.76 ps alternation, and gave the same range, 4.90 steps of INL and 0.30 to 4.30 mV residuals in the ten samples that we read before the next run cleared them. The second run's thresholds at ±31 and ±32 moved by up to 2.2 mV, because the pre-roll now ends a cycle later in some jobs, which tells how well the windowed searches repeat.

The standing currents of the steered DAC add their own mismatch at code 0, because each node carries 63 units (23 uA) at every code. The worst offset before calibration rose from about 30 mV with the vcas DAC to 40 to 47 mV (sample 9 at every corner), and calibration takes it out with the rest. The smallest range of any sample still covers it with room to spare.

With the vcas DAC, the same command gave these figures (offset at code +1, see above). At slow, samples 12 and 14 then stopped in the clock inverters.

| Corner | Nominal cal_code | Nominal range (mV) | Residual, worst sample (mV) | Samples over 12 mV | Clock-to-q at 40 mV, nominal / worst (ps) | Input capacitance, nominal / worst (fF) | CPU per run (s) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 165.8 | 2.30 (sample 1) | 0 of 20 | 428 / 447 | 9.7 / 10.4 | 37.4 |
| slow | 0 | 242.5 | 4.90 (sample 7), 18 of 20 ran | 0 of 18 | 616 / 644 | 11.2 / 11.7 | 40.2 |
| fast | 0 | 113.7 | 1.30 (sample 13) | 0 of 20 | 259 / 268 | 8.4 / 8.7 | 48.4 |

At fast, sample 9's +63 end lay below the 80 mV first level of its search. The searches for the ends and the offset get the same single retry over the full window as the residual search, which makes that end's resolution 9.6 mV when it is used.

## AFE boost with the steered DAC

Before afe_ac carried the eight real samplers, `signoff sim signoff/lane.toml afe_ac --corner slow --samples 0 -j 1` gave boost_min -1.01 dB (at most 2) and boost_max 14.22 dB (at least 11), schematic, 2.4 CPU s. That bench loads the AFE with an estimate of the sampler inputs, not with the sampler cell, so the DAC does not enter it. The input capacitance that sampler_trim measures on the cell is 9.4 fF at tt, 8.4 fF at slow and 9.2 fF at fast, against 9.7, 11.2 and 8.4 fF with the vcas DAC.

## Residual offset with the vcas DAC, the direct clock and Gear integration

The cell keeps the vcas DAC, and the bench drives clk straight from its 50 ohm source
and integrates with Gear's method. With the trapezoidal rule, fast sample 19 still
stopped on a timestep too small at the clock node (ck_c) just after a paused transient
was resumed, and the same deck with `.option method=gear` ran to the end (residual
1.30 mV). All 63 runs of `signoff sim signoff/lane.toml sampler_trim --corner
tt,slow,fast --samples 20 -j 5` then completed (schematic, 40 ps maximum step):

| Corner | Nominal cal_code | Nominal range (mV) | Nominal INL (steps) | Clock-to-q at 40 mV, nominal (ps) | Residual, worst of 20 (mV) | Samples over 12 mV |
|---|---|---|---|---|---|---|
| tt | 0 | 156.5 | 12.3 | 421 | 2.70 | 0 |
| slow | 1 | 235.0 | 17.4 | 614 | 4.90 | 0 |
| fast | 0 | 114.8 | 12.5 | 256 | 2.30 | 0 |

The INL of the vcas DAC is the bow described above, and it is what keeps the logic
bench's asymmetric-eye case from centring within one step (doc/notes/logic.md).

## Aperture read from q

The lane's model puts each sampling instant at the clock's mid-rail rising crossing at the sampler's clk pin plus `aperture_ps`, so that figure must be the instant at which q is decided. The impulse bench that gave it before read xp - xm at a fixed delay early in regeneration (182 ps after the edge at tt), drove clk with a 60 ps linear edge behind 50 ohm, and took the centroid of the response. An input after that read still moves q.

`sampler_aperture` now drives the sampler with a 4 ps differential step from -150 to +150 mV, and one from +150 to -150 mV, each on its own sampler in one deck, so both decisions start from the deck's operating point. q is read 20 ps before the next clock edge begins. The step's time at the sampler pins is bisected between -32 and 480 ps after the clock crossing, ten steps to 0.5 ps. The aperture is the mean of the rising and the falling flip, which cancels the offset, and `aperture_skew_ps` is the rising flip less the falling one. We use 150 mV because it is the level of a 300 mV eye, the middle of the eyes that the lane runs show at the sampler input (155 mV in `lane_long` at fast, 594 mV in `lane_short` at tt, both with the extracted AFE).

The clk pin is driven by a PWL source straight at the pin that repeats the edges of ph0 as the lane sees it. `clock_shape` takes them from the last complete period of the waveform, each edge from within 2% of one rail to within 2% of the other. The interpolator's rising edge is much slower than the old linear one, 109 ps from 10% to 90% at tt, 156 ps at slow and 79 ps at fast, against 48 ps.

The figures below are from the schematic. We ran `sampler_aperture` by hand at each corner with signoff's corner headers and cells (`build/runs/aperture_CORNER`), with ph0 from the `lane_long` run at the same corner. The old figure at tt is from `signoff sim signoff/lane.toml characterise --corner tt --schematic` in `build/runs/aperture_tt`, and at slow and fast from the impulse bench run in the same folders.

| Figure (schematic) | tt | fast | slow |
|---|---|---|---|
| Old aperture, impulse centroid (ps) | 55.1 | 35.2 | 76.6 |
| Aperture from q, 150 mV (ps) | 132.4 | 76.9 | 188.9 |
| Rising / falling flip, 150 mV (ps) | 131.9 / 132.9 | 77.4 / 76.4 | 165.9 / 211.9 |
| Skew, 150 mV (ps) | -1.0 | 1.0 | -46.0 |
| Aperture from q, 40 mV (ps) | 127.6 | 74.6 | 185.6 |
| Skew, 40 mV (ps) | 1.5 | 2.5 | -101.5 |
| CPU of the bisection (s) | 21 to 30 | 25 | 25 |

The sampler decides 77 ps later than the old figure at tt, 42 ps at fast and 112 ps at slow. Most of this is the read on q. With the old 60 ps linear clock the same bisection gives 126.7 ps at tt (`build/runs/aperture_tt/aperture/linear`), so the interpolator's edge adds only 5.6 ps there. A 150 ps ramp in place of the 4 ps step gives 132.0 ps at tt (`build/runs/aperture_tt/aperture/ramp`), so a transition as slow as the lane's sees the same instant. At 40 mV the flips come 2.3 to 4.8 ps earlier than at 150 mV.

At slow the two flips lie 46 ps apart at 150 mV and 102 ps apart at 40 mV, although the cell has no mismatch. Within about 23 ps of the balance point (50 ps at 40 mV) the StrongARM has not resolved when the clock falls, and q stays at 0, where every latch starts. Both directions lose the same band, so the mean still gives the balance point, but the skew at slow measures that band and not the offset. At tt and fast the band is within the 0.5 ps resolution.

The bisection runs eleven decks, one with both ends of the span for both directions and ten with two samplers, and about 0.75 CPU s of each deck is ngspice reading the kit. It costs 21 to 30 CPU s a corner against 6 to 11 s for the impulse bench, which is gone.
