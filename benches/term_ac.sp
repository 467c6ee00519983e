Gustrel rx_term differential return loss, 1.6 GHz

Vdd vdd 0 {vdd}

* far end, 100 ohm differential, 0.6 V common mode
Vsp sp 0 dc 0.6 ac 0.5
Vsn sn 0 dc 0.6 ac 0.5 180
Rsp sp padp 50
Rsn sn padn 50

* termination under test
Xterm padp padn vdd 0 rx_term

* afe as the load, codes low, its outputs on an estimate of the sampler inputs
Xafe padp padn aoutp aoutn 0 0 0 0 0 0 0 0 afe_ctl afe_ctl afe_vafe afe_vnw afe_vbias vdd 0 afe
XCap aoutp 0 cparasitic c=100f
XCan aoutn 0 cparasitic c=100f

* bare copy for the cell's own pad capacitance
Vbp bp 0 dc 0.6 ac 0.5
Vbn bn 0 dc 0.6 ac 0.5 180
Rbp bp bpadp 50
Rbn bn bpadn 50
Xbare bpadp bpadn vdd 0 rx_term

.control
ac dec 20 1meg 10g

* gamma = 2 vd - 1 against a 100 ohm source of 1 V
let vd = v(padp) - v(padn)
let gamma_db = db(2*vd - 1)
let z_real = real(100*vd/(1 - vd))
let vb = v(bpadp) - v(bpadn)
let c_side_ff = 1e15*2*imag((1 - vb)/(100*vb))/(2*pi*real(frequency))

meas ac rl_db find gamma_db at=1.6e9
meas ac r_diff_ohm find z_real at=1e6
meas ac c_pad_ff find c_side_ff at=1.6e9
.endc
.end
