* Two-input NAND
.subckt pi_nand2 a b y vdd vss
XMna y a n1 vss sg13_lv_nmos w=0.6u l=0.13u   $ two in series, twice the unit nmos
XMnb n1 b vss vss sg13_lv_nmos w=0.6u l=0.13u  $ two in series, twice the unit nmos
XMpa y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u   $ one latch input, no speed needed
XMpb y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u   $ one latch input, no speed needed
.ends pi_nand2
