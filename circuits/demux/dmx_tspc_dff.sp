* TSPC flop, rising edge
.subckt dmx_tspc_dff d clk q vdd vss
* input latch, open while clk is low
XMp1 a d vdd vdd sg13_lv_pmos w=1u l=0.13u     $ series pair, twice the nmos
XMp2 x clk a vdd sg13_lv_pmos w=1u l=0.13u     $ series pair, twice the nmos
XMn1 x d vss vss sg13_lv_nmos w=0.5u l=0.13u   $ drives one gate, near minimum

* precharge stage
XMp3 y clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u   $ restores y within half a period
XMn2 y x b vss sg13_lv_nmos w=1u l=0.13u         $ fast fall of y keeps the qb droop short
XMn3 b clk vss vss sg13_lv_nmos w=1u l=0.13u     $ fast fall of y keeps the qb droop short

* output stage
XMp4 qb y vdd vdd sg13_lv_pmos w=1u l=0.13u      $ matches the output inverter load
XMn5 qb y c vss sg13_lv_nmos w=1u l=0.13u        $ series pair with the clock device
XMn4 c clk vss vss sg13_lv_nmos w=0.6u l=0.13u   $ weaker than the y discharge to limit the droop on qb

* output inverter
XMn6 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u    $ drives the next flop, FO2
XMp6 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u      $ drives the next flop, FO2
.ends dmx_tspc_dff
