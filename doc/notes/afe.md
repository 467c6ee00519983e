# afe: the held rail and the steered boost segments

## Design

The four stages are pseudo-differential inverters, as before, but they no longer sit on
vdd. A loop in `afe_loop` holds the stages' rail `vafe` so that a replica inverter on
that rail carries the current that a constant-gm reference on rppd sets. A self-biased
inverter's current depends only on its supply and thresholds, so on vdd one unit
carried 3.1 uA at ss, 1.14 V, -40 C and 38 uA at ff, 1.14 V, 125 C. On the held rail
the stages draw 1.9 mW at ss, 1.14 V, -40 C and 3.5 mW at ff, 1.14 V, 125 C (afe_ac,
schematic), where the old block drew 0.98 and 10.7 mW.

The loop has three parts:

- The reference is a beta multiplier of short nmos devices (6 um and 24 um, K = 4) on a
  1.87 kohm rppd. Its devices are wide, so they sit near the stages' current density,
  and its current then rises with heat much as the stages need.
- The amplifier compares the replica's nmos, copied at twice its width, with the
  reference current, then drives the pass device's gate through a second stage. A
  Miller capacitor of 340 fF with 7.3 kohm in series sets the dominant pole.
- The pass device (160 um pmos) can only take drive away, and at ss, 1.14 V, -40 C the
  stages need more than the full supply gives. So the stages' pmos n-wells hang on
  `vnw`, a source follower one source-gate drop above the pass gate. Once the pass
  device runs out of drive, the loop forward-biases the wells, up to 0.51 V at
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
| boost, code 0 / code 7 | 1.25 / 16.26 dB | 0.27 / 13.81 dB | 1.74 / 17.86 dB | 0.85 / 15.71 dB | 1.10 / 15.26 dB |
| smallest step between codes | 1.77 dB | 1.61 dB | 1.84 dB | 1.75 dB | 1.56 dB |
| rail, output common mode | 1.036, 0.531 V | 1.017, 0.527 V | 1.021, 0.520 V | 1.112, 0.595 V | 0.855, 0.443 V |
| AFE power | 2.90 mW | 2.54 mW | 3.41 mW | 1.90 mW | 3.54 mW |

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
(`.nodeset`). The lane, which runs with `uic`, starts the channel, the pads and every
net of the AFE from their DC operating point (a DC run of the far end, channel,
termination and AFE before the lane).

### The lane compared bits while the rail was still rising

The first lane run on the held rail started the AFE from 0 V like every other block. The
rail moved 501 mV inside the compared window, the first stage's input sat 80 mV above
its bias because the coupling capacitors started empty, and the lane made 6 errors in
168 bits at tt (schematic). Fix: the operating point above; `lane_long` and
`lane_short` print the rail's drift and ripple once bits are compared.
