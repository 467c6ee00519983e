* C2MOS latch, y = not d while en is high
.subckt pi_latch d en enb y vdd vss
* It drives one inverter and holds for three quarters of a period at most.
XM1 m1 d vdd vdd sg13_lv_pmos w=0.4u l=0.13u      $ minimum stack, as in pi_dff
XM2 y enb m1 vdd sg13_lv_pmos w=0.4u l=0.13u      $ minimum stack
XM3 y en m2 vss sg13_lv_nmos w=0.3u l=0.13u       $ minimum stack
XM4 m2 d vss vss sg13_lv_nmos w=0.3u l=0.13u      $ minimum stack
.ends pi_latch
