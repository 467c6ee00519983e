* Inverter, sized at each instance
.subckt dmx_inv in out vdd vss wn=0.5u wp=1u
XMn out in vss vss sg13_lv_nmos w={wn} l=0.13u   $ set by the instance
XMp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u   $ set by the instance
.ends dmx_inv
