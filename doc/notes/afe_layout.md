# afe: the drawn block and what its extraction changed

`layout/afe.py` draws the AFE with gdstk and `make layout` writes `build/gds/afe.gds`
(generated, never committed). `signoff run signoff/afe.toml` runs the kit's KLayout
DRC deck, Magic's extraction with netgen's match, and the block bench `afe_boost` at
tt, slow and fast on the extracted netlist. `signoff/lane.toml` gives `afe` its
`layout` key, so every lane bench simulates the extracted AFE; the other blocks are
still schematics with estimated wire loads.

## Floorplan

Signal flows left to right, 182.9 x 38.8 um as the script prints it, and 7,109 um2 in signoff's `afe.area_um2` (the substrate ring's implant reaches 0.03 um past that outline):

- Pads' side: the two coupling capacitors (MIM, 52 x 13 um each, bottom plate on
  Metal5 to the pad, top plate to the amplifier) with the four rhigh segments between
  them on the centre line.
- Input column: the calibration mute (top half), the bias replica with its 10 x 10 um
  decoupling MIM and the `cal` inverter (bottom half).
- Four stages. Each stage is two halves mirrored about the horizontal centre line,
  which carries the vss rail with its substrate ties; the vdd rails with their well
  ties run along the top and bottom edges. The top half of every stage holds the top
  track (inp, ap, c1n, c2p, v1n, outp) and the bottom half the bottom track, so no
  signal crosses the centre between stages; only the cross-coupled inverters cross it,
  on two Metal3 lines. In a half: gm inverter, cross-coupled inverter, active-inductor
  load, transmission gate with its load-gate MIM above it, the boost segment and the
  fixed resistor; the code inverter sits in the top half only.
- A substrate tie ring (vss) around the block. Ports are labelled on metal in the top
  cell: inp, inn on Metal5, outp, outn, vdd, vss on Metal2, cal, ctle0, ctle1, vga0 on
  Metal3 at the top edge.

Supply current: 4.8 mA at tt and 8.7 mA at fast (`afe_boost` power 5.80 and 10.93 mW,
extracted). The centre vss rail is 1.8 um of Metal1 over 1.8 um of Metal2 with a Via1
field; fed from one end with the whole fast-corner current it would carry 2.4 mA per
um of width, 1.2 mA per um on each vdd rail. The block's ports sit in the input
column, and no lane top is drawn yet to join them along their length. The
kit's current-density limits were not compared here: the text of the kit's PDF rule
and process documents could not be read with the tools on this machine, so this
figure stands unchecked against a limit.

## Design failures found while drawing

1. **Load-gate capacitor open in the second stage** (LVS). The top plate's island
   stack lands on the load-gate Metal3 line, which ran only between the two gate straps
   of the transmission gate. With the second stage's 4 um capacitor the island lay
   below the line's end. Fix: the line runs down to the island.
2. **Code inverter's output open** (LVS). Track C joins the inverter to the `boostb`
   line over the transmission gates above the nmos gate bar, and the line stopped at
   the bar. Fix: the line reaches track C.
3. **DRC, first run: 9 rules.** Two contact grids on top of each other where the code
   inverter's pmos gate bar reaches over the transmission gate's bar (CntB.a1, CntB.b,
   CntB.b2): a bar now carries contacts only over its own gates. Via pads 0.39 um tall
   on 0.26 um gate bars came 0.175 um from the strips below (M1.b): the bar is now the
   via's Metal1 pad. Via stacks on the rails put a second Via1 grid over the rails' own
   (V1.a, V1.b): they start at Metal2. The ring's corners left notches (Act.b, pSD.b),
   the rhigh segments' salicide blocks stood 0.30 um apart (Sal.b, now 0.50), and a
   one-finger bar ended at its gate, short of its contact (Cnt.d).

## What the extraction changed

With the extracted netlist the boost at code 7 fell from 14.37 dB to 11.38 dB at slow
(`afe_boost`, AFE alone with 100 fF per output; `signoff sim signoff/afe.toml
afe_boost --corner slow`, schematic against extracted), 0.4 dB above the 11 dB of
`boost_max`. Removing the extracted capacitors by class from a copy of the netlist and
rerunning that bench at slow gave back 1.65 dB for the stage outputs, 1.36 dB for the
mid nodes and 1.0 dB for the load gates; all together 2.7 dB. Of the mid nodes' share,
1.2 dB is their coupling to the load gate (9.2 fF in the first stage), which shunts the
boost segment that lies between the two.

Fix: the boost segments of the second, third and fourth stages are 1.5 times longer
(3.6, 1.35 and 0.9 um). Code 7 is then 13.66 dB at slow, 18.65 dB at tt and 20.03 dB
at fast on the AFE alone, and `afe_ac` with the eight samplers gives -1.53 dB at code 0
and 13.48 dB at code 7 at slow (all extracted). Lengthening the first stage's segment
did not help: 1.4 times gave 0.1 dB less, as the first stage's output node limits its
step (doc/notes/afe.md).

Left open: the code is no longer monotonic. Code 4 (the first stage alone) gives
5.10 dB at slow and code 3 (the second stage with the VGA) 7.21 dB; at tt 9.08 and
10.44 dB (`afe_ac`, extracted). Before the longer segments the two were within
0.07 dB at slow. The training searches every code and keeps the table as
characterised, so the logic does not rely on the order, but a register code that does
not rise with boost is a fault for a user who sets it by hand. Mending it needs a
first-stage step above the other two together. Attempts on a copy of the project,
each drawn, extracted and run through `afe_ac` at slow:

| First stage | Step of the first stage (code 4 - code 0) | Code 3 | Code 7 |
|---|---|---|---|
| as drawn: 14/12 units, 6 um capacitor, 5 um segment | 6.63 dB | 7.21 dB | 13.48 dB |
| 18/16 units, 6 um, 5 um | 6.74 dB | 8.14 dB | 14.56 dB |
| 14/12 units, 4 um, 5 um | 6.50 dB | 6.99 dB | 13.15 dB |
| 14/12 units, 4 um, 7 um | 6.49 dB | 7.01 dB | 13.15 dB |
| 14/12 units, 3 um, 8 um | 6.34 dB | 6.93 dB | 12.94 dB |

The first stage's step stays near 6.5 dB whatever its gm, capacitor or segment, so
the limit lies elsewhere (its input node behind the coupling capacitor, or its
transmission gate's off capacitance, are the next suspects); shortening the other
stages' segments instead would bring code 7 back to about 11.2 dB, at the bar.

## Characterisation that the extracted AFE broke

The characterisation matched each crossing of the AC sweep's prediction to the
source's crossing within half a UI to get the small-signal delay. At code 7 the
extracted AFE peaks enough (18.5 dB at tt) to move a crossing of the prediction by
0.17 ns, and at slow the AFE's own delay reached 152 ps, half a UI (`model` at tt and
`lane_long` at slow both stopped with "no crossing near the reference crossing").
Fix (`gustrel/characterise.py`): the excess delay is now the normalised shape lag of
the output behind the prediction, and the output's crossings are matched around the
delay that best aligns it with the source, searched from 0 to 1 UI.

## The lane on the extracted AFE: the long channel at fast

Single runs of `signoff sim signoff/lane.toml lane_long` on the extracted AFE (other
blocks schematic), each with the codes that the logic found on the model of its corner:

| Corner | Equaliser / interpolator code | Errors | Eye at the sampler input | Edge votes early / late |
|---|---|---|---|---|
| tt | 2 / 0 | 0 of 164 bits | 203 mV | |
| slow | 5 / 63 | 0 of 165 bits | 388 mV | |
| fast | 2 / 60 | 2 of 163 bits | 155 mV | 0 / 24 |

On the schematic the long channel had trained to code 4, 4 and 3. Each stage's step is
now larger, so at tt and fast the eyes of codes 2 to 7 all pass both ends of the trim
DAC's reach in the threshold search and tie, and the logic keeps the lowest (DR11,
pending as `trim_dac_range`). At fast both errors are isolated zeros between ones
(bits 87 and 181 of the pattern, samplers d0 and d2). Their input reaches -122 mV about
50 ps before the data clock's mid-rail crossing, but the characterised sampling
instant (crossing plus 35 ps) reads -76 mV on the way back up, and 75 ps after the
crossing it is -13 mV; the samplers decide one. The edge samplers vote 24 times late
and never early at the held code, so the model's interpolator code is later than
the transistor lane's eye centre for this pulse.

Attempts:
1. Boost segments of stages two to four 1.5 times the schematic's (as drawn): 2 errors
   in 163 bits, eye 155 mV, model's eye 147 mV.
2. 1.25 times, on a copy of the project: the logic again kept code 2 with interpolator
   code 60, and the lane gave 5 errors in 163 bits with a 116 mV eye (model 107 mV).
   Not kept.

The fix lies in the training rather than the AFE: a tie-break that does not fall to the
lowest code when the DAC cannot see the eye's edges, or a wider trim DAC (DR11), and a
model whose held phase matches the lane's (the edge votes at tt were already 0 / 23 on
the schematic).
