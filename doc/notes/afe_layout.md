# afe: the drawn block and what its extraction changed

`layout/afe.py` draws the AFE with gdstk and `make layout` writes `build/gds/afe.gds`
(generated, never committed). Every device size comes from `circuits/afe/*.sp`: the
stages' instance parameters, the slices', the loop's and the replica's devices, the
first stage's calibration switches, the cal and code inverters, the coupling capacitors
and the bias rhigh, so a retuned `lflat`, loop resistor or XP3 is drawn as written. The
script checks that the slices, the flat-load resistors, the switches and the loop's pmos
still fit their rows and stops with a message when they do not. `signoff run
signoff/afe.toml` runs the kit's KLayout DRC deck, Magic's extraction with netgen's
match, the block bench `afe_boost` at tt, slow and fast on the extracted netlist, and
the layout fault. The deck takes the wide-line spaces (M1.e, M1.f, Mn.e, Mn.f) as a
separation between a metal and its wide part, where the wide line's own edge shields
the gap, so it passes two wide lines side by side at any space; `layout/wide_space.py`
measures these rules on the metal alone, and `tests/test_wide_space.py` runs it on the
drawn block. `signoff/lane.toml`
gives `afe` its `layout` key, so every lane bench simulates the extracted block.

## Floorplan

The block is 188.3 x 55.5 um as the script prints it (the outline of its substrate tie
ring), 10,467 um2 in `afe.area_um2` of `signoff run signoff/afe.toml`. Signal flows
left to right through four columns:

| Column | x (um) | Contents |
|---|---|---|
| Pads' side | 0 to 56.0 | the coupling capacitors (MIM, 52 x 13 um, bottom plate to the pad) and the two rhigh pairs between them on the centre line |
| Input column | 56.0 to 69.9 | the seven code inverters in the bottom half and the cal inverter in the top half, all in vdd wells, then the cal and calb lines across the centre |
| Stages | 69.9 to 149.1 | the four stages, 18.8 to 20.8 um each, each with its own slices; the first also holds the four calibration switches |
| Loop | 149.9 to 188.3 | replica, reference, amplifier, start-up, follower and pass device under the three loop capacitors |

The top half carries the track of ap (ap, c1n, c2p, v1n, outp) and the bottom half is
its mirror image, so the p and n sides see the same wiring. Only the cross-coupled
inverters' gate lines, the code lines, cal and calb cross the centre. From the centre
outwards a half holds:

| u (um) | What |
|---|---|
| 0 to 3.3 | code bus on Metal4: eq1 to eq7, their inverses, vbias and vdd, 0.42 um pitch |
| 0.41 to 1.41, 2.23 to 3.23 | two rows of rppd for the flat loads' gate resistors |
| 3.7 to 4.9 | vss rail, Metal1 and Metal2 over a substrate tie |
| 5.7 to 11.7 | nmos row, tall enough for a slice's 6 um switch finger; the stages' 1 um fingers sit at its top |
| 11.7 to 14.7 | gap: gate bars, the slices' gate heads, track A at 13.2 and, up to the first stage's switches, calb and cal over the gate bars |
| 14.7 to 23.7 | pmos row in the vnw well, for a slice's 9 um finger |
| 24.2 to 25.4 | vafe rail |
| 25.75 to 26.25 | vnw tie |
| 26.75 to 27.75 | substrate tie ring |

A stage column holds, left to right, the gm inverter with its input jumper, the output
join, the two cross-coupling lines, the cross-coupled inverter, the flat load with its
gate line and then its slices. Its output is two Metal2 straps over the drains, one in
each row, and track A leaves from the last slice to the next stage's input, so an
output node spans one column. The flat load's gate resistor (36 um for the CTLE stages)
is longer than a column. It starts under its own stage's output and runs on under the
next stage, which is why there are two rows: the first and third stages use one, the
second and fourth the other. The gate line comes back over the resistor to the load,
and the 2 x 2 um gate capacitor sits over the nmos row beside it.

In the first stage the gm inverters reach the output through the calibration switches,
which sit between the gm inverter and the output join. They carry the stage's whole
signal current, and any wire or junction on their nets costs boost at 1.6 GHz, so their
strips and straps are kept short. The nmos switch (XMsn1, three 1 um fingers) continues
the gm nmos's Activ from its last drain strip, and the pmos switch (XMsp1, three 3 um
fingers) does the same in the vnw well. An m net (m1n and m1p in the top half, m2n and
m2p in the bottom) is then the gm inverter's four drain strips, the switch's middle
strip and one Metal2 strap, 0.65 um outside the output strap so that the two straps'
via pads keep M2.b on a 1 um finger. The output strap starts at the switch and takes
only its two other strips, so c1n and c1p never reach the gm inverter. The switches' gate bars face the
gap beside the gm inverter's bars, 0.21 um away (Gat.b is 0.18 um), and calb runs to
the nmos bar and cal to the pmos bar on Metal2. The Activ is shared only where the
finger widths match and the gm inverter has an odd finger count, as it has at 14 units.
Otherwise the switch starts 0.3 um after the gm inverter. The script stops if either
device has fingers under 0.9 um, where the m strap would miss the strips.

The input column holds the seven code inverters in the bottom half at a 1.65 um pitch,
each with its input line from its pin at the bottom edge to the bus and its output line
to the bus. The cal inverter sits in the top half over the last of them, under the cal
pin. Its lines stay in the top half, clear of the code lines, which end at the bus.
calb and cal cross the centre on Metal3 just after the column's vdd line and run on
Metal2 along the first stage's nmos and pmos gate bars to the switches of both halves.
In the top half the Metal2 starts at the inverter itself.

A slice is one Activ per row, 2.42 um wide, with four single fingers: switch, diode,
peaking device, switch. Diode and peaking device share the output strip in the middle.
In the nmos row they are 3 um wide against the switches' 6 um, so the Activ steps down
inside the two switch drain strips, 0.08 um clear of the inner gates (Gat.d), and those
strips are contacted only along the 3 um part. The pmos row is one 9 um rectangle.
The diode's and the peaking device's gates run straight across the gap from nmos to
pmos. The switches' gates cannot, because the nmos takes selb on the left and sel on
the right while the pmos takes them the other way round. So each switch gate ends in
its own head in the gap, and the code lines cross over there, sel on Metal3 and selb
on Metal4. The slice's rhigh stands beside its stack, from the peaking gate's contact
under the nmos up to the pmos output strip. Its bulk is the substrate, so the vnw well
and the pmos rows' pSD leave a notch around it. A slice takes 4.52 um of the column.

The cross-coupled nmos of the CTLE stages is 0.15 um wide, too narrow to enclose a
contact. It is drawn as a dogbone: each strip widens to 0.3 um on the side away from the
gate bar, 0.08 um from the gate, with its contact moved 0.04 um outwards to keep Cnt.f.
The script draws any single finger under 0.3 um this way and stops on a narrow
multi-finger device.

The stages with the pmos switches, the replica and the follower sit in vnw wells; the
cal and code inverters and the loop's own pmos sit in vdd wells, at least 1.8 um away
(NW.b1). Each half's vnw well has its own tie, and the two ties, like the two vafe
rails, are joined at the loop column's far side.

In the loop column the top half holds the replica in the stages' vnw well, then the
loop's nmos row, a channel with one Metal2 track for each of n1, kick, p1, n4, vctl and
err, and the loop's pmos row. Their vdd rail runs under the vafe rail, which goes on
over the column. The bottom half holds the follower in the vnw well and the pass device
(sixteen 10 um fingers) in its own vdd well. The 30 x 30 um decoupling capacitor lies
over the bottom half and the centre, the compensation capacitor and the replica's
capacitor over the top half, and XRz and XRs use the rppd rows.

| Port | Layer | Place |
|---|---|---|
| inp, inn | Metal5 | bottom plates of the coupling capacitors |
| outp, outn | Metal3 | top and bottom edges after the last stage |
| eq1 to eq7 | Metal3 | bottom edge of the input column |
| cal | Metal3 | top edge of the input column |
| vdd | Metal2 | the loop's bottom vdd rail, where the pass device draws its current |
| vss, vafe | Metal2 | top vss and vafe rails at the first stage |
| vnw | Metal1 | top vnw tie at the first stage |
| vbias, vctl, vpg | Metal3 | their lines in the loop column; vctl and vpg are not joined inside the block |

## Supply current

The kit's tech LEF (`sg13g2_tech.lef`) allows an average DC current of 1 mA per um of
Metal1, 2 mA per um of Metal2 to Metal4 and 0.4 mA per via cut. The extracted block draws
1.84 mA at tt and 2.14 mA at fast (`afe_boost` in `signoff run signoff/afe.toml`,
2.21 mW at 1.2 V and 2.69 mW at 1.26 V), nearly all of it through the pass device.
A strip of the pass device carries about a quarter of a mA, more than its 0.21 um of Metal1 takes, so every strip has Metal2 over it
with a column of vias. The sources' Metal2 runs out to the vdd rail and the drains' ends under
a Metal3 collector. Two 0.8 um risers take vafe to a 0.8 um Metal4 line, which feeds
the bottom vafe rail through a 12-cut stack and the top rail through a 0.8 um Metal3
riser, each with at least four cuts at every change of layer. The rails are 1.2 um of
Metal1 and Metal2 (3.6 mA). The code lines, vbias and the input column's vdd carry only
gate and leakage current, so 0.21 um bus lines serve them.

## Failures found while drawing

1. **Cross-coupled pmos gate open** (found by DRC). The single-finger pmos's gate bar
   stopped 0.2 um short of the jumper to the nmos gate. It showed up as a Metal1 stub
   under the minimum area (M1.d). Fix: the pmos bar reaches over the jumper as the nmos
   bar does.
2. **DRC of the first stage chain: five more rules.** The stages' vnw tie began 1.56 um
   from the input column's vdd well (NW.b1), so it now starts inside the first gm
   inverter's well edge. The vss rail's substrate tie came 0.22 um from the rhigh
   implants (pSD.b), so the tie is 0.6 um tall. The last rhigh's salicide block touched
   the next stage's input gate bars (Sal.d), so a column ends 0.3 um later. A bus line
   with a single tap fell under the minimum area (M4.d), so lines run 0.4 um past their
   outer taps. On the fourth stage the short resistor's gate line return made a notch
   between two via pads (M2.b), so the return is as wide as the pads.
3. **The loop's channel** (M2.b, M3.b, V1.c1). The lowest track's via pads came 0.19 um
   from the gate bars' pads, and lines of different nets met end to end. The tracks
   now start 1.15 um above the nmos tops at 0.56 um pitch, and the script stops and
   names both nets when two of its vertical lines come within 0.6 um side by side or
   0.21 um end to end. Gate bars that ended at their via now reach further past it.
4. **LVS: outn shorted to vafe.** The Metal3 line from the pass device to the bottom
   vafe rail started left of the loop column and ran over the outn line. vafe now runs
   on Metal4 there.
5. **LVS: two vnw nets and two vafe nets.** Each half's vnw well has its own tie, and
   the vafe rails met only through the pass device's side. Both pairs are now joined at
   the loop column's far side.
6. **LVS: an open follower drain.** The schematic went to four fingers for XPs (16 um)
   while the column was drawn, and the second drain strip was left open. A strap now
   collects every drain strip, whatever the finger count.
7. **DRC at the right edge** (NW.f, NW.c). The loop's vdd well reached the ring, so the
   ring moved out.
8. **Current density.** The first pass device had bare Metal1 strips and single-cut vias
   on its vafe path. It is now drawn as described under Supply current.
9. **The loop's channel after XMs went to one finger.** XMs shrank from two 2 um fingers
   to one, the start-up devices moved 0.5 um left, and the script stopped because XSu2's
   n1 line came 0.37 um from XRz's vctl line. XSu2 now starts no closer than 1.18 um to
   that line, so the rest of the column keeps its place.
10. **M5.f between the loop's capacitors** (found by a run of the wide-line rules,
    which the deck does not measure between two wide lines). XCc's bottom plate (16.2 um
    wide, on ccz) ran 0.25 um from XCd's and XCr's vss plate (11.2 to 31.2 um wide) over
    16.2 um, where M5.f asks 0.6 um. XCr and XCc now start 1.8 um above XCd's top, not
    1.45, so the plates stand 0.6 um apart; the landings and the vias to XRz move with
    them.

## What the extraction changed

Boost at 1.6 GHz on the AFE alone with 100 fF per output (`afe_boost`; schematic from
`signoff sim signoff/afe.toml afe_boost --schematic`, extracted from `signoff run
signoff/afe.toml`):

| Corner | Code 0, schematic | Code 0, extracted | Code 7, schematic | Code 7, extracted |
|---|---|---|---|---|
| tt | 0.60 dB | 0.36 dB | 16.00 dB | 15.82 dB |
| slow | -1.05 dB | -1.63 dB | 12.62 dB | 11.97 dB |
| fast | 1.47 dB | 1.50 dB | 18.18 dB | 18.44 dB |

The extraction costs 0.65 dB of code 7 at slow, and `afe_boost_code7` keeps 0.97 dB
over its 11 dB. The same two runs on b6984fa, with the mute in place of the switches,
gave 12.87 dB on the schematic and 12.02 dB extracted at slow. The switches cost
0.25 dB in the schematic, and the extraction now takes 0.21 dB less than it did.

The extraction finds 986 fF of wiring (`afe.wiring_fF` in the CI run on 56fbc8b). Each stage output carries 25
to 31 fF of it, of which 5.2 to 7.7 fF couple to vss, 1.2 to 4.9 fF to vafe (7.5 to
7.7 fF on outp and outn) and about 4 fF to the other side of its stage, mostly along the
two cross-coupling lines. The flat loads' gates carry 6.5 to 8.3 fF and the slices'
peaking gates 1.9 fF. Capacitance on those gate nodes raises the peaking, which is why
the outputs' wiring costs less than it would alone. On the previous sizing at slow,
4 fF added to every stage output took code 7 from 13.92 to 13.55 dB, 4 fF on every
flat-load gate raised it to 14.46 dB and 3 fF on every peaking gate to 14.99 dB (one
change at a time, in a copy of the project). That was not repeated on the present
sizing.

c1n and c1p are the lightest outputs. They carry 25.8 and 25.1 fF of wiring and
14.0 um2 of junction each, against 28.0 and 27.3 fF and 17.0 um2 in Magic's extraction
of the layout with the mute (`signoff extract signoff/afe.toml afe` on b6984fa). The
switches add no wiring to them, because the output strap is 2 um shorter and two switch
strips replace the gm inverter's four drain strips. Their coupling to vafe fell from
4.0 to 1.2 fF with those strips. The m nets carry 2.6 fF (m1n, m2n) and 5.0 fF (m1p,
m2p), mostly to vss and vafe beside the gm sources, and 0.7 and 1.4 fF of that couple
to c1n or c1p, which the closed switches join them to. ap and an lost the mute's drains
and carry 13.4 and 14.4 fF of wiring, against 19.8 and 22.1 fF with the mute. an
carries 1 fF more because the code lines cross its track and the first of them runs
beside its riser.

The lane benches (`afe_ac` with the eight real samplers, `afe_loop`, `lane_long`,
`lane_short`, `model`) have not been run on this block yet.

The extracted netlist holds 373 transistors, one for each finger of the schematic, 28
resistors and 13 capacitors. netgen matches 256 devices once parallel fingers are
merged, 124 nets and 19 ports.
