# Logic design notes

These are the problems we met while bringing up the logic on the model, with what we changed. The runs were made with `gustrel/training.py` on a synthetic characterisation (the one the model's tests build), because the recorded tt characterisation did not exist yet.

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
