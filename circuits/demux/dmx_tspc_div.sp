* TSPC divide-by-two with active-low reset
.subckt dmx_tspc_div clk rb q vdd vss
* input latch fed from qb
XMp1 a qb vdd vdd sg13_lv_pmos w=1u l=0.13u      $ series pair, twice the nmos
XMp2 x clk a vdd sg13_lv_pmos w=1u l=0.13u       $ series pair, twice the nmos
XMn1 x qb e vss sg13_lv_nmos w=1u l=0.13u        $ series pair with the reset device
XMr1 e rb vss vss sg13_lv_nmos w=1u l=0.13u      $ series pair with the data device

* Reset holds x high as well as qb. A release that lands while clk is high then
* waits for the next rising edge instead of toggling at once.
XMr2 x rb vdd vdd sg13_lv_pmos w=0.4u l=0.13u    $ only holds x, no fight while rb is low

* precharge stage
XMp3 y clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u   $ restores y within half a period
XMn2 y x b vss sg13_lv_nmos w=1u l=0.13u         $ fast fall of y keeps the qb droop short
XMn3 b clk vss vss sg13_lv_nmos w=1u l=0.13u     $ fast fall of y keeps the qb droop short

* output stage
XMp4 qb y vdd vdd sg13_lv_pmos w=1u l=0.13u      $ drives its own input latch and the inverter
XMn5 qb y c vss sg13_lv_nmos w=1u l=0.13u        $ three in series with clock and reset
XMn4 c clk f vss sg13_lv_nmos w=1u l=0.13u       $ three in series with y and reset
XMr3 f rb vss vss sg13_lv_nmos w=1u l=0.13u      $ three in series with y and clock
XMr4 qb rb vdd vdd sg13_lv_pmos w=0.4u l=0.13u   $ only holds qb, no fight while rb is low

* output inverter
XMn6 q qb vss vss sg13_lv_nmos w=1u l=0.13u      $ next divider or clock buffer, FO4
XMp6 q qb vdd vdd sg13_lv_pmos w=2u l=0.13u      $ next divider or clock buffer, FO4
.ends dmx_tspc_div
