Gustrel bias currents and power after power-up

* Supply ramps from zero, so the start-up branch is exercised on every run.
Vdd vdd 0 PWL(0 0 1u {vdd})

Xbias vdd 0 ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 bias

* sampler ib inputs, the trim DAC diode (8 x 0.5u/0.5u) behind a current sense
Vs0 ib0 d0 0
Vs1 ib1 d1 0
Vs2 ib2 d2 0
Vs3 ib3 d3 0
Vs4 ib4 d4 0
Vs5 ib5 d5 0
Vs6 ib6 d6 0
Vs7 ib7 d7 0
XMd0 d0 d0 0 0 sg13_lv_nmos w=0.5u l=0.5u m=8
XMd1 d1 d1 0 0 sg13_lv_nmos w=0.5u l=0.5u m=8
XMd2 d2 d2 0 0 sg13_lv_nmos w=0.5u l=0.5u m=8
XMd3 d3 d3 0 0 sg13_lv_nmos w=0.5u l=0.5u m=8
XMd4 d4 d4 0 0 sg13_lv_nmos w=0.5u l=0.5u m=8
XMd5 d5 d5 0 0 sg13_lv_nmos w=0.5u l=0.5u m=8
XMd6 d6 d6 0 0 sg13_lv_nmos w=0.5u l=0.5u m=8
XMd7 d7 d7 0 0 sg13_lv_nmos w=0.5u l=0.5u m=8

.control
tran 10n 10u

let i0 = 1e6*i(vs0)
let i1 = 1e6*i(vs1)
let i2 = 1e6*i(vs2)
let i3 = 1e6*i(vs3)
let i4 = 1e6*i(vs4)
let i5 = 1e6*i(vs5)
let i6 = 1e6*i(vs6)
let i7 = 1e6*i(vs7)
let supply_mw = -1e3*v(vdd)*i(vdd)

meas tran ib0_ua find i0 at=9.9u
meas tran ib1_ua find i1 at=9.9u
meas tran ib2_ua find i2 at=9.9u
meas tran ib3_ua find i3 at=9.9u
meas tran ib4_ua find i4 at=9.9u
meas tran ib5_ua find i5 at=9.9u
meas tran ib6_ua find i6 at=9.9u
meas tran ib7_ua find i7 at=9.9u
meas tran power_mw avg supply_mw from=9u to=10u

* mean and spread of the eight outputs
let ib = vector(8)
let ib[0] = ib0_ua
let ib[1] = ib1_ua
let ib[2] = ib2_ua
let ib[3] = ib3_ua
let ib[4] = ib4_ua
let ib[5] = ib5_ua
let ib[6] = ib6_ua
let ib[7] = ib7_ua
let ib_ua = mean(ib)
let ib_spread_ua = maximum(ib) - minimum(ib)
echo "ib_ua = $&ib_ua"
echo "ib_spread_ua = $&ib_spread_ua"
.endc
.end
