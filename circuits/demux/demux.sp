* Data or edge demux, four sampler outputs at 800 MHz to a 16-bit word at 200 MHz
.subckt demux d0 d1 d2 d3 dk0 dk1 dk2 dk3 dk4 dk5 dk6 dk7 rstb rsync drstb
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ clk200 clk100 vdd vss

* phase input stages
* dk2 and dk6 are not used here but carry the same input stage, so the eight phases
* of the pi block see equal loads.
Xclockin0 dk0 clockb0 vdd vss dmx_inv wn=0.6u wp=1.2u   $ 3.6 fF on every phase pin, from sizing/tables/inv_delay_tt.csv
Xclockin1 dk1 clockb1 vdd vss dmx_inv wn=0.6u wp=1.2u   $ 3.6 fF on every phase pin
Xclockin2 dk2 clockb2 vdd vss dmx_inv wn=0.6u wp=1.2u   $ 3.6 fF on every phase pin
Xclockin3 dk3 clockb3 vdd vss dmx_inv wn=0.6u wp=1.2u   $ 3.6 fF on every phase pin
Xclockin4 dk4 clockb4 vdd vss dmx_inv wn=0.6u wp=1.2u   $ 3.6 fF on every phase pin
Xclockin5 dk5 clockb5 vdd vss dmx_inv wn=0.6u wp=1.2u   $ 3.6 fF on every phase pin
Xclockin6 dk6 clockb6 vdd vss dmx_inv wn=0.6u wp=1.2u   $ 3.6 fF on every phase pin
Xclockin7 dk7 clockb7 vdd vss dmx_inv wn=0.6u wp=1.2u   $ 3.6 fF on every phase pin

* local phase drivers
Xclock7 clockb7 clock7 vdd vss dmx_inv wn=3u wp=6u   $ 17 TSPC clocks and wire, about 110 fF
XCw7 clock7 vss cparasitic c=20f   $ estimated wire across the 17 flops
Xclock0 clockb0 clock0 vdd vss dmx_inv wn=0.8u wp=1.6u   $ divider and two synchroniser flops
Xclock1 clockb1 clock1 vdd vss dmx_inv wn=0.6u wp=1.2u   $ one TSPC clock
Xclock3 clockb3 clock3 vdd vss dmx_inv wn=0.6u wp=1.2u   $ one TSPC clock
Xclock4 clockb4 clock4 vdd vss dmx_inv wn=0.6u wp=1.2u   $ one static flop
Xclock5 clockb5 clock5 vdd vss dmx_inv wn=0.6u wp=1.2u   $ one TSPC clock

* first retiming, 7/8 of a period after each sampler clock
* Bit 0 must stay on clock7 itself. From a lighter dk7 driver, retimed0 would change
* about 100 ps before the gather flops clock and race through them.
Xretime0 d0 clock7 retimed0 vdd vss dmx_tspc_dff
Xretime1 d1 clock1 retimed1 vdd vss dmx_tspc_dff
Xretime2 d2 clock3 retimed2 vdd vss dmx_tspc_dff
Xretime3 d3 clock5 retimed3 vdd vss dmx_tspc_dff

* gather and shift rows, stage 0 newest
* The retimed bits change 312 ps apart and the dk7 edge lands in the middle of the gap that
* follows bit 3, so even bit 3 keeps about 300 ps of setup.
Xshift0_0 retimed0 clock7 shift0_0 vdd vss dmx_tspc_dff
Xshift0_1 shift0_0 clock7 shift0_1 vdd vss dmx_tspc_dff
Xshift0_2 shift0_1 clock7 shift0_2 vdd vss dmx_tspc_dff
Xshift0_3 shift0_2 clock7 shift0_3 vdd vss dmx_tspc_dff

Xshift1_0 retimed1 clock7 shift1_0 vdd vss dmx_tspc_dff
Xshift1_1 shift1_0 clock7 shift1_1 vdd vss dmx_tspc_dff
Xshift1_2 shift1_1 clock7 shift1_2 vdd vss dmx_tspc_dff
Xshift1_3 shift1_2 clock7 shift1_3 vdd vss dmx_tspc_dff

Xshift2_0 retimed2 clock7 shift2_0 vdd vss dmx_tspc_dff
Xshift2_1 shift2_0 clock7 shift2_1 vdd vss dmx_tspc_dff
Xshift2_2 shift2_1 clock7 shift2_2 vdd vss dmx_tspc_dff
Xshift2_3 shift2_2 clock7 shift2_3 vdd vss dmx_tspc_dff

Xshift3_0 retimed3 clock7 shift3_0 vdd vss dmx_tspc_dff
Xshift3_1 shift3_0 clock7 shift3_1 vdd vss dmx_tspc_dff
Xshift3_2 shift3_1 clock7 shift3_2 vdd vss dmx_tspc_dff
Xshift3_3 shift3_2 clock7 shift3_3 vdd vss dmx_tspc_dff

* dividers
Xdivide400 clock0 drstb div400 vdd vss dmx_tspc_div
Xdivide200 div400 drstb div200 vdd vss dmx_tspc_div
Xdivide100 div100b div200 drstb div100 vdd vss dmx_dffr
Xdiv100b div100 div100b vdd vss dmx_inv wn=0.6u wp=1.2u   $ feedback and clk100 predriver

* word clock outputs
Xclk200a div200 clk200b vdd vss dmx_inv wn=0.6u wp=1.2u   $ predriver, FO4
Xclk200b clk200b clk200 vdd vss dmx_inv wn=1.5u wp=3u     $ 25 fF pin and wire
Xclk100 div100b clk100 vdd vss dmx_inv wn=1.5u wp=3u      $ 25 fF pin and wire

* output register, loaded on the falling edge of clk200
Xload div200 load_clock vdd vss dmx_inv wn=1.5u wp=3u     $ 16 flops, about 35 fF with wire
Xloadb load_clock load_clockb vdd vss dmx_inv wn=1.5u wp=3u   $ 16 flops, about 35 fF with wire
XCwload load_clock vss cparasitic c=10f     $ estimated wire across the register
XCwloadb load_clockb vss cparasitic c=10f   $ estimated wire across the register
Xout0 shift0_3 load_clock load_clockb dout0 vdd vss dmx_dff
Xout1 shift1_3 load_clock load_clockb dout1 vdd vss dmx_dff
Xout2 shift2_3 load_clock load_clockb dout2 vdd vss dmx_dff
Xout3 shift3_3 load_clock load_clockb dout3 vdd vss dmx_dff
Xout4 shift0_2 load_clock load_clockb dout4 vdd vss dmx_dff
Xout5 shift1_2 load_clock load_clockb dout5 vdd vss dmx_dff
Xout6 shift2_2 load_clock load_clockb dout6 vdd vss dmx_dff
Xout7 shift3_2 load_clock load_clockb dout7 vdd vss dmx_dff
Xout8 shift0_1 load_clock load_clockb dout8 vdd vss dmx_dff
Xout9 shift1_1 load_clock load_clockb dout9 vdd vss dmx_dff
Xout10 shift2_1 load_clock load_clockb dout10 vdd vss dmx_dff
Xout11 shift3_1 load_clock load_clockb dout11 vdd vss dmx_dff
Xout12 shift0_0 load_clock load_clockb dout12 vdd vss dmx_dff
Xout13 shift1_0 load_clock load_clockb dout13 vdd vss dmx_dff
Xout14 shift2_0 load_clock load_clockb dout14 vdd vss dmx_dff
Xout15 shift3_0 load_clock load_clockb dout15 vdd vss dmx_dff

* reset synchroniser on dk0, relaunched on dk4
Xsync1 vdd clock0 rstb sync1 vdd vss dmx_dffr
Xsync2 sync1 clock0 rstb sync2 vdd vss dmx_dffr
Xrelaunch sync2 clock4 rstb rsync_q vdd vss dmx_dffr
Xrsynca rsync_q rsyncb vdd vss dmx_inv wn=0.6u wp=1.2u   $ predriver, FO4
Xrsyncb rsyncb rsync vdd vss dmx_inv wn=2u wp=4u         $ both demuxes' drstb and lane wire, about 50 fF
.ends demux
