* Inverter, sized per instance
.subckt pi_inv a y vdd vss wn=0.5u wp=1u l=0.13u
XMn y a vss vss sg13_lv_nmos w={wn} l={l}   $ width from the instance
XMp y a vdd vdd sg13_lv_pmos w={wp} l={l}   $ twice the nmos for a mid-rail trip
.ends pi_inv
