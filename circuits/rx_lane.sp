* Gustrel receive lane: blocks and their wire loads
.subckt rx_lane padp padn ckip ckin ckqp ckqn g0 g1 g2 g3 g4 g5 eq1 eq2 eq3 eq4 eq5 eq6 eq7 cal
+ td0_0 td0_1 td0_2 td0_3 td0_4 td0_5 td0_s td1_0 td1_1 td1_2 td1_3 td1_4 td1_5 td1_s td2_0 td2_1 td2_2 td2_3 td2_4 td2_5 td2_s td3_0 td3_1 td3_2 td3_3 td3_4 td3_5 td3_s te0_0 te0_1 te0_2 te0_3 te0_4 te0_5 te0_s te1_0 te1_1 te1_2 te1_3 te1_4 te1_5 te1_s te2_0 te2_1 te2_2 te2_3 te2_4 te2_5 te2_s te3_0 te3_1 te3_2 te3_3 te3_4 te3_5 te3_s
+ rstb dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 clk200 clk100
+ vdd_term vdd_afe vdd_smp vdd_pi vdd_dmx vdd_bias vss

* pads and termination
Xterm padp padn vdd_term vss rx_term

* equaliser
Xafe padp padn smp_p smp_n eq1 eq2 eq3 eq4 eq5 eq6 eq7 cal afe_ctl afe_ctl afe_vafe afe_vnw afe_vbias vdd_afe vss afe   $ the rail loop closed here
XCw_smp_p smp_p vss cparasitic c=30f   $ route to eight samplers
XCw_smp_n smp_n vss cparasitic c=30f

* trim DAC reference currents
Xbias vdd_bias vss ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 bias

* sampler bank: data on even phases, edges on odd
Xd0 smp_p smp_n ph0 td0_0 td0_1 td0_2 td0_3 td0_4 td0_5 td0_s ib0 qd0 qbd0 vdd_smp vss sampler
Xd1 smp_p smp_n ph2 td1_0 td1_1 td1_2 td1_3 td1_4 td1_5 td1_s ib1 qd1 qbd1 vdd_smp vss sampler
Xd2 smp_p smp_n ph4 td2_0 td2_1 td2_2 td2_3 td2_4 td2_5 td2_s ib2 qd2 qbd2 vdd_smp vss sampler
Xd3 smp_p smp_n ph6 td3_0 td3_1 td3_2 td3_3 td3_4 td3_5 td3_s ib3 qd3 qbd3 vdd_smp vss sampler
Xe0 smp_p smp_n ph1 te0_0 te0_1 te0_2 te0_3 te0_4 te0_5 te0_s ib4 qe0 qbe0 vdd_smp vss sampler
Xe1 smp_p smp_n ph3 te1_0 te1_1 te1_2 te1_3 te1_4 te1_5 te1_s ib5 qe1 qbe1 vdd_smp vss sampler
Xe2 smp_p smp_n ph5 te2_0 te2_1 te2_2 te2_3 te2_4 te2_5 te2_s ib6 qe2 qbe2 vdd_smp vss sampler
Xe3 smp_p smp_n ph7 te3_0 te3_1 te3_2 te3_3 te3_4 te3_5 te3_s ib7 qe3 qbe3 vdd_smp vss sampler

* sampler outputs
XCw_qd0 qd0 vss cparasitic c=5f
XCw_qbd0 qbd0 vss cparasitic c=8f   $ dummy equal to q's load
XCw_qd1 qd1 vss cparasitic c=5f
XCw_qbd1 qbd1 vss cparasitic c=8f
XCw_qd2 qd2 vss cparasitic c=5f
XCw_qbd2 qbd2 vss cparasitic c=8f
XCw_qd3 qd3 vss cparasitic c=5f
XCw_qbd3 qbd3 vss cparasitic c=8f
XCw_qe0 qe0 vss cparasitic c=8f   $ edge demux input and wire
XCw_qbe0 qbe0 vss cparasitic c=8f
XCw_qe1 qe1 vss cparasitic c=8f   $ edge demux input and wire
XCw_qbe1 qbe1 vss cparasitic c=8f
XCw_qe2 qe2 vss cparasitic c=8f   $ edge demux input and wire
XCw_qbe2 qbe2 vss cparasitic c=8f
XCw_qe3 qe3 vss cparasitic c=8f   $ edge demux input and wire
XCw_qbe3 qbe3 vss cparasitic c=8f

* clocks
Xpi ckip ckin ckqp ckqn g0 g1 g2 g3 g4 g5 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 dk0 dk1 dk2 dk3 dk4 dk5 dk6 dk7 vdd_pi vss pi
XCw_ph0 ph0 vss cparasitic c=10f
XCw_ph1 ph1 vss cparasitic c=10f
XCw_ph2 ph2 vss cparasitic c=10f
XCw_ph3 ph3 vss cparasitic c=10f
XCw_ph4 ph4 vss cparasitic c=10f
XCw_ph5 ph5 vss cparasitic c=10f
XCw_ph6 ph6 vss cparasitic c=10f
XCw_ph7 ph7 vss cparasitic c=10f
XCw_dk0 dk0 vss cparasitic c=20f   $ route to both demuxes
XCw_dk1 dk1 vss cparasitic c=20f   $ route to both demuxes
XCw_dk2 dk2 vss cparasitic c=20f   $ route to both demuxes
XCw_dk3 dk3 vss cparasitic c=20f   $ route to both demuxes
XCw_dk4 dk4 vss cparasitic c=20f   $ route to both demuxes
XCw_dk5 dk5 vss cparasitic c=20f   $ route to both demuxes
XCw_dk6 dk6 vss cparasitic c=20f   $ route to both demuxes
XCw_dk7 dk7 vss cparasitic c=20f   $ route to both demuxes

* data demux
Xdmx_data qd0 qd1 qd2 qd3 dk0 dk1 dk2 dk3 dk4 dk5 dk6 dk7 rstb rsync rsync dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 clk200 clk100 vdd_dmx vss demux

* edge demux load
* The edge demux is a copy of the data demux, checked on its own bench (dr2_demux_pair).
* The lane keeps its loads on the edge samplers and the dk clocks, not its transistors,
* to hold the run within its CPU budget.
XCl_dk0 dk0 vss cparasitic c=2.7f   $ dk input of one demux, AC at tt
XCl_dk1 dk1 vss cparasitic c=2.7f   $ dk input of one demux, AC at tt
XCl_dk2 dk2 vss cparasitic c=2.7f   $ dk input of one demux, AC at tt
XCl_dk3 dk3 vss cparasitic c=2.7f   $ dk input of one demux, AC at tt
XCl_dk4 dk4 vss cparasitic c=2.7f   $ dk input of one demux, AC at tt
XCl_dk5 dk5 vss cparasitic c=2.7f   $ dk input of one demux, AC at tt
XCl_dk6 dk6 vss cparasitic c=2.7f   $ dk input of one demux, AC at tt
XCl_dk7 dk7 vss cparasitic c=2.7f   $ dk input of one demux, AC at tt

* logic inputs
XCw_dout0 dout0 vss cparasitic c=25f
XCw_dout1 dout1 vss cparasitic c=25f
XCw_dout2 dout2 vss cparasitic c=25f
XCw_dout3 dout3 vss cparasitic c=25f
XCw_dout4 dout4 vss cparasitic c=25f
XCw_dout5 dout5 vss cparasitic c=25f
XCw_dout6 dout6 vss cparasitic c=25f
XCw_dout7 dout7 vss cparasitic c=25f
XCw_dout8 dout8 vss cparasitic c=25f
XCw_dout9 dout9 vss cparasitic c=25f
XCw_dout10 dout10 vss cparasitic c=25f
XCw_dout11 dout11 vss cparasitic c=25f
XCw_dout12 dout12 vss cparasitic c=25f
XCw_dout13 dout13 vss cparasitic c=25f
XCw_dout14 dout14 vss cparasitic c=25f
XCw_dout15 dout15 vss cparasitic c=25f
XCw_clk200 clk200 vss cparasitic c=25f
XCw_clk100 clk100 vss cparasitic c=25f
.ends rx_lane
