* Gustrel AFE: AC coupling, two CTLE stages and two VGA stages
.subckt afe inp inn outp outn ctle0 ctle1 vga0 cal vdd vss

* AC coupling
* The top plate faces the amplifier and the bottom plate the pad, where its substrate
* capacitance only adds to the pad capacitance.
XCcp ap inp cap_cmim w=26u l=26u               $ 1.0 pF, about 15x the first stage input
XCcn an inn cap_cmim w=26u l=26u               $ as XCcp
XRbp ap vbias vss rhigh w=0.5u l=74u b=0 m=1   $ 148 squares, tau above 150 ns with the 1 pF cap
XRbn an vbias vss rhigh w=0.5u l=74u b=0 m=1   $ as XRbp
Xreplica vbias vdd vss afe_replica

* calibration mute
* With cal asserted the first stage's inputs are shorted behind the coupling caps, so
* every sampler sees the AFE's own output offset through its real input path.
XMci calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1       $ drives the two mute gates only
XMcp calb cal vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1         $ twice the nmos for equal edges
XMmn ap cal an vss sg13_lv_nmos w=8u l=0.13u ng=4            $ about 150 ohm with the pmos, well under the 1 pF's 1 kohm at 160 MHz
XMmp ap calb an vdd sg13_lv_pmos w=16u l=0.13u ng=8          $ carries the short where vbias leaves the nmos little overdrive

* CTLE stage 1, largest step (ctle1)
* Fourteen units, because with ten the output node capped this step near 7 dB at the slow corner.
Xctle1 ap an c1p c1n ctle1 vdd vss afe_stage
+ units=14 load=12 cross=0.3u wtg=32u cgate=6u wfix=1u lfix=0.5u wseg=0.5u lseg=5u   $ 10-square segment, 8.3 dB step (afe_ac, slow, schematic)

* CTLE stage 2, middle step (ctle0)
Xctle2 c1p c1n c2p c2n ctle0 vdd vss afe_stage
+ units=12 load=10 cross=0.3u wtg=28u cgate=4u wfix=1u lfix=0.5u wseg=0.5u lseg=2.4u   $ 4.8 squares, 5.1 dB step (afe_ac, slow, schematic)

* VGA stages, smallest step (vga0) shared by both
Xvga1 c2p c2n v1p v1n vga0 vdd vss afe_stage
+ units=16 load=14 cross=0.6u wtg=32u cgate=5u wfix=2u lfix=0.5u wseg=1u lseg=0.9u   $ 16 units to drive the last stage, half of the 2.1 dB step
Xvga2 v1p v1n outp outn vga0 vdd vss afe_stage
+ units=20 load=18 cross=0.6u wtg=40u cgate=6u wfix=2u lfix=0.5u wseg=1u lseg=0.6u   $ 20 units for the sampler load, other half of the step

* estimated wires between stages
XW1p c1p vss cparasitic c=5f   $ short run to the next stage
XW1n c1n vss cparasitic c=5f   $ as XW1p
XW2p c2p vss cparasitic c=5f   $ as XW1p
XW2n c2n vss cparasitic c=5f   $ as XW1p
XW3p v1p vss cparasitic c=5f   $ as XW1p
XW3n v1n vss cparasitic c=5f   $ as XW1p
.ends afe
