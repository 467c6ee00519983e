* Gustrel AFE: AC coupling, two CTLE stages and two VGA stages
.subckt afe inp inn outp outn ctle0 ctle1 vga0 cal vdd vss

* AC coupling
* The top plate faces the amplifier and the bottom plate the pad, where its substrate
* capacitance only adds to the pad capacitance.
XCcp ap inp cap_cmim w=52u l=13u                $ 1.0 pF, about 15x the first stage input; 13 um tall to fit a half of the drawn block
XCcn an inn cap_cmim w=52u l=13u                $ as XCcp
XRbp1 ap rbp vss rhigh w=0.5u l=37u b=0 m=1     $ with XRbp2 148 squares, tau above 150 ns with the 1 pF cap; two 37 um segments lie under the capacitor's width
XRbp2 rbp vbias vss rhigh w=0.5u l=37u b=0 m=1  $ second segment of XRbp1
XRbn1 an rbn vss rhigh w=0.5u l=37u b=0 m=1     $ as XRbp1
XRbn2 rbn vbias vss rhigh w=0.5u l=37u b=0 m=1  $ as XRbp2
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
+ units=12 load=10 cross=0.3u wtg=28u cgate=4u wfix=1u lfix=0.5u wseg=0.5u lseg=3.6u   $ 7.2 squares: 4.8 gave 5.1 dB (afe_ac, slow, schematic) before the extracted strips' mid-to-gate coupling shunted it

* VGA stages, smallest step (vga0) shared by both
Xvga1 c2p c2n v1p v1n vga0 vdd vss afe_stage
+ units=16 load=14 cross=0.6u wtg=32u cgate=5u wfix=2u lfix=0.5u wseg=1u lseg=1.35u   $ 16 units to drive the last stage; segment 1.5x the schematic's 0.9u, for the extracted coupling as in Xctle2
Xvga2 v1p v1n outp outn vga0 vdd vss afe_stage
+ units=20 load=18 cross=0.6u wtg=40u cgate=6u wfix=2u lfix=0.5u wseg=1u lseg=0.9u   $ 20 units for the sampler load; segment 1.5x the schematic's 0.6u, as in Xvga1

.ends afe
