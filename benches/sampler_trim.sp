Gustrel sampler offset trim: range, step and residual after calibration at 800 MHz

* supplies
Vdd vdd 0 {vdd}
Vdds vdds 0 {vdd}

* clock, 800 MHz through 50 ohm and two bench inverters
Vck ck_src 0 PULSE(0 {vdd} 0.44n 60p 60p 565p 1.25n)
Rck ck_src ck_a 50
XMb1n ck_b ck_a 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XMb1p ck_b ck_a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMb2n ck_c ck_b 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
XMb2p ck_c ck_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XCwck ck_c 0 cparasitic c=5f
Vckm ck_c clk 0

* differential input around 0.6 V, 50 ohm per side
* The control block rewrites both PWL lists, one level per clock cycle.
Vicm icm 0 0.6
Vinp inp_src icm PWL(0 0 10n 0)
Vinn inn_src icm PWL(0 0 10n 0)
Rinp inp_src inp_w 50
Rinn inn_src inn_w 50
XCwinp inp_w 0 cparasitic c=5f
XCwinn inn_w 0 cparasitic c=5f
Vinpm inp_w inp 0
Vinnm inn_w inn 0

* common mode, reference current and static controls
Vcm vcm_src 0 0.6
Rcm vcm_src vcm 50
Iib vdd ib 10u
Vcal cal 0 0
Vts tsign 0 0
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 0

Xdut inp inn clk t0 t1 t2 t3 t4 t5 tsign ib q qb vdds 0 sampler

* next stage, a TSPC data input and its wire on each output
XCwq q 0 cparasitic c=5f
XCwqb qb 0 cparasitic c=5f
XMlqn lq q 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XMlqp lq q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMlbn lqb qb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XMlbp lqb qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

.control
set noaskquit
define bitof(cc, kk) (floor(abs(cc) / kk) - 2 * floor(abs(cc) / (2 * kk)))

* Levels change 0.85 ns after each rising clock edge. Decisions are read 0.55 ns after
* it from the StrongARM outputs, and 1.15 ns after it from q.
* A search transient holds 8 levels, so the count of ones picks one of 9 intervals.
* The windows are slightly off centre so that no interval is centred on exactly 0 V.
let period = 1.25e-9
let first = 0.5e-9
let tlong = 10.5e-9
let tshort = 4.25e-9
let failed = 0
let supply = 0
let half = 0
let levels = vector(8)
let thr = vector(4)
let codes = vector(4)
let wlo = vector(4)
let whi = vector(4)
let codes[0] = -63
let codes[2] = 63
let wlo[0] = -0.6
let whi[0] = 0.05
let wlo[1] = -0.1
let whi[1] = 0.1036
let wlo[2] = -0.05
let whi[2] = 0.6
let wlo[3] = -0.0247
let whi[3] = 0.0253
let p0 = 0
let p1 = 0
let p2 = 0
let p3 = 0
let p4 = 0
let p5 = 0
let p6 = 0
let p7 = 0
let n0 = 0
let n1 = 0
let n2 = 0
let n3 = 0
let n4 = 0
let n5 = 0
let n6 = 0
let n7 = 0
let level = 0
let code = 0
let mag = 0
let signbit = 0
let ncyc = 0
let tstop = 0
let tread = 0
let ones = 0
let first_one = 0
let last_zero = 0
let lo = 0
let hi = 0
let step = 0
let j = 0
let b = 0
let pass = 0
let npass = 0
let job = 0
let trial = 0
let keep = 0
let retry = 0
let run = 0
let toggles = 0
let tfrom = 0
let tto = 0
let clkq = vector(2)
let amps = vector(2)
let amps[0] = 0.04
let amps[1] = 0.4
let power = 0
let cclk = 0
let cin = 0

op
let supply = v(vdd)
let half = supply / 2
destroy all

* thresholds at codes -63, 0 and +63, then at the calibrated code
while job lt 4

  * calibration with cal = 1: sign from code 0, then the magnitude bit by bit,
  * each probe the majority of three decisions
  if job = 3
    alter vcal dc = $&supply
    alter @vinp[pwl] = [ 0 0 10n 0 ]
    alter @vinn[pwl] = [ 0 0 10n 0 ]
    let mag = 0
    let signbit = 0
    let b = -1
    while b lt 6
      let trial = mag
      if b ge 0
        let trial = mag + 2 ^ (5 - b)
      end
      let code = trial * (2 * signbit - 1)
      let level = bitof(code, 1) * supply
      alter vt0 dc = $&level
      let level = bitof(code, 2) * supply
      alter vt1 dc = $&level
      let level = bitof(code, 4) * supply
      alter vt2 dc = $&level
      let level = bitof(code, 8) * supply
      alter vt3 dc = $&level
      let level = bitof(code, 16) * supply
      alter vt4 dc = $&level
      let level = bitof(code, 32) * supply
      alter vt5 dc = $&level
      let level = (code gt 0) * supply
      alter vts dc = $&level
      tran 20p $&tshort
      if time[length(time) - 1] lt tshort * 0.999
        let failed = 1
      end
      let ones = 0
      let j = 0
      while j lt 3
        let tread = first + j * period + 1.15e-9
        meas tran qread find v(q) at=$&tread
        let ones = ones + (qread gt half)
        unlet qread
        let j = j + 1
      end
      if b lt 0
        let signbit = (ones ge 2)
      else
        let keep = ((signbit = 1) and (ones ge 2)) or ((signbit = 0) and (ones lt 2))
        if keep
          let mag = trial
        end
      end
      destroy all
      let b = b + 1
    end
    let codes[3] = mag * (2 * signbit - 1)
    alter vcal dc = 0
  end

  let code = codes[job]
  let level = bitof(code, 1) * supply
  alter vt0 dc = $&level
  let level = bitof(code, 2) * supply
  alter vt1 dc = $&level
  let level = bitof(code, 4) * supply
  alter vt2 dc = $&level
  let level = bitof(code, 8) * supply
  alter vt3 dc = $&level
  let level = bitof(code, 16) * supply
  alter vt4 dc = $&level
  let level = bitof(code, 32) * supply
  alter vt5 dc = $&level
  let level = (code gt 0) * supply
  alter vts dc = $&level

  * Passes narrow the window to the interval where the decision turns to 1. Within a
  * few mV of the threshold the StrongARM may not finish before reset and q then holds
  * the previous bit, so the searches read xp against xm just before reset instead of q.
  * The first pass must bracket the threshold, else the calibrated code gets one retry
  * over the full window.
  let lo = wlo[job]
  let hi = whi[job]
  let pass = 0
  let npass = 2 + (job = 3)
  let retry = (job = 3)
  while pass lt npass
    let j = 0
    while j lt 8
      let levels[j] = lo + (j + 1) * (hi - lo) / 9
      let j = j + 1
    end
    let p0 = levels[0] / 2
    let n0 = -levels[0] / 2
    let p1 = levels[1] / 2
    let n1 = -levels[1] / 2
    let p2 = levels[2] / 2
    let n2 = -levels[2] / 2
    let p3 = levels[3] / 2
    let n3 = -levels[3] / 2
    let p4 = levels[4] / 2
    let n4 = -levels[4] / 2
    let p5 = levels[5] / 2
    let n5 = -levels[5] / 2
    let p6 = levels[6] / 2
    let n6 = -levels[6] / 2
    let p7 = levels[7] / 2
    let n7 = -levels[7] / 2
    alter @vinp[pwl] = [ 0 $&p0 1.35n $&p0 1.41n $&p1 2.60n $&p1 2.66n $&p2 3.85n $&p2 3.91n $&p3 5.10n $&p3 5.16n $&p4 6.35n $&p4 6.41n $&p5 7.60n $&p5 7.66n $&p6 8.85n $&p6 8.91n $&p7 ]
    alter @vinn[pwl] = [ 0 $&n0 1.35n $&n0 1.41n $&n1 2.60n $&n1 2.66n $&n2 3.85n $&n2 3.91n $&n3 5.10n $&n3 5.16n $&n4 6.35n $&n4 6.41n $&n5 7.60n $&n5 7.66n $&n6 8.85n $&n6 8.91n $&n7 ]
    tran 20p $&tlong
    if time[length(time) - 1] lt tlong * 0.999
      let failed = 1
    end
    let ones = 0
    let first_one = 1
    let last_zero = 0
    let j = 0
    while j lt 8
      let tread = first + j * period + 0.55e-9
      meas tran xpread find v(xdut.xp) at=$&tread
      meas tran xmread find v(xdut.xm) at=$&tread
      let ones = ones + (xpread gt xmread)
      if j = 0
        let first_one = xpread gt xmread
      end
      if j = 7
        let last_zero = xpread lt xmread
      end
      unlet xpread
      unlet xmread
      let j = j + 1
    end
    destroy all
    let step = (hi - lo) / 9
    if (pass = 0) and (first_one or last_zero)
      if retry
        let retry = 0
        let lo = -0.6
        let hi = 0.6
      else
        let failed = 1
        let pass = npass
      end
    else
      let lo = lo + (8 - ones) * step
      let hi = lo + step
      let pass = pass + 1
    end
  end
  let thr[job] = (lo + hi) / 2
  let job = job + 1
end

* clock-to-q, power and capacitance at the calibrated code, with inputs
* alternating at 40 mV and at 400 mV (0.4 to 0.8 V on the pins)
let run = 0
while run lt 2
  let j = 0
  while j lt 8
    let levels[j] = amps[run] * (1 - 2 * (j - 2 * floor(j / 2)))
    let j = j + 1
  end
  let p0 = levels[0] / 2
  let n0 = -levels[0] / 2
  let p1 = levels[1] / 2
  let n1 = -levels[1] / 2
  let p2 = levels[2] / 2
  let n2 = -levels[2] / 2
  let p3 = levels[3] / 2
  let n3 = -levels[3] / 2
  let p4 = levels[4] / 2
  let n4 = -levels[4] / 2
  let p5 = levels[5] / 2
  let n5 = -levels[5] / 2
  let p6 = levels[6] / 2
  let n6 = -levels[6] / 2
  let p7 = levels[7] / 2
  let n7 = -levels[7] / 2
  alter @vinp[pwl] = [ 0 $&p0 1.35n $&p0 1.41n $&p1 2.60n $&p1 2.66n $&p2 3.85n $&p2 3.91n $&p3 5.10n $&p3 5.16n $&p4 6.35n $&p4 6.41n $&p5 7.60n $&p5 7.66n $&p6 8.85n $&p6 8.91n $&p7 ]
  alter @vinn[pwl] = [ 0 $&n0 1.35n $&n0 1.41n $&n1 2.60n $&n1 2.66n $&n2 3.85n $&n2 3.91n $&n3 5.10n $&n3 5.16n $&n4 6.35n $&n4 6.41n $&n5 7.60n $&n5 7.66n $&n6 8.85n $&n6 8.91n $&n7 ]
  tran 20p $&tlong
  if time[length(time) - 1] lt tlong * 0.999
    let failed = 1
  end
  let toggles = 0
  let j = 0
  while j lt 8
    let tread = first + j * period + 1.15e-9
    meas tran qread find v(q) at=$&tread
    let toggles = toggles + ((qread gt half) = (j - 2 * floor(j / 2) = 0))
    unlet qread
    let j = j + 1
  end
  if toggles lt 8
    let failed = 1
  else
    * q rises after the decision of cycle 4 and falls after cycle 5
    let tfrom = first + 4 * period - 0.2e-9
    meas tran tclk1 when v(clk)=$&half rise=1 td=$&tfrom
    meas tran tq1 when v(q)=$&half rise=1 td=$&tfrom
    let tfrom = first + 5 * period - 0.2e-9
    meas tran tclk2 when v(clk)=$&half rise=1 td=$&tfrom
    meas tran tq2 when v(q)=$&half fall=1 td=$&tfrom
    let clkq[run] = 1e12 * max(tq1 - tclk1, tq2 - tclk2)
    if run = 0
      let tfrom = first + period
      meas tran isupply avg i(Vdds) from=$&tfrom to=$&tlong
      let power = -1e6 * isupply * supply
      let tfrom = first + 2 * period - 0.2e-9
      let tto = tfrom + 0.6e-9
      meas tran qclk integ i(Vckm) from=$&tfrom to=$&tto
      let cclk = 1e15 * qclk / supply
    else
      let tfrom = first + 4 * period + 0.8e-9
      let tto = tfrom + period
      meas tran qin integ i(Vinpm) from=$&tfrom to=$&tto
      let cin = 1e15 * abs(qin) / amps[1]
    end
  end
  destroy all
  let run = run + 1
end

* figures, only when every run and search completed
if failed = 0
  let offset = 1000 * thr[1]
  let range = 1000 * min(thr[2], -thr[0])
  let stepsize = 1000 * (thr[2] - thr[0]) / 126
  let residual = 1000 * abs(thr[3])
  let lowend = 1000 * thr[0]
  let highend = 1000 * thr[2]
  let calcode = codes[3]
  let clkq40 = clkq[0]
  let clkqfull = clkq[1]
  echo "offset_mv = $&offset"
  echo "range_mv = $&range"
  echo "step_mv = $&stepsize"
  echo "low_end_mv = $&lowend"
  echo "high_end_mv = $&highend"
  echo "cal_code = $&calcode"
  echo "residual_mv = $&residual"
  echo "clkq_40mv_ps = $&clkq40"
  echo "clkq_full_ps = $&clkqfull"
  echo "power_uw = $&power"
  echo "cclk_ff = $&cclk"
  echo "cin_ff = $&cin"
else
  echo "sampler_trim: a run or a search failed, no figures"
end
.endc

.end
