* Gustrel AFE: AC coupling, two CTLE stages and two VGA stages on a held rail
.subckt afe inp inn outp outn eq1 eq2 eq3 eq4 eq5 eq6 eq7 cal vctl vpg vafe vnw vbias vdd vss

* AC coupling
* The top plate faces the amplifier and the bottom plate the pad, where its substrate
* capacitance only adds to the pad capacitance.
XCcp ap inp cap_cmim w=52u l=13u                $ 1.0 pF, about 15x the first stage input; 13 um tall to fit a half of the drawn block
XCcn an inn cap_cmim w=52u l=13u                $ as XCcp
XRbp1 ap rbp vss rhigh w=0.5u l=37u b=0 m=1     $ with XRbp2 148 squares, tau above 150 ns with the 1 pF cap; two 37 um segments lie under the capacitor's width
XRbp2 rbp vbias vss rhigh w=0.5u l=37u b=0 m=1  $ second segment of XRbp1
XRbn1 an rbn vss rhigh w=0.5u l=37u b=0 m=1     $ as XRbp1
XRbn2 rbn vbias vss rhigh w=0.5u l=37u b=0 m=1  $ as XRbp2
Xreplica vbias vafe vnw vss afe_replica

* rail loop
* vctl and vpg are joined outside the block, so that a bench can open the loop there.
Xloop vbias vctl vpg vafe vnw vdd vss afe_loop

* stages
Xctle1 ap an c1p c1n m1n m1p m2n m2p vafe vnw vss afe_stage units=14 flat=2 cross=0.3u lflat=36u
Xctle2 c1p c1n c2p c2n c2n c2n c2p c2p vafe vnw vss afe_stage units=12 flat=2 cross=0.3u lflat=36u
Xvga1 c2p c2n v1p v1n v1n v1n v1p v1p vafe vnw vss afe_stage units=16 flat=4 cross=0.6u lflat=24u
Xvga2 v1p v1n outp outn outn outn outp outp vafe vnw vss afe_stage units=20 flat=14 cross=0.6u lflat=10u

* calibration mute
* With cal asserted the first stage's gm inverters are cut from its outputs, whose loads
* hold them at the trip point, so the samplers see the offset of every stage behind
* those inverters and none of the data. A switch across the inputs or in series with
* them would sit at mid-supply, where no size of it works against the coupling caps'
* 100 ohm at 1.6 GHz at ss and -40 C. In the drains each switch is on its own rail's
* side and in series with a saturated device.
XMci calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1       $ drives the two nmos switch gates only
XMcp calb cal vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1         $ twice the nmos for equal edges
XMsn1 c1n calb m1n vss sg13_lv_nmos w=3u l=0.13u ng=3        $ six units of the gm's 0.5u: drops 0.2 V at slow, costs 0.25 dB at code 7 (afe_ac, schematic)
XMsp1 c1n cal m1p vnw sg13_lv_pmos w=9u l=0.13u ng=3         $ six units of 1.5u, as XMsn1
XMsn2 c1p calb m2n vss sg13_lv_nmos w=3u l=0.13u ng=3        $ as XMsn1
XMsp2 c1p cal m2p vnw sg13_lv_pmos w=9u l=0.13u ng=3         $ as XMsp1

* boost segments
* Segment k is one slice pair, steered by eq_k. The segments go round the stages, so
* each stage takes its first slice before any takes a second and every code adds
* nearly the same boost (1.7 to 2.1 dB, afe_ac, schematic).
Xs1p c1n eq1 eq1b vafe vnw vss afe_slice units=6
Xs1n c1p eq1 eq1b vafe vnw vss afe_slice units=6
Xs2p c2n eq2 eq2b vafe vnw vss afe_slice units=6
Xs2n c2p eq2 eq2b vafe vnw vss afe_slice units=6
Xs3p v1n eq3 eq3b vafe vnw vss afe_slice units=6
Xs3n v1p eq3 eq3b vafe vnw vss afe_slice units=6
Xs4p outp eq4 eq4b vafe vnw vss afe_slice units=6
Xs4n outn eq4 eq4b vafe vnw vss afe_slice units=6
Xs5p c1n eq5 eq5b vafe vnw vss afe_slice units=6
Xs5n c1p eq5 eq5b vafe vnw vss afe_slice units=6
Xs6p c2n eq6 eq6b vafe vnw vss afe_slice units=6
Xs6n c2p eq6 eq6b vafe vnw vss afe_slice units=6
Xs7p v1n eq7 eq7b vafe vnw vss afe_slice units=6
Xs7n v1p eq7 eq7b vafe vnw vss afe_slice units=6

* code inverses
XMi1n eq1b eq1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMi1p eq1b eq1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMi2n eq2b eq2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMi2p eq2b eq2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMi3n eq3b eq3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMi3p eq3b eq3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMi4n eq4b eq4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMi4p eq4b eq4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMi5n eq5b eq5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMi5p eq5b eq5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMi6n eq6b eq6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMi6p eq6b eq6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMi7n eq7b eq7 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMi7p eq7b eq7 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends afe
