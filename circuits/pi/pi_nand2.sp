* Two-input NAND
.subckt pi_nand2 a b y vdd vss
XMna y a mid vss sg13_lv_nmos w=0.6u l=0.13u   $ stacked, twice the unit
XMnb mid b vss vss sg13_lv_nmos w=0.6u l=0.13u  $ stacked, twice the unit
XMpa y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u    $ unit pull-up
XMpb y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u    $ unit pull-up
.ends pi_nand2
