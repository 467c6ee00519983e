* Two-input NOR
.subckt pi_nor2 a b y vdd vss
XMna y a vss vss sg13_lv_nmos w=0.3u l=0.13u   $ unit pull-down
XMnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u   $ unit pull-down
XMpa p1 a vdd vdd sg13_lv_pmos w=1.2u l=0.13u  $ two in series, twice the unit pmos
XMpb y b p1 vdd sg13_lv_pmos w=1.2u l=0.13u    $ two in series, twice the unit pmos
.ends pi_nor2
