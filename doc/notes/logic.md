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

With the far end silent, every sampler decides on noise after calibration, so the data and edge words disagree about half of the time. The alignment check read that as misaligned edges and halted the sequencer after 1.7 us with `align_fail` set, which is the wrong flag for swapped or dead pads. The sequencer now acts on a misaligned window only while the checker is synchronised, which noise never is. Edge words that are really shifted still set `align_fail` at the first lock, because the data itself is clean there.

## Phase step at the start of a search

At +100 ppm on the short channel the code dropped by 4 steps in the first 12 cycles of the search at code 7 and then ramped on. The loop had relocked on the data decisions, which are not all right at code 7, and moved to where the checker's bits put it when the phase detector switched over. The largest distance from a straight line through a search was 2.9 steps against our bound of 3. The phase detector now takes the checker's bits whenever the checker is synchronised, and the same case gave 1.97 steps.

## Centring in trim codes on a bowed DAC

The asymmetric-eye case fails on the tt characterisation. With a 15 mV AFE offset that calibration cannot see and a 40 mV half eye, the noise-free eye is centred at 15.5 mV, which is trim 8.4. An open-loop scan of the front end at the trained codes (1 and 59) finds the error-free trims from -12 to 34, and the logic centred the data samplers at 11 to 13, so its search found the window correctly. The trim DAC of the characterisation is bowed, though: 2.0 mV a step near zero, 1.27 mV between codes 16 and 32 and 2.24 mV above 32 (the characterisation gives 30 mV of superposition error). The middle code of a window is therefore not its middle threshold, here 20 mV against 15.5 mV, about 2.4 average steps. The logic only knows codes. We leave the case failing; the fix belongs to the sampler's DAC (or a linearisation table that the host would have to load from a measurement).


## A closed eye read as a misaligned demux

In CI's `model` bench at fast the logic trained on the long channel (35.6 us) but
halted on `align_fail` at its first lock on the short channel, 6.7 us after reset.
The first lock runs at the start code, 7, and on the short channel at fast the
model's code-7 pulse swings from +1.83 V to -1.59 V (the AFE boosts 18 dB over a 3
dB channel), so the eye is closed there. A scan of the front end at code 7 gives
half of the edge samples between two equal data bits disagreeing with them at every
interpolator code, the same figure as a demux four bits off, while codes 0 and 4 give
none. The sequencer takes that window as misaligned and halts. The alignment
check must not judge a window whose data are not clean (for example only after the
checker has counted a run of error-free words, or only after CDR lock), and it
must be rechecked at a code where the eye is open. Not mended yet; `train_short`
stands in `signoff/pending`.
