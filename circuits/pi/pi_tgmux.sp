* Transmission-gate mux, y = b when s is high
.subckt pi_tgmux a b s sb y vdd vss
XMna y sb a vss sg13_lv_nmos w=0.4u l=0.13u   $ low resistance against a few fF
XMpa y s a vdd sg13_lv_pmos w=0.8u l=0.13u    $ matches the nmos conductance
XMnb y s b vss sg13_lv_nmos w=0.4u l=0.13u    $ same as the a side
XMpb y sb b vdd sg13_lv_pmos w=0.8u l=0.13u   $ same as the a side
.ends pi_tgmux
