Gustrel sizing: inverter delay and input capacitance, P/N 1.5, 2 and 3
.include corner.inc

.subckt inv_unit in out vdd vss ratio=2
XMn out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMp out in vdd vdd sg13_lv_pmos w={ratio*1u} l=0.13u ng=1
.ends inv_unit

* A shaper drives the device under test through a sense source, the device drives `fanout`
* copies, and those copies drive their own fanout, so the input edge and the load both look like
* the middle of a long chain.
.subckt inv_fo1 in drive gate out vdd vss ratio=2
Xshape in drive vdd vss inv_unit ratio={ratio}
Xdut gate out vdd vss inv_unit ratio={ratio}
Xload out next vdd vss inv_unit ratio={ratio}
Xnext next last vdd vss inv_unit ratio={ratio}
.ends inv_fo1

.subckt inv_fo4 in drive gate out vdd vss ratio=2
Xshape in drive vdd vss inv_unit ratio={ratio}
Xdummy drive dummy vdd vss inv_unit ratio={ratio} m=3
Xdut gate out vdd vss inv_unit ratio={ratio}
Xload out next vdd vss inv_unit ratio={ratio} m=4
Xnext next last vdd vss inv_unit ratio={ratio} m=16
.ends inv_fo4

Vdd vdd 0 {vdd}
Vin in 0 PULSE(0 {vdd} 0.2n 60p 60p 0.94n 2n)

* fanout 1
X15f1 in d15f1 g15f1 o15f1 vdd 0 inv_fo1 ratio=1.5
V15f1 d15f1 g15f1 0
X20f1 in d20f1 g20f1 o20f1 vdd 0 inv_fo1 ratio=2
V20f1 d20f1 g20f1 0
X30f1 in d30f1 g30f1 o30f1 vdd 0 inv_fo1 ratio=3
V30f1 d30f1 g30f1 0

* fanout 4
X15f4 in d15f4 g15f4 o15f4 vdd 0 inv_fo4 ratio=1.5
V15f4 d15f4 g15f4 0
X20f4 in d20f4 g20f4 o20f4 vdd 0 inv_fo4 ratio=2
V20f4 d20f4 g20f4 0
X30f4 in d30f4 g30f4 o30f4 vdd 0 inv_fo4 ratio=3
V30f4 d30f4 g30f4 0

.tran 1p 4.6n

* output fall follows the second input rise, output rise the second input fall
.meas tran fall_15f1 trig v(g15f1) val={vdd/2} rise=2 targ v(o15f1) val={vdd/2} fall=2
.meas tran rise_15f1 trig v(g15f1) val={vdd/2} fall=2 targ v(o15f1) val={vdd/2} rise=2
.meas tran fall_20f1 trig v(g20f1) val={vdd/2} rise=2 targ v(o20f1) val={vdd/2} fall=2
.meas tran rise_20f1 trig v(g20f1) val={vdd/2} fall=2 targ v(o20f1) val={vdd/2} rise=2
.meas tran fall_30f1 trig v(g30f1) val={vdd/2} rise=2 targ v(o30f1) val={vdd/2} fall=2
.meas tran rise_30f1 trig v(g30f1) val={vdd/2} fall=2 targ v(o30f1) val={vdd/2} rise=2
.meas tran fall_15f4 trig v(g15f4) val={vdd/2} rise=2 targ v(o15f4) val={vdd/2} fall=2
.meas tran rise_15f4 trig v(g15f4) val={vdd/2} fall=2 targ v(o15f4) val={vdd/2} rise=2
.meas tran fall_20f4 trig v(g20f4) val={vdd/2} rise=2 targ v(o20f4) val={vdd/2} fall=2
.meas tran rise_20f4 trig v(g20f4) val={vdd/2} fall=2 targ v(o20f4) val={vdd/2} rise=2
.meas tran fall_30f4 trig v(g30f4) val={vdd/2} rise=2 targ v(o30f4) val={vdd/2} fall=2
.meas tran rise_30f4 trig v(g30f4) val={vdd/2} fall=2 targ v(o30f4) val={vdd/2} rise=2

* gate charge over one full input rise, loaded as in the chain (Miller charge included)
.meas tran charge_15f1 integ i(V15f1) from=3.0n to=4.1n
.meas tran charge_20f1 integ i(V20f1) from=3.0n to=4.1n
.meas tran charge_30f1 integ i(V30f1) from=3.0n to=4.1n
.meas tran charge_15f4 integ i(V15f4) from=3.0n to=4.1n
.meas tran charge_20f4 integ i(V20f4) from=3.0n to=4.1n
.meas tran charge_30f4 integ i(V30f4) from=3.0n to=4.1n
.end
