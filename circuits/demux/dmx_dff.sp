* Static master-slave flop, rising edge of clk, clock pair shared by the register
.subckt dmx_dff d clk clkb q vdd vss
* master, open while clk is low
XMn3 m1 clkb d vss sg13_lv_nmos w=0.4u l=0.13u    $ pass gate into one inverter
XMp3 m1 clk d vdd sg13_lv_pmos w=0.4u l=0.13u     $ pass gate into one inverter
XMn4 m2 m1 vss vss sg13_lv_nmos w=0.4u l=0.13u    $ drives the slave pass gate
XMp4 m2 m1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u    $ drives the slave pass gate
XMp5 m3 m2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u    $ keeper, weaker than the pass gate
XMp6 m1 clkb m3 vdd sg13_lv_pmos w=0.3u l=0.13u   $ keeper, weaker than the pass gate
XMn5 m1 clk m4 vss sg13_lv_nmos w=0.3u l=0.13u    $ keeper, weaker than the pass gate
XMn6 m4 m2 vss vss sg13_lv_nmos w=0.3u l=0.13u    $ keeper, weaker than the pass gate

* slave, open while clk is high
XMn7 s1 clk m2 vss sg13_lv_nmos w=0.4u l=0.13u    $ pass gate into two inverters
XMp7 s1 clkb m2 vdd sg13_lv_pmos w=0.4u l=0.13u   $ pass gate into two inverters
XMn8 s2 s1 vss vss sg13_lv_nmos w=0.3u l=0.13u    $ keeper loop only
XMp8 s2 s1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u    $ keeper loop only
XMp9 s3 s2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u    $ keeper, weaker than the pass gate
XMp10 s1 clk s3 vdd sg13_lv_pmos w=0.3u l=0.13u   $ keeper, weaker than the pass gate
XMn9 s1 clkb s4 vss sg13_lv_nmos w=0.3u l=0.13u   $ keeper, weaker than the pass gate
XMn10 s4 s2 vss vss sg13_lv_nmos w=0.3u l=0.13u   $ keeper, weaker than the pass gate

* output driver
XMn11 q s1 vss vss sg13_lv_nmos w=1u l=0.13u      $ logic pin and wire, 25 fF
XMp11 q s1 vdd vdd sg13_lv_pmos w=2u l=0.13u      $ logic pin and wire, 25 fF
.ends dmx_dff
