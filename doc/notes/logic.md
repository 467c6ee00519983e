# Logic design notes

These are the problems we met while bringing up the logic on the model, with what we changed. The first runs were made with `gustrel/training.py` on a synthetic characterisation (the one the model's tests build), because the recorded tt characterisation did not exist yet. The last three sections come from `benches/logic.py` on the recorded tt characterisation (schematic).

## Limit cycle at acquisition gains

With Kp at a quarter step per vote the first lock never passed the lock test. With four or five votes a cycle the clamp moved the code one step every cycle, and against about three cycles of loop delay the code swung in a limit cycle of ±3 steps (57 to 62) with a period of about 14 cycles.

## Lock residue and a wandering integral

Our first lock test subtracted a ramp taken from the integral at the start of each window. The integral wanders at 0 ppm, and 64 cycles of a few hundredths of a step are one or two steps, so in the same run the final lock timed out once and training took 80 us.

We changed three things at once: the residue is now the sum over the window of each cycle's phase change less that cycle's own integral term, which is the integral path's actual ramp; the acquisition Kp is an eighth of a step per vote; and Ki is one step smaller in both gain sets. The first lock then dithers over about ±1.5 steps and passes the test after a few windows, the final lock dithers by one step, and the same case trained in 39 us without a retry.

## Early/late balance read a late majority as huge

At +100 ppm the long channel trained to the final lock and then timed out there again and again, while -100 ppm locked. The lock windows showed the residue in bounds, 238 votes and a net vote of -21, yet no lock. The magnitude of the net vote was taken as `16'(-{sign, sum})`, and the cast widened the 13-bit operand before negating it, so every negative sum came out near 57000. A loop that tracks +100 ppm always leans late, so it never locked. We take the magnitude at the sum's own 12 bits and widen it afterwards.

## Centring rounded down

Centring took the floor of (upper + lower) / 2, which puts the threshold half a step low on average. In the asymmetric-eye case two of the four data samplers landed 1.3 steps below their eye's centre. We round to the nearer trim (half steps go up), and the same case then came within 0.9 steps.

## Simulator quirks

Icarus 13 does not take `inside`, nor a whole unpacked array in one assignment, so the sequencer copies its arrays element by element in loops. In the reset test `$isunknown` on the concatenation of all outputs reported an unknown for every check although each output alone was known, so the test checks each output by itself. cocotb 2.1 rewrites the assertions of every module imported under the simulator (numpy and scipy included), which cost about 13 s at the start of every run, so the runner turns the rewriting off.

## A silent line looked misaligned

With the far end silent, every sampler decides on noise after calibration, so the data and edge words disagree about half of the time. The alignment check read that as misaligned edges and halted the sequencer after 1.7 us with `align_fail` set, which is the wrong flag for swapped or dead pads. The sequencer now acts on a misaligned window only while the checker is synchronised, which noise never is. Edge words that are really shifted still set `align_fail` at the first lock, because the data itself is clean there. (The last section replaces this test by a window of clean data.)

## Phase step at the start of a search

At +100 ppm on the short channel the code dropped by 4 steps in the first 12 cycles of the search at code 7 and then ramped on. The loop had relocked on the data decisions, which are not all right at code 7, and moved to where the checker's bits put it when the phase detector switched over. The largest distance from a straight line through a search was 2.9 steps against our bound of 3. The phase detector now takes the checker's bits whenever the checker is synchronised, and the same case gave 1.97 steps.

## Centring in trim codes on a bowed DAC

The asymmetric-eye case fails on the tt characterisation. With a 15 mV AFE offset that calibration cannot see and a 40 mV half eye, the noise-free eye is centred at 15.5 mV, which is trim 8.4. An open-loop scan of the front end at the trained codes (1 and 59) finds the error-free trims from -12 to 34, and the logic centred the data samplers at 11 to 13, so its search found the window correctly. The trim DAC of the characterisation is bowed, though: 2.0 mV a step near zero, 1.27 mV between codes 16 and 32 and 2.24 mV above 32 (the characterisation gives 30 mV of superposition error). The middle code of a window is therefore not its middle threshold, here 20 mV against 15.5 mV, about 2.4 average steps. The logic only knows codes. We leave the case failing; the fix belongs to the sampler's DAC (or a linearisation table that the host would have to load from a measurement).

## An over-equalised start code read as a misaligned demux

In CI's `model` bench at fast the logic trained on the long channel but halted on `align_fail` at its first lock on the short channel. We repeated it at commit 8ce5049 with `signoff sim signoff/lane.toml model --corner fast` (model of the extracted AFE). The long channel trained in 38.8 us, and the short channel entered the first lock 1.00 us after reset and halted at 2.30 us. The first lock runs at the start code, 7, where the AFE boosts about 18 dB over a 3 dB channel. The model's code-7 pulse on the short channel swings from +1.89 V to -1.82 V on this run's characterisation (`gustrel.pulse.pulse_response` without the coupling), and from +1.83 V to -1.59 V on the recorded schematic one. The checker was synchronised, but at most 25 of the 64 words in each of the two lock windows were clean, and 51 % of the edge samples between equal data bits disagreed with them (384 of 751), against the 3/8 that marks a misaligned demux. The relock window at code 0 had 0 of 1002. These window figures were read by a cocotb monitor of the checker's and the CDR's signals, added to a scratch copy of the training runner and not kept.

A closed eye is only part of it. On the recorded fast characterisation (`tests/cases/characterisation_fast.json`, schematic) the relock windows at codes 6 and 7 had all 64 words clean and still 41 % and 51 % of those edge samples wrong (405 and 507 of 1000). The over-equalised signal crosses zero between equal bits, and the edge samplers see that whatever the data samplers decide. Our first attempt judged the alignment only on windows of clean data and still halted on any misaligned clean window. It trained the CI case, but on the schematic characterisation with seed 3 and at +100 and -100 ppm the first lock found a phase where code 7's data were clean, and training halted again.

What we kept, in `rtl/gustrel_seq.sv` at commit 9ca8f0b:

- A window is judged only when all 64 of its words passed the checker, which is a run of 64 `word_ok` ending with the window. This replaces the test of the checker being synchronised, which noise never passes but a closed eye does.
- The first lock takes an aligned reading but no misaligned one, and a misaligned reading at the start code is left to the sweep.
- Until the alignment is settled, the first clean window of the sweep (relock, wait for the checker, search) judges it, and a misaligned one sets `align_fail` and halts. The codes are tried from 0 upwards, so this is the least-boosted code that opens the eye.
- The final lock halts on a clean misaligned window as before, and it goes on to data lock only once the alignment is settled. Lock is therefore never reported without an aligned reading on clean data. Every time-out is unchanged.

The `model` bench at commit 9ca8f0b (model of the extracted AFE, `signoff sim signoff/lane.toml model --corner C`):

| Corner | Long channel | Short channel | Short channel before |
|---|---|---|---|
| tt | 36.9 us, code 2, interpolator 0 | 34.3 us, code 0, interpolator 60 | the same |
| slow | 38.8 us, code 5, interpolator 63 | 36.9 us, code 0, interpolator 13 | the same |
| fast | 38.8 us, code 2, interpolator 60 | 34.3 us, code 0, interpolator 58 | halted on `align_fail` at 2.30 us |

"Before" is the sequencer of 8ce5049 run through `gustrel.training.train` on the characterisations of these runs; at tt and slow it gave the same times, codes and trims on both channels, and the long channel at fast is also unchanged. The short channel at fast keeps its calibrated trims (-2, -2, -2 and -1 on the data samplers, -2, -1, 0 and -1 on the edges), and its model PRBS7 eye is 640 mV.

With these codes the transistor lane on the short channel at fast (`signoff sim signoff/lane.toml lane_short --corner fast` at 9ca8f0b, extracted AFE) made 0 errors in 181 bits. Its eye at the sampler input was 572 mV against the model's 661 mV (15.6 %), the latency 14.51 ns and the power 21.18 mW, and the lane's own edge samplers voted 0 early and 25 late at the held interpolator code. The specification holds `prbs_short` at tt only, so this run is for information.

We also ran `gustrel.training.train` directly on both fast characterisations (the extracted one of the run above and the recorded schematic one) with seeds 1 to 5 and with +100 ppm (seed 2) and -100 ppm (seed 3) on the short channel. All 14 runs locked at code 0 without a retry, in 34.3 to 37.5 us. The sequencer of 8ce5049 halted on `align_fail` in 4 of the 7 on the extracted characterisation and in all 7 on the schematic one. With the edge words four bits late (`edge_shift_bits=4`), every one of six runs set `align_fail` and never reported lock: tt long, tt long at +100 ppm, tt short, fast long and short on the extracted characterisation, and fast short on the schematic one. They halted 2.3 to 11.1 us after reset, at codes 0 to 2 of the sweep, where the old sequencer halted at the first lock (1.7 to 2.3 us).

The logic bench (`signoff sim signoff/lane.toml logic` at 9ca8f0b) still passes 12 of its 13 cases, and `asymmetric_eye` fails as before. Against the old sequencer run by `benches/logic.py` on a copy of the tree, every training time, error count, code and figure is the same, except in three cases that never lock. `misaligned_edges` halts at 9.84 us at code 2 instead of 1.66 us at the first lock, because its first lock window began before the checker synchronised (only its last 59 words were clean). `silent_far_end` and `inverted_data` still run out their 101 us without lock, with `inverted` set only for the inverted data, but the final lock now waits out its time-out instead of passing to data lock, so they end in other states (4 retries each, where the inverted case had 3).

`tests/test_logic_training.py` trains the short channel on the recorded fast characterisation with seed 1 (data eye closed at the first lock) and seed 3 (data clean at the first lock) and requires lock without `align_fail`. Both cases fail with the sequencer of 8ce5049 swapped into a copy of the tree and pass at 9ca8f0b.

Two limits remain. A misaligned reading is still believed at the first clean window of the sweep and at the final lock, so a lane whose lowest open code already over-equalises would halt although its demux is aligned. No run showed this. Wherever we followed the windows, the long channel settled its alignment at the first lock (tt, slow and fast), and the short channel at the first lock (slow) or at code 0 (tt and fast). A lane that never gives a clean window never settles its alignment, so it retries from the first lock without `align_fail`, where the old sequencer could flag it at the first lock's time-out on synchronised data.

## A register on the vote

The CDR's one-cycle path ran from the checker's state through the decision mux, the symmetric votes, both counts, the vote, the clamp compare and the phase mux to the Gray register, 66 cells and -1.22 ns at slow on the synthesised netlist before any wire, and -2.08 ns routed. We now register the vote of each word, its number of votes and the two alignment counts, so that the filter starts from a register. The loop then holds four `clk100` cycles from the samples to the code register that they first move, one more than before, and `tests/test_loop_latency.py` reads that count off the RTL through the demux model and holds `gustrel.cdr.LATENCY_CYCLES` to it (the logic before the change reads 3 there). A bang-bang loop keeps moving for its latency plus one cycle after it crosses the lock point, so the tracking Kp's reset value is now a shift of 5. Lock and alignment are judged on the registered counts, and the sequencer's clean-window count takes the checker's verdict a cycle late so that both windows still cover the same 64 words.

The quick slow-corner estimate in `make rtl-synth` then named three more paths in the sequencer and one in the register block, which we registered too, each where a cycle costs the lane nothing:

| Path | Register | What moves |
|---|---|---|
| the checker's mismatch, its popcount and the 33-bit error counter | each word's error count | errors are added a cycle later |
| the narrowest window's four-way minimum into the compare with the best code | the narrowest window | the score state lasts two cycles instead of one |
| each word's per-sampler ones into the calibration sum and the SAR bit | each word's ones per sampler | the counted words lie one cycle earlier; a trim reaches a clean word three cycles after it changes and six are discarded |
| the state decode into the CDR's gain select and clamp limits | the CDR's enable and track | the loop's controls follow the state a cycle later |

With all four the estimate is at or above 0 ns on every register path (no sizing, no wires). The figures of the logic bench and of the model's training before and after the change are in `doc/logic.rst`. The transistor lanes on the trained codes (`signoff sim signoff/lane.toml lane_long --corner C` and `lane_short --corner tt` at 765bbbf, extracted AFE) gave:

| Corner | Long channel | Eye | `model_agreement` | Before the change |
|---|---|---|---|---|
| tt | 0 errors in 164 bits, code 3 | 282 mV | 10.6 % | 0 in 164, code 2, 203 mV, 10.2 % |
| slow | 0 errors in 165 bits, code 3 | 258 mV | 19.2 % | 0 in 165, code 5, 388 mV, 6.2 % |
| fast | 2 errors in 163 bits, code 2 | 155 mV | 5.2 % | the same |

The short channel at tt made 0 errors in 182 bits. The slow corner's agreement is now 0.8 points inside its limit of 20 %, at code 3 where it was 6.2 % at code 5; we did not look further into why. The kept code moved there for the reason given in `doc/logic.rst` (codes that tie at the trim DAC's ends), not because of the loop. The model's sampling instant against the lane's (`phase_error_ps`) is not measured yet.

## Tie-break by phase window

On the short channel at tt every code's eye is wider than the trim DAC's reach (±120 mV on the recorded characterisation), so the threshold search ends at both DAC ends on every sampler of codes 0 to 5 and those codes tie at a score of 126. The long channel ties on codes 2 and up. The sequencer now measures the two lowest tied codes in phase and keeps the wider one. We take the lowest two because they open the eye with the least boost, and on the short channel at fast code 7 is the one that over-equalises (see above).

For each of the two codes the data trims go to their centres for that code, the CDR relocks with its integrator held, and then the votes are held too and the phase is stepped away from the lock point, one step a probe, on alternate sides. The design is in `doc/logic.rst` (CDR, "Held loop and phase offset", and Training, "Tie-break by phase window"). What follows is how it came to be that way. The runs below used `gustrel.training.train` on the recorded tt characterisation (schematic) on the short channel, with the integrator, phase and offset read by a cocotb monitor added to a scratch copy of the runner and not kept. The bench figures are from `signoff sim signoff/lane.toml logic --out build/runs/logic16_final`.

### The frozen integrator is not the far end's frequency

Our first version froze the votes and let the integrator run on at whatever value it had. At 0 ppm it gave windows of 17 and 20 steps for codes 0 and 1, more than the 16 steps of a UI. The tracked phase had drifted by 4 and 5 steps during the probes. The integrator read 0.012 and 0.020 steps a cycle off the far end at the freeze, because the relock after each code change slews the phase by a few steps and the integrator takes up those one-sided votes, then needs about 300 cycles to settle. Over the 500 cycles of probes that is several steps.

Two changes fixed it. The integrator is held from the first relock of the tie-break to the final lock, so the relocks no longer disturb it. It is also loaded with its mean over 2048 cycles of the sweep's threshold searches, because even a settled integrator wanders by about 0.004 steps a cycle at tracking gains (its correlation time is a few hundred cycles, so a 64-cycle mean is no better). In five runs (0, 88.8, 100 and -100 ppm) the reading at the freeze was 0.0014 to 0.0043 steps a cycle off, and the 2048-cycle mean 0.0001 to 0.0011 off.

The sides alternate (+1, -1, +2, -2, and so on) so that a drift that widens one side narrows the other by about as much.

### A far end off in frequency moves during a probe

With a steady frequency the windows at 0 ppm were 15 on both codes for every seed we tried, but at ±100 ppm they came out 13 or 14 and at 88.8 ppm mostly 14. At 0 ppm every one of the 16 codes in a UI is clean and the window is the whole UI less the lock point. At 100 ppm the far end moves by 16 ps, 0.82 steps, during the 16 counted words of a probe, so a probe covers most of a step, and the codes next to the UI's ends fail on part of their words. The checker sees a UI end as a hard edge, since beyond it every bit is one bit late.

What we tried, with the windows of codes 0 and 1 for seeds 1, 2 and 3 in that order (a dash where a seed was not run), and how many of the windows came out two steps from 15:

| Probe timing | 88.8 ppm | +100 ppm | -100 ppm | Off by two |
|---|---|---|---|---|
| 16 words once the offset settles, integrator held but not its mean | 13 14, 13 14, 14 15 | -, 15 15, 14 14 | 16 15, 14 14, 15 15 | 2 of 16 |
| the same with the mean, 16 words from a mark a cycle before the carry | 14 14, 14 15, 14 14 | 13 14, 13 14, 13 14 | 14 14, 14 14, 14 14 | 3 of 18 |
| 16 words, mark 3 cycles before the carry | 14 13, 14 15, 14 14 | 14 14, 14 14, 13 13 | 14 14, 14 14, 14 14 | 3 of 18 |
| two bursts of 8 words, mark 3 cycles before the carry | 14 14, 14 14, 14 13 | 13 14, 13 13, 13 14 | 14 14, 14 13, 14 14 | 6 of 18 |
| two bursts, mark a cycle before the carry | 14 14, 14 14, 14 14 | 13 14, 13 13, 14 15 | 14 14, 14 14, 14 14 | 3 of 18 |
| two bursts, mark a cycle after the carry | 14 14, 14 13, 14 15 | 14 15, 14 15, 14 15 | 14 14, 16 14, 14 13 | 2 of 18 |
| two bursts, mark 4 cycles before the carry | 14 14, 13 14, - | 13 13, 13 15, 14 15 | 14 14, 14 14, 14 14 | 4 of 16 |

The first row still had a drifting integrator, which widened some windows as much as it narrowed others. We kept the two bursts with the mark a cycle after the carry. Each burst covers 0.4 steps, and the bursts of every probe sit at the same point of the integrator's ramp. With seed 4 it gave 14 and 15 at +100 ppm and 14 and 14 at 88.8 ppm. The rows differ by a window or two in 18, which is close to what chance gives, and none removes the misses. The limit is in the measurement: a window in whole steps can differ by one between two alignments of the code grid even when nothing moves, and 0.4 steps of movement make a second step possible. Bursts of 4 words would halve the movement but double a probe's time at 100 ppm.

In the logic bench (seed 9) on the old sampler's characterisation `tie_break_88ppm` and `tie_break_minus` gave windows of 14 and 14 against 15 and 15 at 0 ppm and passed, and `tie_break_plus` gave 13 and 14 and missed by one step. On the offset-pair sampler's characterisation (CI run on 0475a6c) `tie_break_plus` gives 15 and 14 and `tie_break_minus` 14 and 14 and both pass, while `tie_break_88ppm` gives 14 and 13 and misses by one step. Which case misses moves with the characterisation, as the table above leads us to expect. On the characterisation of the interpolator with register clocks from the pins (`signoff sim signoff/lane.toml logic`, build/runs17) the windows are 14 and 14 at 0 ppm, 14 and 14 at +100 ppm, 14 and 13 at 88.8 ppm and 14 and 13 at -100 ppm, and all 18 cases pass. The measurement's one-step grain is unchanged, so a later characterisation may bring a miss back.

### Scores a step apart

On the recorded tt characterisation of the AFE with the calibration drain switches no
window of the short channel reaches a DAC end, and codes 2, 3 and 4 scored 89 or 90
steps. With ties only on equal scores, `tie_break` tied codes 2 and 3, `tie_break_88ppm`
kept code 2 with no tie and `tie_break_plus` tied codes 3 and 4, so both missed
(`signoff sim signoff/lane.toml logic`). On the characterisation before it the same
cases tied codes 1 and 2 on equal closed windows, by chance of the grid. The search finds
each side to one step, so a score one step higher is no evidence of a wider eye, the same
grain that made the phase windows tie within a step. A code now replaces the best only
where its score is more than one step higher, and a code within one step ties with it.
All 18 cases then pass, and the four tie cases tie codes 1 and 2 with windows of 13 and
11 or 12 at every offset. `tests/test_logic_tie_break.py` trains a known far end whose
codes 2 and 3 have windows of 60 and 61 steps, which must tie, and of 60 and 62, which
must not; the first fails on the previous rule. The quick slow-corner estimate (`make
rtl-synth`) gives 0.427 ns on 11,872 cells, on the CDR's path from `i_cdr.kp_q` to
`i_cdr.residue_q`.

### All eight codes tied

On the recorded characterisation no far end makes all eight codes tie. Scaled until every code's noise-free eye, within 1/16 UI of its best phase, was 1.5 times the DAC's reach, codes 0 to 5 of the short channel opened every side at both DAC ends, but codes 6 and 7 found no error-free trim at the phase where the loop locks them (interpolator code 4, against 5 to 8 for the others), so the sweep counted 48 open sides, not 64. It did so at swings of 0.3, 0.5, 1 and 1.76, and the logic before the tie-break (commit e165ff2) did the same. On the long channel at swings of 20 and 80, codes 1 to 7 tied and code 0 had no window.

`tie_all_codes` therefore gives every equaliser code code 0's response (`flat_equaliser` in `gustrel.training.train`) and scales it the same way. What the case checks is the sequencer's cost when everything ties, and only two codes are measured whatever the number of tied codes. With the recorded tt characterisation (swing 0.532) all 64 sides were open, the tie-break measured codes 0 and 1 at 15 steps each, kept code 0 and locked in 47.8 us (`python3 benches/logic.py --case tie_all_codes --work build/runs/logic16_flat`).

### Timing and area

The quick estimate (`make rtl-synth`, slow corner, no wires) was 0.023 ns before the tie-break, on the sequencer's path from its search side through the next state to the trims. Restarting from the first lock set all eight trims from the next state, so the trims waited for the whole state decode. The first lock now sets the calibrated trims in its own first cycle, and the time-outs that lead there no longer touch the trims. That path now has 2.5 ns.

The CDR's clamp path from the gain select through the shifters to the phase register had 1.9 ns on the old netlist, but ABC mapped it at +0.7 and -0.65 ns on two netlists of the tie-break whose CDR differed only off that path, because it picks gates of very different strength for the shifters' selects, which drive 30 to 180 loads. We register the selected Kp and Ki a cycle ahead, which takes the gain mux off the path (the loop switches to tracking gains a cycle later). The offset step enters the phase adder's integer part from registers and does not lengthen the path either. The final netlist gives 0.354 ns, on that same path from `i_cdr.kp_q` to `i_cdr.phase_q`. We think the path needs a pre-decoded shift select if the estimate keeps moving that much.

The logic grew from 10,670 to 11,716 cells (1,046 more). The learnt mean is about 420 of them (a 37-bit sum, a 12-bit count and a load mux on the integrator), and the rest is the tie-break's state (two sets of centres in place of the kept code's window, two windows, the offset, side and burst counters) and the readback.

## Thermometer equaliser lines

The AFE takes its boost from seven lines, `eq_o[7:1]`. A high `eq_o[k]` opens segment k, and code c raises lines 1 to c (code 3 gives `0000111` on `eq_o[7:1]`, code 7 raises all seven). We decode them in `gustrel_logic` from the code on `eq_code_o`, which stays as it was because the CODES register and the model read it. The lines come from flops on `clk100` that reset to zero. The code itself is decoded from flops in the sequencer and the register block, so to move on the same edge the line flops load the thermometer of the code's next value. Both blocks therefore bring out their next state (`eq_code_next_o` from the sequencer, and `eq_override_next_o`, `eq_override_code_next_o` and `start_code_next_o` from the register block). The lines keep the code's rule and never change while lock is reported, unless the host overrides the code. The logic bench prints `<case>_eq_mismatch_cycles`, the number of cycles in which `eq_o` differs from the thermometer of `eq_code_o`, and a case passes only at 0. All 18 cases gave 0 in `signoff sim signoff/lane.toml logic`. `tests/test_logic_eq_lines.py` checks the known lines of all eight codes on the RTL and must fail on a copy whose lines come a cycle late or in reverse order. The quick slow-corner estimate (`make rtl-synth`) gave 0.728 ns on 11,757 cells against 0.354 ns on 11,716 before, with the worst path in the CDR both times (ABC's mapping alone moves it by a few hundred ps).
