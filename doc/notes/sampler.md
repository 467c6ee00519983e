# sampler design notes

The sampler is a StrongARM with always-on input pass gates, an offset pair in parallel with its input pair, a signed current DAC that sets the offset pair's gates, and a set-reset output latch. Figures marked sampler_trim come from that bench and name its run folder under `build/runs/`. The others come from scratch testbenches built around the same cells, mostly copies of the signoff decks, at tt unless stated. All are from the schematic.

## Offset pair and its DAC

The threshold is moved by a second differential pair (`XMop`, `XMon` in `smp_strongarm`) that shares the input pair's tail and drains, the technique of section IV of the reference paper ("A 100Gb/s 1.32pJ/b PAM4 Optical Receiver with Digital CDR in 28nm CMOS"). The offset pair has the input pair's size (2.6 um, two fingers), so the integrating currents balance when the offset pair sees the input's voltages mirrored, that is at an input of on - op. That holds whatever the pairs' large-signal curve, as long as both pairs sit at the same common mode. The offset pair's gates are reached through a second copy of the input pass gates (`Xoffset`, `smp_input`), so both pairs take the same kick from the clock.

`smp_offset_dac` makes on - op from the trim code (sign and six bits, code = sign x magnitude, -63..63, a positive code raises the threshold). It works in units of 0.25 uA mirrored from `ib`.

| Part | What it does |
|---|---|
| sinks | 63 fixed units on node x, and bit b's 2^b units on x when the bit is set and on y when it is clear, so x - y = 2 x magnitude and x + y = 126 units at every code |
| sign | four nmos switches put x on offp and y on offn for a positive code, and the other way round for a negative one |
| pmos sources | 63 units into each output, which return the sinks' mean, so only the difference flows in the resistors |
| resistor pair | 11.5 kohm rppd from each output to cm, 354 mV across the outputs at code 63 at tt |
| common mode | cm sits within 10 mV of the AFE's output common mode and falls with the swing as that output does (below) |
| caps | 300 fF across the outputs, 200 fF from cm to vss |

Every unit array is one device with one finger per unit, and each unit has its own 0.3 um switch finger, so every unit sees the same drop. The DAC has no clocked node, so nothing pumps it. The DAC, the second pass gates and the offset pair hold 56 instances (52 transistors, two rppd, two MIM capacitors), against 59 in the replaced `smp_trim_dac` (57 transistors, two MIM capacitors).

The unit current is the bias block's output, a voltage over rppd, and the DAC turns it back into a voltage over rppd. The step therefore follows the beta multiplier's voltage (98 mV at tt, 128 mV at slow and 83 mV at fast at its resistor, in a scratch operating point of `bias`) and not the resistors' corner, which is why the range at slow is 1.55 times the range at fast. sampler_trim now feeds `ib` from `bias`, as the lane does.

### Common mode

The offset pair follows the input pair only at the same common mode. A few mV of difference is harmless near code 0 but not at the ends, where one device of each pair carries most of the current and its current grows fast with its gate voltage. The AFE's last stage (the driver in sampler_trim) lowers its output common mode as its swing grows:

| Output swing (mV) | 0 | 100 | 200 | 300 | 400 |
|---|---|---|---|---|---|
| Common mode at tt (mV) | 597.0 | 594.1 | 586.4 | 575.8 | 564.5 |
| Common mode at slow (mV) | 563.4 | 561.0 | 554.6 | 545.8 | 536.5 |
| Common mode at fast (mV) | 631.8 | 629.4 | 622.7 | 612.9 | 602.3 |

So the threshold at a large code is set while the input pair sits up to 30 mV lower than at code 0. The cm node copies this. It is held by a pmos diode and two nmos pull-downs, one a diode and one a pair with its gates on the DAC's outputs (offp and offn). The pair's current grows with the square of the DAC's swing, which pulls cm down as the swing grows, and its share of the pull-down (0.56 of the width) sets how fast. In a DC check with the outputs' swing equal to the driver's, the DAC's common mode less the driver's is:

| Corner | code 0 | code 32 | code 63 |
|---|---|---|---|
| tt | -1.9 mV | -0.4 mV | +0.3 mV |
| slow | +1.6 mV | +1.0 mV | -5.6 mV |
| fast | -8.2 mV | -6.7 mV | -5.0 mV |

The share was tuned on the INL at the three corners: 0.50 gave 1.00, 0.30 and 0.67 steps at tt, slow and fast, 0.60 gave 0.39, 1.22 and 0.51, and 0.56 gives 0.54, 0.58 and 0.51. At slow the DAC's common mode falls faster with the swing than the AFE's output does, which is why one share cannot suit every corner exactly. If the AFE's last stage changes, the share must be checked again.

The DAC's common mode at code 0 against the input's, as sampler_trim prints them (`dac_cm_mv`, `input_cm_mv`):

| Corner | tt | slow | fast | slow_cold | fast_hot | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|---|
| DAC (mV) | 595.1 | 565.0 | 623.6 | 574.1 | 558.9 | 562.7 | 623.8 |
| input (mV) | 597.0 | 563.4 | 631.8 | 566.2 | 569.9 | 563.4 | 631.8 |

### Figures

`signoff sim signoff/lane.toml sampler_trim --corner C --samples 0 -j 1` with the new cell (`build/runs/sampler16_final_C`), and the old cell in the same bench (ngspice on copies of those decks with the old cells, `build/runs/sampler16_old_C`):

| Figure | tt old | tt new | slow old | slow new | fast old | fast new |
|---|---|---|---|---|---|---|
| range (mV) | 165.8 | 342.1 | 267.7 | 432.8 | 113.7 | 279.0 |
| low / high end (mV) | -165.8 / 165.8 | -342.1 / 342.1 | -272.9 / 267.7 | -435.0 / 432.8 | -113.7 / 113.7 | -279.0 / 279.2 |
| step (mV) | 2.63 | 5.43 | 4.29 | 6.89 | 1.81 | 4.43 |
| INL (steps) | 13.8 | 0.54 | 16.9 | 0.58 | 10.8 | 0.51 |
| monotonic | no | yes | no | yes | no | yes |
| carry (steps) | -3.6 | 0.85 | -4.5 | 1.03 | 0 | 1.00 |
| offset at code 0 (mV) | 0.17 | 0.17 | -2.43 | 0.17 | 0.17 | 0.17 |
| cal_code | 0 | 0 | 0 | 0 | 0 | 0 |
| clock-to-q at 40 mV (ps) | 420.8 | 342.6 | 611.7 | 499.7 | 256.0 | 211.6 |
| clock-to-q at 400 mV (ps) | 245.7 | 224.7 | 340.5 | 310.0 | 165.6 | 151.2 |
| input capacitance (fF) | 7.29 | 7.08 | 8.39 | 7.47 | 7.09 | 6.84 |
| kickback (mV) | 0.342 | 0.290 | 0.288 | 0.184 | 0.485 | 0.307 |
| power (uW) | 60.2 | 116.7 | 52.3 | 107.5 | 65.3 | 142.1 |
| clock load (fF) | 16.7 | 16.8 | 15.6 | 15.7 | 18.1 | 18.0 |
| CPU (s) | 75 | 64 | 73 | 62 | 79 | 67 |

The offset pair doubles the current that discharges the integrating nodes, so the integration is shorter and clock-to-q is faster, although the integration gain is about half. The input pair went from 3 um to 2.6 um to bring the input capacitance back under the old cell's. Power rises by the DAC's standing current, about 47 uA at tt. The kickback is the largest move of the differential input at the sampler's pins over one decision at a steady 40 mV, against its value before the clock edge, through the bench's driver.

`signoff sim signoff/lane.toml sampler_trim --corner tt,slow,fast --samples 20 -j 3` (`build/runs/sampler16_mismatch`) runs the three nominal decks and twenty fixed seeds a corner:

| Corner | Nominal cal_code | Residual, worst sample (mV) | Samples over 12 mV | Calibrated codes | Clock-to-q at 40 mV, worst (ps) | Input capacitance, worst (fF) | Kickback, worst (mV) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 7.70 (sample 18) | 0 of 20 | -6 to 8 | 360 | 7.28 | 0.51 |
| slow | 0 | 7.71 (sample 9) | 0 of 20 | -5 to 7 | 525 | 7.59 | 0.38 |
| fast | 0 | 5.70 (sample 7) | 0 of 20 | -7 to 9 | 219 | 6.95 | 0.53 |

The call took 1181 CPU s for its 63 runs. Less the three nominal runs (62 to 67 s each when run alone), a sample costs about 17 CPU s (tt sample 1 alone: 16.8 s), against 72 to 81 s with the steered DAC and 37 to 48 s with the vcas DAC, because a sample now runs only the calibration and the residual search and the DAC settles within the pre-roll's first cycles.

The model's characterisation (`gustrel.sampler_char.sampler`) searches eleven codes, each decision the first after an operating point. It first ran with an ideal 10 uA into `ib` and an ideal common mode at the inputs (`build/dev/smp16_char.py` through `signoff sim build/dev/dev.toml dev --corner tt --schematic`, `build/runs/sampler16_char_tt`, 49 CPU s for the sampler):

| Code | -63 | -32 | -16 | -4 | -1 | 0 | 1 | 4 | 16 | 32 | 63 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Threshold (mV) | -264.5 | -145.0 | -75.6 | -19.0 | -4.9 | -0.5 | 5.8 | 20.9 | 76.5 | 146.0 | 263.6 |

Its step was 4.19 mV against 5.43 mV in sampler_trim, and it bowed (code 32 lies 2.7 steps off the line through the ends). With an input common mode that fell as sampler_trim's driver falls with a static swing (0.23/V times the square of the swing, 21 mV at 300 mV at tt), the same search gave -299.2 and 298.2 mV at -63 and 63 and -150.2 and 150.2 mV at -32 and 32, within 1% of a line (`build/runs/sampler16_chardroop_tt`).

The characterisation now takes `ib` from an operating point of the bias block loaded by eight DACs (`bias_current`, 10.0, 11.6 and 9.6 uA at tt, slow and fast) and lowers the inputs' common mode by the AFE's own droop, fitted on the AFE's full-swing transient of the characterisation (`common_mode_droop_per_v`, 0.057, 0.048 and 0.050 per V at tt, slow and fast, the mean of codes 0 and 7). That droop is a quarter of the driver's static one, because at 3.2 GBd the AFE's common mode does not follow each bit. The recorded characterisations in `tests/cases/` (`signoff sim signoff/lane.toml characterise --corner C --schematic`, `build/runs/char16b_C`) give:

| Corner | Step (mV) | Code -63 / 63 (mV) | Code 32 (mV) | Code 32 from the line (steps) | Aperture (ps) | Noise (mV rms) | Sensitivity (mV) |
|---|---|---|---|---|---|---|---|
| tt | 4.30 | -271.1 / 270.2 | 146.9 | 2.2 | 92.6 | 1.66 | 0.04 |
| slow | 5.63 | -354.0 / 356.0 | 186.0 | 1.0 | 128.9 | 1.98 | 4.56 |
| fast | 3.74 | -237.4 / 233.6 | 122.5 | 0.8 | 55.6 | 1.37 | 0.00 |

So the model's table still bows by up to 2.2 steps at tt. The DAC's common mode is tuned to the driver's static droop, and in the lane the input's common mode falls less than that at a large code, so the offset pair integrates a little lower than the input pair there. The sampler_trim rows hold the DAC against the static driver. The logic's centring meets its case on the model's table (`asymmetric_eye` within one step, doc/logic.rst), and `trim_table_bow` in `signoff/pending` keeps the difference open. The old cell showed the same gap between the two benches (119.4 against 156.5 mV at code 63).

The interpolator's characterisation hangs `smp_input`, `smp_strongarm` and `smp_sr_latch` on each phase as a sampler's clock load, and a second `smp_input` from a source at the AFE's common mode onto the offset pair's gates, as the DAC holds them at code 0.

The crossed corners are in `doc/notes/crossed.md`. The trim range there runs from 217 mV (slow_cold, where the StrongARM does not resolve small inputs in time) to 475 mV (fast_hot).

### Threshold that remembers the last decision

The transient check of the noise measurement (doc/notes/characterisation.md) fits one threshold for each state of q at the rising edge. In the new cell the two lie 2.8 mV apart at tt and 5.3 mV at slow, against 1.6 mV in the old cell, and the threshold rises after a 1. We have not measured where this comes from. Our reading is that each decision kicks the offset pair's gates through their gate-drain capacitance as the integrating nodes split, the kick passes the second pass gates into the 300 fF across the DAC's outputs, and it decays there with the DAC's resistance (about 7 ns, five or six periods). A run of equal decisions then shifts the threshold by the kick's charge times the resistance over the period, whatever the capacitor, so a larger capacitor only stretches the memory. Two ways out that we have not tried are a lower DAC resistance with more unit current, and cross-coupled dummy devices that cancel the kick at the offset pair's gates. The model carries no such memory; `sampler_threshold_memory` in `signoff/pending` keeps it open.

### Attempts that did not work

- Offset pair gates driven straight from the DAC, without the second pass gates: codes -8, -16 and -32 gave -120, -245 and -474 mV, three times the DAC's voltage (scratch ramps at tt). During reset the tail rises to about 0.43 V, and when the clock rises it pulls the gates down through their gate capacitance. The input gates sit behind the pass gates and fell by up to 150 mV, the DAC's outputs held the offset gates, so the offset pair integrated at a higher common mode. With the same pass gates on both pairs, code -16 gave -95 mV against 82 mV of DAC voltage.
- cm from a self-biased inverter alone (`build/runs/sampler16_a_tt`): range 428 mV and INL 3.9 steps at tt. At code 48 the offset pair sat 39 mV higher in common mode than the input pair, 22 mV from the driver's fall with the swing, 13 mV from the DAC's own rise with the clock's kicks and 4 mV of static error. With a behavioural source that made cm follow the pins' common mode, the INL was 0.48 steps, also through a 0.5 ns low-pass. Held at the input's common mode at zero swing it was 3.4 steps.
- A loop that set cm so that small devices on offp and offn carried as much current as small devices on the pins: INL 4.2 to 17.7 steps over four versions, erratic at the large codes (the last two in `build/runs/sampler16_b_tt` and `sampler16_c_tt`). Near weak inversion, equal current sums and the StrongARM's balance are the same equation, so together they do not fix the threshold.
- A resistive common-mode sense on the pins (50 kohm rhigh a side) with an error amplifier on the pmos sources (`build/runs/sampler16_d_tt`): the input capacitance read 17.5 fF, because the bench integrates the resistive current of a 400 mV step over a period, and the AFE would carry eight such loads.
- Units of 0.125 uA with 20.8 kohm and 55 fF from each output to vss (`build/runs/sampler16_f_tt`): decisions alternated in a band of 3.3 mV whose centre lay 1.7 mV off at code 0 (offset 1.8 mV, residual 2.3 mV at tt and fast), because each decision's kick on the outputs had not faded by the next one (about 1.3 ns). Units of 0.25 uA with about 11 kohm and 100 fF from each output brought tt back to 0.17 mV, but fast kept 1.8 mV (`build/runs/sampler16_h_fast`). The 300 fF cap across the outputs, with 200 fF at cm, gives 0.17 mV at every corner.
- pmos switches on y in place of the bit inverters: at slow_cold y sits at 0.50 V, where a pmos switch cannot pass its bit's current, and code 0 fell 0.4 step off (DC check).
- Unit arrays as multiples (`m=`) of one 0.15 um device: in the first mismatch row, slow sample 6 kept 12.9 mV after calibration and three more kept 7.3 to 7.7 mV. The kit draws the width error once a device, so all 63 copies of the fixed half shared a 2.7% width error, which opened a gap of several units between codes 0 and 1. Fingers (`ng=`) give each array the width error of its whole width.
- The offset pair with a tail of its own, which would have left the StrongARM's ports as they were (`build/runs/sampler16_m_tt`): INL 0.74 steps and codes +48 and -48 6 mV apart at tt, against 0.54 steps with the shared tail.
- End searches over -0.9..0.9 V at the driver input, to reach the large ranges of fast_hot and slow_bcs: at tt a first-pass level fell inside the decision band at +63, and the search finished at the edge of the wrong interval (326.3 mV in three runs). The end windows stay at 0.6 V and their retry covers 0.9 V.

## Earlier trim DACs

The cell used to trim by injecting current straight into the integrating nodes, first from two binary arrays of unit sinks behind cascode switches (the vcas DAC, 57 transistors), then from a steered version with two cells per bit (about 150 more devices).

With the vcas DAC the clock pumped the cascode gate line by about 100 mV at the large codes, and the threshold was far from a line, because the input pair compresses at inputs of a few hundred mV while the injected current does not. Its last mismatch row gave ranges of 156.5, 235.0 and 114.8 mV and INL of 12.3, 17.4 and 12.5 steps at tt, slow and fast, with code 32 below code 31. The steered DAC kept a constant total current and reached 119 to 374 mV with 3 to 5 steps of INL, but it nearly doubled a mismatch sample's CPU and still bowed for the same reason.

Lessons that carry over: nothing clocked may touch the DAC's reference, and the large bits need the same drop per unit as the small ones.

## Hysteresis from the output latch

The first output latch was a NAND pair connected straight to xm and xp. Its input capacitance depended on the latch state, so the previous bit loaded one side more than the other. The search read an offset of +5.5 mV on a device with no mismatch, and the two ends of the trim range came out at -69 mV and +116 mV. The latch inputs are now inverters. Both StrongARM outputs are precharged high every cycle, so the inverters start every decision in the same state and the latch state never reaches xm or xp. The offset at code 0 fell to within the 2.5 mV resolution of the search and the range became symmetric.

## Decisions that did not finish in time

With a 2 um input pair, a 4 um tail and a plain NOR latch, clock-to-q was 590 ps at 40 mV at tt. Within about 1.4 mV of the threshold the StrongARM had not resolved when clk fell, so q kept the previous bit, and a rising and a falling staircase gave thresholds 2.8 mV apart. The tail is now 8 um, the cross-coupled pmos is smaller, and the latch inverters trip near 0.8 V and drive q through push-pull stages. With the offset pair the integrating nodes are discharged by both pairs, and clock-to-q at 40 mV is 343 ps at tt, 500 ps at slow and 212 ps at fast (sampler_trim, `build/runs/sampler16_final_C`).

Shrinking the xm and xp reset devices to 0.3 um saved a few ps but left the node that had fallen a few mV low at the next rising edge at the slow corner. With a constant 1 mV input the decisions then alternated from cycle to cycle, and the offset read at code 0 depended on the staircase that led up to it (4.3 mV against 0.3 mV, sampler_trim at slow). Those devices are 1 um now, which costs 6 ps at 40 mV and 2.4 fF of clock load.

The threshold searches in sampler_trim read xp against xm just before reset rather than q, because q holds the previous bit when a decision is missed. The calibration search reads q, as the logic does.

## Calibration that saw a different offset

With cal = 1 the first input stage tied each gate to vcm through its own 0.3 um switch. The clock kicks each gate by up to 0.2 V, and the two switches recovered those kicks at different rates, so calibration trimmed a different offset from the one seen through the pass gates. In one mismatch sample the offset was +13.8 mV with cal = 0 while the calibration chose code +5, which raised the threshold further (tt, 20 samples in an early run of sampler_trim). The gates are now also tied to each other with cal = 1.

Part of the difference remains, because the pass gates carry the same kick in normal operation and calibration cannot see their mismatch. When we switched off mismatch in the pass gates alone, the offset of one sample fell from about 10 mV to 2.5 mV. With the vcas DAC, residuals over six scratch mismatch seeds at tt were 0.3 to 7.7 mV. In an earlier run, pass gates of 1.5 um brought three seeds from 7.4, 6.2 and 3.7 mV to 4.3, 5.6 and 4.3 mV and made clock-to-q 30 ps faster, but they added 3.3 fF to each input (11.8 fF small-signal). We kept 1 um, because the AFE drives 16 of these inputs.

## Calibration through the AFE's own output

Calibration now runs with the sampler's pass gates on and the AFE's first stage muted, so sampler_trim drives the sampler under test from a copy of the last AFE stage (VGA2, with its active-inductor loads and its own mismatch). The stage's inputs rest at an `afe_replica` trip point. They carry zero differential while calibrating and the test levels otherwise. The stage also carries the 30 fF route per side and seven more sampler inputs, each reduced to its pass gates and the gate of its StrongARM input device. Their kicks are left out, because they fall on other phases and are the same during calibration and operation.

Every threshold is the driver's static output at the threshold less its output at zero input. The driver's offset therefore counts in `offset_mv` and `residual_mv`, as it does in the lane. `driver_offset_mv` and `driver_gain` are printed as well. The stage's differential gain is about 1.0 from input to output.

## Settling in sampler_trim

Every transient starts from its operating point with zero at the driver input and runs a pre-roll cycle by cycle from the fourth cycle on. The pre-roll ends at the first cycle where the last rising edges give periods equal within 1 ps, and ib, both DAC outputs and the driver's bias moved less than 1 mV over the last two cycles. A transient that has not settled after twelve cycles fails. With the offset DAC the pre-roll ends after five or six cycles. A calibration probe is a transient of its own. The threshold searches pause every four cycles (ngspice `stop` and `resume`) to set the next levels, so the pre-roll is paid once per threshold. Clock-to-q, power, input capacitance and kickback follow the residual search in the same transient, because they use the same code. Every code table is cleared before use, because ngspice's `vector(n)` holds 0 to n - 1 (an earlier bench read its offset at code +1).

A run without mismatch measures eight more codes (-48, -32, -31, -16, 16, 31, 32, 48), each searched within ten steps of the line through the -63 and +63 thresholds, and prints `trim_inl_steps` (the largest distance of any measured threshold from that line, in its steps), `trim_monotonic` and `trim_carry_steps` (the smaller step at the 31/32 carries). A mismatch sample runs only the calibration and the residual search, and prints no range, ends or INL.

## Clock check at the fast corner

With an 80 ps maximum step, three of five runs at fast failed the clock check of a pre-roll with successive periods 1.7 to 3.2 ps apart. The clock is an ideal pulse through two bench inverters, and the periods read from the same run with finer steps agree. In a scratch testbench (fast corner, mismatch sample 2, 11 cycles at code 0) the largest difference of successive periods was 2.3 ps at 80 ps, 0.01 ps at 40 ps and 30 ps, and 0.002 ps at 20 ps and 5 ps, leaving out the first two periods after the operating point. At 80 ps a cycle holds about 40 time points and a clk rising edge only two or three of them, and the points fall at a different place on the edge in every cycle. From 40 ps down they fall at the same place in every cycle, and the interpolated edge times then agree. So the cause was the reading of the edges, not the clock. The step is now 40 ps, and the 1 ps and 1 mV limits are unchanged.

## Step and clock source

Each figure of a 40 ps run agreed with a run of the same deck at 20 ps within one search interval, clock-to-q within 3.5 ps and the input capacitance within 0.1 fF (scratch copies of the signoff decks with the vcas DAC, tt and fast), at 36 against 43 CPU s. Two bench inverters used to shape the clock, and three mismatch samples stopped with a timestep too small at their nodes, always within three cycles of a paused and resumed transient and just after a source edge. The 50 ohm source with its 60 ps edges now drives clk directly, and the deck integrates with Gear's method, because with the trapezoidal rule one fast sample still stopped on a timestep too small just after a paused transient was resumed.

## Aperture read from q

The lane's model puts each sampling instant at the clock's mid-rail rising crossing at the sampler's clk pin plus `aperture_ps`, so that figure must be the instant at which q is decided. The impulse bench that gave it before read xp - xm at a fixed delay early in regeneration (182 ps after the edge at tt), drove clk with a 60 ps linear edge behind 50 ohm, and took the centroid of the response. An input after that read still moves q.

`sampler_aperture` now drives the sampler with a 4 ps differential step from -150 to +150 mV, and one from +150 to -150 mV, each on its own sampler in one deck, so both decisions start from the deck's operating point. q is read 20 ps before the next clock edge begins. The step's time at the sampler pins is bisected between -32 and 480 ps after the clock crossing, ten steps to 0.5 ps. The aperture is the mean of the rising and the falling flip, which cancels the offset, and `aperture_skew_ps` is the rising flip less the falling one. We use 150 mV because it is the level of a 300 mV eye, the middle of the eyes that the lane runs show at the sampler input (155 mV in `lane_long` at fast, 594 mV in `lane_short` at tt, both with the extracted AFE).

The clk pin is driven by a PWL source straight at the pin that repeats the edges of ph0 as the lane sees it. `clock_shape` takes them from the last complete period of the waveform, each edge from within 2% of one rail to within 2% of the other. The interpolator's rising edge is much slower than the old linear one, 109 ps from 10% to 90% at tt, 156 ps at slow and 79 ps at fast, against 48 ps.

The figures below are from the schematic of the cell before the offset pair. With the offset pair the characterisation gives 92.6 ps at tt (`build/runs/sampler16_char_tt`). We ran `sampler_aperture` by hand at each corner with signoff's corner headers and cells (`build/runs/aperture_CORNER`), with ph0 from the `lane_long` run at the same corner. The old figure at tt is from `signoff sim signoff/lane.toml characterise --corner tt --schematic` in `build/runs/aperture_tt`, and at slow and fast from the impulse bench run in the same folders.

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
