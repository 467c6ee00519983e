* Rail loop of the AFE: constant-gm reference, error amplifier, pass device and n-well follower
.subckt afe_loop vbias vctl vpg vafe vnw vdd vss

* constant-gm reference
* K = 4 on short devices like the stages'. Wide, so that they sit near the stages'
* current density and their current rises with heat as the stages need.
XM1 n1 n1 vss vss sg13_lv_nmos w=6u l=0.13u ng=3
XM2 p1 n1 s2 vss sg13_lv_nmos w=24u l=0.13u ng=12
XRs s2 vss vss rppd w=1u l=7u b=0 m=1                        $ sets the stages' current, 7 to 9 uA a unit
XP1 n1 p1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1                 $ long for matching and output resistance
XP2 p1 p1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1

* start-up
* The reference also rests at zero current. While n1 is low, kick stays high and pulls
* p1 down; once n1 conducts, XSu2 takes kick low again.
XSu1 kick vss vdd vdd sg13_lv_pmos w=0.3u l=8u ng=1           $ weak pull-up, well under 1 uA
XSu2 kick n1 vss vss sg13_lv_nmos w=1u l=0.5u ng=1
XSu3 p1 kick n1 vss sg13_lv_nmos w=0.5u l=0.5u ng=1

* sense
* XMs copies the replica's nmos at twice its width, against 0.85 of the reference current.
XMs err vbias vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XP3 err p1 vdd vdd sg13_lv_pmos w=3.4u l=1u ng=1                $ 0.85 of the reference, 18 mV of room left at ss, 1.14 V, -40 C

* second stage
XP4 vctl err vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
XN4 vctl n4 vss vss sg13_lv_nmos w=2u l=1u ng=1
XN4d n4 n4 vss vss sg13_lv_nmos w=2u l=1u ng=1
XP5 n4 p1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1

* compensation
* The series resistor moves the Miller zero into the left half plane: without it the
* loop kept 9 degrees of margin at tt.
XCc err ccz cap_cmim w=15u l=15u                              $ 340 fF
XRz ccz vctl vss rppd w=1u l=28u b=0 m=1                      $ 7.3 kohm

* pass device and rail decoupling
XPpass vafe vpg vdd vdd sg13_lv_pmos w=160u l=0.13u ng=16      $ 27 mV dropped fully on at ss, 1.14 V, -40 C
XCd vafe vss cap_cmim w=30u l=30u                             $ 1.35 pF

* n-well follower
* The stages' n-wells sit one source-gate drop above the pass gate, so the loop
* forward-biases the pmos wells once the pass device runs out of drive.
XPs vss vpg vnw vnw sg13_lv_pmos w=16u l=0.13u ng=4
XPu vnw p1 vdd vdd sg13_lv_pmos w=1u l=1u ng=1                $ about a quarter of the reference current
.ends afe_loop
