* Pseudo-differential inverter stage on the regulated rail, flat part of its load
.subckt afe_stage inp inn outp outn dn1 dp1 dn2 dp2 vafe vnw vss
+ units=14 flat=2 cross=0.3u lflat=30u

* gm inverters
* Their drains are ports: the first stage reaches its outputs through the calibration
* switches, and every other stage ties them to its outputs.
XMn1 dn1 inp vss vss sg13_lv_nmos w={units*0.5u} l=0.13u ng={units/2}     $ unit 0.5u/1.5u: the narrow nmos lifts the output common mode by 55 mV
XMp1 dp1 inp vafe vnw sg13_lv_pmos w={units*1.5u} l=0.13u ng={units/2}  $ the loop sets the unit's current, 6 to 9 uA
XMn2 dn2 inn vss vss sg13_lv_nmos w={units*0.5u} l=0.13u ng={units/2}     $ as XMn1
XMp2 dp2 inn vafe vnw sg13_lv_pmos w={units*1.5u} l=0.13u ng={units/2}  $ as XMp1

* cross-coupled common-mode inverters
* Their negative differential conductance must stay below the loads' at the highest
* boost, or the stage rings.
XMn3 outn outp vss vss sg13_lv_nmos w={cross/2} l=0.13u ng=1
XMp3 outn outp vafe vnw sg13_lv_pmos w={cross*1.5} l=0.13u ng=1
XMn4 outp outn vss vss sg13_lv_nmos w={cross/2} l=0.13u ng=1
XMp4 outp outn vafe vnw sg13_lv_pmos w={cross*1.5} l=0.13u ng=1

* flat load, mildly peaked
XMn5 outn gaten vss vss sg13_lv_nmos w={flat*0.5u} l=0.13u ng={max(1,flat/2)}     $ the load part that no code moves
XMp5 outn gaten vafe vnw sg13_lv_pmos w={flat*1.5u} l=0.13u ng={max(1,flat/2)}  $ same unit, output rests at the trip point
XRf5 outn gaten vss rppd w=1u l={lflat} b=0 m=1                                  $ sets code 0 near 1 dB (afe_ac, schematic)
XCf5 gaten vss cap_cmim w=2u l=2u                                                $ 6 fF, steadies the gate against the wiring
XMn6 outp gatep vss vss sg13_lv_nmos w={flat*0.5u} l=0.13u ng={max(1,flat/2)}     $ as XMn5
XMp6 outp gatep vafe vnw sg13_lv_pmos w={flat*1.5u} l=0.13u ng={max(1,flat/2)}  $ as XMp5
XRf6 outp gatep vss rppd w=1u l={lflat} b=0 m=1                                  $ as XRf5
XCf6 gatep vss cap_cmim w=2u l=2u                                                $ as XCf5
.ends afe_stage
