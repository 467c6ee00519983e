# afe: the held rail and the steered boost segments

## Design

The four stages are pseudo-differential inverters, as before, but they no longer sit on
vdd. A loop in `afe_loop` holds the stages' rail `vafe` so that a replica inverter on
that rail carries the current that a constant-gm reference on rppd sets. A self-biased
inverter's current depends only on its supply and thresholds, so on vdd one unit
carried 3.1 uA at ss, 1.14 V, -40 C and 38 uA at ff, 1.14 V, 125 C. On the held rail
the AFE draws 1.37 mW at ss, 1.14 V, -40 C and 2.87 mW at ff, 1.14 V, 125 C (afe_ac,
schematic), where the old block drew 0.98 and 10.7 mW.

The loop has three parts:

- The reference is a beta multiplier of short nmos devices (6 um and 24 um, K = 4) on a
  1.87 kohm rppd, copied at 0.85 into the sense branch. Its devices are wide, so they
  sit near the stages' current density, and its current then rises with heat much as
  the stages need.
- The amplifier compares a copy of the replica's nmos with the reference current, then
  drives the pass device's gate through a second stage. A Miller capacitor of 340 fF
  with 7.3 kohm in series sets the dominant pole.
- The pass device (160 um pmos) can only take drive away, and at ss, 1.14 V, -40 C the
  stages need more than the full supply gives. So the stages' pmos n-wells hang on
  `vnw`, a source follower one source-gate drop above the pass gate. Once the pass
  device runs out of drive, the loop forward-biases the wells, up to 0.53 V at
  ss, 1.14 V, -40 C, where the junctions pass far less than a microamp.

`vctl` (the amplifier's output) and `vpg` (the pass gate and the follower's gate) are
separate ports, joined by the lane's top, so that `afe_loop` can open the loop there.
The replica also biases the first stage's input behind the coupling capacitors, so the
input rests at the trip point of an inverter on the held rail.

Each stage's load is a flat part (a diode-connected inverter behind a rppd gate
resistor, mildly peaked) and one or two slices. A slice is two inverters on the output:
a diode-connected one and an active inductor whose gate sits behind 30 kohm of rhigh.
Switches at their sources, on the rails, enable exactly one of them, so the load's
conductance at low frequency never changes with the code and only its fall above the
gate corner (about 0.4 GHz) does. No switch sits at mid-supply. The seven thermometer
lines `eq1..eq7` each steer one slice pair. They go round the stages (eq1 to eq4 on
stages 1 to 4, eq5 to eq7 on stages 1 to 3), so every stage takes its first slice
before any takes a second.

| Figure (afe_ac, schematic, eight samplers) | tt | slow | fast | ss, 1.14 V, -40 C | ff, 1.14 V, 125 C |
|---|---|---|---|---|---|
| boost, code 0 / code 7 | 0.65 / 15.94 dB | -0.80 / 12.86 dB | 1.51 / 18.08 dB | -0.42 / 14.01 dB | 0.81 / 15.57 dB |
| smallest step between codes | 1.74 dB | 1.58 dB | 1.84 dB | 1.70 dB | 1.60 dB |
| rail, output common mode | 1.058, 0.573 V | 1.038, 0.572 V | 1.045, 0.562 V | 1.121, 0.628 V | 0.885, 0.495 V |
| AFE power | 2.23 mW | 1.92 mW | 2.71 mW | 1.37 mW | 2.87 mW |

The loop's amplifier output sits at 0.09 V at ss, 1.14 V, -40 C, with 0.53 V of forward
bias on the wells, which leaves it 18 mV of room before the end of its stated range
(afe_loop, schematic). Its phase margin is 63 to 112 degrees at the seven corners.

The inverters' nmos are half as wide as their pmos' 1.5 um a unit would balance (0.5 um
a unit). The stages' output common mode is the gate voltage at which an nmos carries the
loop's current, so a narrower nmos lifts it: by 55 mV at every corner. The samplers need
it, because their nmos input pair slows at the lower common mode (see below).

With `cal` asserted the first stage's gm inverters are cut from its outputs by four
switches in their drains (`XMsn1`, `XMsp1`, `XMsn2`, `XMsp2`), each on the side of its
own device's rail. The stage's loads hold the outputs at their trip point, so the
samplers see the output offset of every stage behind the gm inverters and almost none
of the data, through their own input path. In operation the switches sit in series
with saturated devices, where their resistance costs little: 0.25 dB of boost at code 7
and 0.7 to 0.8 dB of low-frequency gain (afe_ac, schematic, slow and tt). The part of
the AFE's offset that the gm inverters themselves make is not seen in calibration. In
40 samples of transistor mismatch at tt (schematic, a scratch run) it was 2.5 mV rms at
the samplers, at most 5.7 mV, of 7.7 mV rms in all. The threshold scan centres each
data sampler on its own window, and the edge samplers follow the data samplers' mean
shift, so the lane takes that part out after calibration.

The rows of the drawn block, its loop and the crossed corners are in the README and in
`doc/notes/crossed.md`.

## Design failures

### Boost peaking out of control in the first chain

In the first chain every stage had cross-coupled common-mode inverters of 3 units
beside an 8-unit active-inductor load, and the gate resistor's low state went through
a 4 um transmission gate; code 0 gave 10.6 dB and code 7 45 dB (tt, schematic). Once the
cross-coupled pair's negative conductance exceeds 1/R of the gate resistor the load
rings, and a transmission gate at the 0.6 V trip point has only 0.6 V of drive (3 kohm
for 2 um). Fix: cross-coupled inverters of 0.3 and 0.6 um and wide gates, which that
design kept until the held rail replaced it.

### Transmission gates at mid-supply starve cold

At ss, 1.14 V, -40 C the boost transmission gate measured 1,189 ohm against 174 ohm at
tt and code 7 gave 4.3 dB. Every node of an active-inductor load sits at the trip
point, so no switch across its gate resistor can be referenced to a rail. Fix: the
slices above, whose switches sit at the sources, on vss and on the held rail.

### Switched gate capacitors saturate

The first rail-referenced ladder switched seven capacitors onto each load gate through
nmos switches to vss (scratch runs, ideal rail). With the gate resistor fixed, code 0
keeps the load's own zero near 3 to 5 GHz, so a resistor large enough for 11 dB at code 7
gave 2 to 4.7 dB at code 0, and a smaller one lost code 7. The steps also shrank to
0.4 to 0.8 dB at the top codes, because equal capacitors move the zero by ever smaller
factors. Fix: steered slices, whose step is a ratio of conductances.

### Shared slice sources made a differential load

The first slices shared one source switch between the p and n sides. With the switch
off, the two diode-connected devices of a disabled slice still joined outp to outn
through their common source, and the low-frequency gain fell by about 3 dB. Fix: a
switch per side.

### Miller zero in the right half plane

With the Miller capacitor alone, the loop kept 9 degrees of phase margin at tt, because
the second stage's small gm put the zero near the crossover. Fix: 7.3 kohm in series,
which moves the zero to the left half plane (64 to 86 degrees at the seven corners,
schematic).

### The reference follows its device geometry

Splitting the reference's 24 um nmos into 6 fingers instead of 12 raised the stages'
current by 25% at tt (scratch afe_ac). We kept 12 fingers, as drawn, and read the
stages' current from the bench rather than from the reference's equation.

### A floating input bias at 0 V

From all nodes at 0 V the input bias network (rhigh to the coupling capacitors' inner
plates) hangs on a replica with no rail, so Newton's first step saw a singular matrix
at `xafe.rbp`. The characterisation's decks now start Newton near the held rail
(`.nodeset`). The lane starts from an operating point at t = 0 (see below), with the same
`.nodeset`.

### The lane compared bits while the rail was still rising

The first lane run on the held rail started the AFE from 0 V like every other block. The
rail moved 501 mV inside the compared window, the first stage's input sat 80 mV above
its bias because the coupling capacitors started empty, and the lane made 6 errors in
168 bits at tt (schematic). Initial conditions from a DC run of the front end did not
serve: with `uic` the devices' inner nodes still start at 0 V and their charge kicked
the rail to 1.3 V in the first picosecond, and KLU cannot hold an `.ic` on a resistor's
thermal node. Fix: the lane no longer uses `uic`. It starts from an operating point at
t = 0, where the clocked blocks' supplies are still at 0 V and have one state, and the
channel, termination and AFE supplies stand at vdd; 1 Tohm from every node to ground
(`rshunt`) keeps the unpowered nodes out of a singular matrix. `lane_long` and
`lane_short` print the rail's drift and ripple once bits are compared (about 1 to 8 mV of
drift and 40 to 95 mV of ripple with the data).

### The samplers slowed on the lower rail

With the stages' nmos at full width the AFE's output common mode fell from 0.57 V to
0.52 V at tt and slow. The lane then made 2 errors in 153 bits at slow (lane_long,
extracted AFE), and a study of the sampler alone put the common mode that resolves 5 mV
within its half period at 0.63 V at slow and 0.74 V at ss, 1.14 V, -40 C. Skewing only
the last stage's load (half-width nmos, or twice-width pmos) moved its output by 20 to
40 mV, because the gm inverter's own output conductance holds it, and cost 1.5 dB of
boost. Fix: half-width nmos in every inverter of the stages and the replica, which lifts
the whole chain by 55 mV; the lane then made no errors at tt, slow and fast. The 0.74 V
at ss, 1.14 V, -40 C is not reached (0.628 V).

### The trim table bows at the lane's common mode

`sampler_trim` now drives the samplers from the last stage on the held rail, as in the
lane. The input's common mode sits below the offset DAC's (567 against 595 mV at tt),
and the threshold bows with the code: INL 8.5 steps at tt, 7.7 at slow and 10.8 at fast,
against 0.8 steps on the supply at 0.59 to 0.62 V. The DAC's common-mode devices are not
retuned yet, so `trim_inl` and `trim_monotonic` are pending. The search windows of the
linearity codes were also too narrow for a compressing driver: codes fell to the wide
retry, whose three passes left 15 mV of resolution (codes 31 and 32 read the same
threshold). They now get five passes in a window of twenty steps.

### Full swing without compression

At fast the held-rail AFE's output at full swing exceeded the AC sweep's prediction by
27% at code 0, near weak inversion, and the tanh fit ran to its bound (24.6 V), which the
model refused. The characterisation now records no level there and the model takes that
code as linear, interpolating the inverse level between codes.

### The calibration mute passed the data

The sequencer calibrates the samplers with `cal` asserted while the far end already
sends PRBS7. The first mute shorted the first stage's inputs with about 150 ohm behind
the 1 pF coupling caps. Its size was set against the caps' reactance at 160 MHz, but at
1.6 GHz each cap is about 100 ohm, so the short and the caps made a high-pass that
passed nearly all of the data. With `cal` asserted 181 to 331 mVpp reached the samplers
on the long channel and 518 to 703 mVpp on the short one, and the sequencer's search
ended up to 3 trim codes (18.3 mV) from the quiet line's result (`cal_mute_long`,
`cal_mute_short`, extracted AFE, tt, slow and fast). No bench had run the AFE in
calibration with the far end sending, and the model returned zero signal there.

A larger short does not help. Shunting the data against 100 ohm needs an ohm or two,
and a switch in series with the inputs sits at the trip point, where a transmission gate
of 1 um and 2 um measures 4.9 kohm at tt and 22 kohm at ss, 1.14 V, -40 C; one in series
with the first stage cost 1.8 dB of code 7 at slow and 6.8 dB at ss, 1.14 V, -40 C
(afe_ac, schematic, scratch runs). Fix: the drain switches above. Both rows then read
0 mV at tt, slow and fast, with 1.3 to 2.1 mVpp at the samplers, about the samplers' own
kick on the quiet line (1.0 to 1.5 mVpp). Switches as wide as the gm devices cost
1.4 dB of code 7 at slow through their capacitance on the outputs. Narrower switches
drop more of the gm devices' headroom and compress the first stage at full swing: at
code 0 at slow the characterisation's full-swing run fits a tanh level of 339 mV with
four units and 459 mV with six, where the mute's stage did not compress. We kept six.
