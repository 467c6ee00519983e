* Rising-edge C2MOS flop with static outputs
.subckt pi_dff d ck ckb q qb vdd vss wq=0.3u wqb=0.3u

* master, open while ck is low
XM1 m1 d vdd vdd sg13_lv_pmos w=0.4u l=0.13u     $ minimum stack, one gate load
XM2 master ck m1 vdd sg13_lv_pmos w=0.4u l=0.13u  $ minimum stack
XM3 master ckb m2 vss sg13_lv_nmos w=0.3u l=0.13u $ minimum stack
XM4 m2 d vss vss sg13_lv_nmos w=0.3u l=0.13u      $ minimum stack

* slave, open while ck is high
XM5 s1 master vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ minimum stack
XM6 slave ckb s1 vdd sg13_lv_pmos w=0.4u l=0.13u  $ minimum stack
XM7 slave ck s2 vss sg13_lv_nmos w=0.3u l=0.13u   $ minimum stack
XM8 s2 master vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum stack

* The slave node only ever drives this inverter and holds for half a period at most.
* Every register clock comes from the input pins, so the flops clock from the first
* edge on and a mid-rail start is overwritten there; no keeper is needed.
XIqb slave qb vdd vss pi_inv wn={wqb} wp={2*wqb}  $ two slice gates by default
XIq qb q vdd vss pi_inv wn={wq} wp={2*wq}        $ two slice gates by default
.ends pi_dff
