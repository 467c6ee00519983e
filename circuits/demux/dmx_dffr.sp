* Static master-slave flop, rising edge, active-low asynchronous reset
.subckt dmx_dffr d clk rb q vdd vss
* local clocks
XMn1 cb clk vss vss sg13_lv_nmos w=0.4u l=0.13u   $ four gates of local load
XMp1 cb clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u   $ four gates of local load
XMn2 ci cb vss vss sg13_lv_nmos w=0.4u l=0.13u    $ four gates of local load
XMp2 ci cb vdd vdd sg13_lv_pmos w=0.8u l=0.13u    $ four gates of local load

* master, open while clk is low, m2 forced high by reset
XMn3 m1 cb d vss sg13_lv_nmos w=0.4u l=0.13u      $ pass gate into one nand
XMp3 m1 ci d vdd sg13_lv_pmos w=0.4u l=0.13u      $ pass gate into one nand
XMn4 m2 m1 m5 vss sg13_lv_nmos w=0.8u l=0.13u     $ nand stack, twice the inverter nmos
XMn4r m5 rb vss vss sg13_lv_nmos w=0.8u l=0.13u   $ nand stack, twice the inverter nmos
XMp4 m2 m1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u    $ drives the slave pass gate
XMp4r m2 rb vdd vdd sg13_lv_pmos w=0.8u l=0.13u   $ drives the slave pass gate
XMp5 m3 m2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u    $ keeper, weaker than the pass gate
XMp6 m1 cb m3 vdd sg13_lv_pmos w=0.3u l=0.13u     $ keeper, weaker than the pass gate
XMn5 m1 ci m4 vss sg13_lv_nmos w=0.3u l=0.13u     $ keeper, weaker than the pass gate
XMn6 m4 m2 vss vss sg13_lv_nmos w=0.3u l=0.13u    $ keeper, weaker than the pass gate

* slave, open while clk is high
XMn7 s1 ci m2 vss sg13_lv_nmos w=0.4u l=0.13u     $ pass gate into two inverters
XMp7 s1 cb m2 vdd sg13_lv_pmos w=0.4u l=0.13u     $ pass gate into two inverters
XMn8 s2 s1 vss vss sg13_lv_nmos w=0.3u l=0.13u    $ keeper loop only
XMp8 s2 s1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u    $ keeper loop only

* Slave keeper is a clocked nand, so reset also forces s1 high (q low) while clk is low.
XMp9 s3 s2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u    $ keeper, weaker than the pass gate
XMp9r s3 rb vdd vdd sg13_lv_pmos w=0.6u l=0.13u   $ reset pulls s1 up through the clocked pmos
XMp10 s1 ci s3 vdd sg13_lv_pmos w=0.6u l=0.13u    $ reset pulls s1 up through the clocked pmos
XMn9 s1 cb s4 vss sg13_lv_nmos w=0.3u l=0.13u     $ keeper, weaker than the pass gate
XMn10 s4 s2 s5 vss sg13_lv_nmos w=0.6u l=0.13u    $ nand stack of the keeper
XMn10r s5 rb vss vss sg13_lv_nmos w=0.6u l=0.13u  $ nand stack of the keeper

* output driver
XMn11 q s1 vss vss sg13_lv_nmos w=0.6u l=0.13u    $ one buffer or divider input, FO3
XMp11 q s1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u    $ one buffer or divider input, FO3
.ends dmx_dffr
