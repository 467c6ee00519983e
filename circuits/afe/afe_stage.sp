* Pseudo-differential inverter stage with switched active-inductor loads
.subckt afe_stage inp inn outp outn boost vdd vss
+ units=10 load=8 cross=0.3u wtg=24u cgate=4u wfix=1u lfix=0.5u wseg=0.5u lseg=4u

* gm inverters
XMn1 outn inp vss vss sg13_lv_nmos w={units*1u} l=0.13u ng={units/2}     $ unit 1u/1.5u: 19 uA at gm/ID 10.4 n, 9.2 p (sizing/tables, tt)
XMp1 outn inp vdd vdd sg13_lv_pmos w={units*1.5u} l=0.13u ng={units/2}   $ p/n 1.5 puts the trip point at vdd/2
XMn2 outp inn vss vss sg13_lv_nmos w={units*1u} l=0.13u ng={units/2}     $ as XMn1
XMp2 outp inn vdd vdd sg13_lv_pmos w={units*1.5u} l=0.13u ng={units/2}   $ as XMp1

* cross-coupled common-mode inverters
* These stay far smaller than the loads. Their negative differential conductance must be
* below 1/R of the gate resistor at the highest boost, or the load turns active and rings.
XMn3 outn outp vss vss sg13_lv_nmos w={cross} l=0.13u ng=1     $ gm below 1/R at the fast corner
XMp3 outn outp vdd vdd sg13_lv_pmos w={cross*1.5} l=0.13u ng=1 $ same ratio, same trip point
XMn4 outp outn vss vss sg13_lv_nmos w={cross} l=0.13u ng=1     $ as XMn3
XMp4 outp outn vdd vdd sg13_lv_pmos w={cross*1.5} l=0.13u ng=1 $ as XMp3

* active-inductor load, negative side
XMn5 outn gaten vss vss sg13_lv_nmos w={load*1u} l=0.13u ng={load/2}     $ two units fewer than the gm inverter, 1.2 dB low-frequency gain overall (afe_ac, tt, schematic)
XMp5 outn gaten vdd vdd sg13_lv_pmos w={load*1.5u} l=0.13u ng={load/2}   $ same ratio, output rests at the trip point
XRf5 outn midn vss rppd w={wfix} l={lfix} b=0 m=1                        $ low-boost resistance, keeps the lowest code flat
XRs5 midn gaten vss rppd w={wseg} l={lseg} b=0 m=1                       $ boost segment, sets the step of this stage
XTn5 midn boostb gaten vss sg13_lv_nmos w={wtg} l=0.13u ng=8             $ wide, only 0.6 V of gate drive at the trip point
XTp5 midn boost gaten vdd sg13_lv_pmos w={wtg} l=0.13u ng=8              $ pmos half of the same switch
XCg5 gaten vss cap_cmim w={cgate} l={cgate}                              $ pulls the load zero below 1.6 GHz

* active-inductor load, positive side
XMn6 outp gatep vss vss sg13_lv_nmos w={load*1u} l=0.13u ng={load/2}     $ as XMn5
XMp6 outp gatep vdd vdd sg13_lv_pmos w={load*1.5u} l=0.13u ng={load/2}   $ as XMp5
XRf6 outp midp vss rppd w={wfix} l={lfix} b=0 m=1                        $ as XRf5
XRs6 midp gatep vss rppd w={wseg} l={lseg} b=0 m=1                       $ as XRs5
XTn6 midp boostb gatep vss sg13_lv_nmos w={wtg} l=0.13u ng=8             $ as XTn5
XTp6 midp boost gatep vdd sg13_lv_pmos w={wtg} l=0.13u ng=8              $ as XTp5
XCg6 gatep vss cap_cmim w={cgate} l={cgate}                              $ as XCg5

* code inverse
XMn7 boostb boost vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ static level, small
XMp7 boostb boost vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     $ static level, small
.ends afe_stage
