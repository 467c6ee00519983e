Gustrel sampler offset trim: range, step and residual after calibration, driven by the last AFE stage

* supplies
Vdd vdd 0 {vdd}
Vdds vdds 0 {vdd}
Vdda vdda 0 {vdd}

* clock, 800 MHz through 50 ohm
* The source drives clk directly. With two bench inverters in between, three mismatch
* samples stopped with a timestep too small at the inverter nodes just after a source edge.
Vck ck_src 0 PULSE(0 {vdd} 0.44n 60p 60p 565p 1.25n)
Rck ck_src ck_c 50
XCwck ck_c 0 cparasitic c=5f
Vckm ck_c clk 0

* driver, the VGA2 stage of the AFE with its mismatch, on the AFE's held rail
* Its inputs rest at a replica's trip point, as behind VGA1. They carry zero differential
* while calibrating, as the mute gives, and the test levels otherwise. The control block
* rewrites both PWL lists at every pause of a transient, one level per clock cycle. The
* rail loop senses only its replica, so the rail, and with it the input common mode,
* sits where it does in the AFE.
.include $ROOT/circuits/afe/afe_stage.sp
.include $ROOT/circuits/afe/afe_slice.sp
.include $ROOT/circuits/afe/afe_replica.sp
.include $ROOT/circuits/afe/afe_loop.sp
Xrep vbias vafe vnw 0 afe_replica
Xloop vbias ctl ctl vafe vnw vdda 0 afe_loop
.nodeset v(vafe)={0.85 * vdd} v(vbias)={0.47 * vdd}
Vinp drv_p vbias PWL(0 0 10n 0)
Vinn drv_n vbias PWL(0 0 10n 0)
Xdrv drv_p drv_n smp_p smp_n smp_n smp_n smp_p smp_p vafe vnw 0 afe_stage units=20 flat=14 cross=0.6u lflat=10u
Xslp smp_p 0 vdda vafe vnw 0 afe_slice units=6
Xsln smp_n 0 vdda vafe vnw 0 afe_slice units=6

* route to the eight samplers
XCwp smp_p 0 cparasitic c=30f
XCwn smp_n 0 cparasitic c=30f

* seven other samplers
* Each is its pass gates and the gate of its StrongARM input device, seven in parallel.
* Their kicks are left out, because they fall on other phases and are the same in both
* states, so calibration takes them out with the rest.
XMlnp smp_p vdds lgp 0 sg13_lv_nmos w=7u l=0.13u ng=7
XMlpp smp_p 0 lgp vdds sg13_lv_pmos w=7u l=0.13u ng=7
XMlgp 0 lgp 0 0 sg13_lv_nmos w=21u l=0.13u ng=14
XMlnn smp_n vdds lgn 0 sg13_lv_nmos w=7u l=0.13u ng=7
XMlpn smp_n 0 lgn vdds sg13_lv_pmos w=7u l=0.13u ng=7
XMlgn 0 lgn 0 0 sg13_lv_nmos w=21u l=0.13u ng=14

* sampler under test
Vinpm smp_p inp 0
Vinnm smp_n inn 0
* differential at the pins, for the kickback
Bpins pins 0 v = v(inp) - v(inn)

* unit current from the bias block, as in the lane
* Its current is a voltage over rppd, and the DAC turns it back into a voltage over
* rppd, so the trim range follows that voltage and not the resistors' corner.
Xbias vdd 0 ib_bias vdd vdd vdd vdd vdd vdd vdd bias
Vibm ib_bias ib 0

* trim code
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

* Gear integration: with the trapezoidal rule one fast mismatch sample stopped on a
* timestep too small at the clock node just after a paused transient was resumed.
.option method=gear

.control
set noaskquit
define bitof(cc, kk) (floor(abs(cc) / kk) - 2 * floor(abs(cc) / (2 * kk)))

* Each job is one transient from its own operating point, with the driver input at zero
* until it has settled. The clock kicks the offset pair's gates every cycle, and they
* reach their periodic state through the DAC's resistors. The pre-roll therefore runs
* cycle by cycle from the fourth on, until the last four cycles show equal clock periods
* within 1 ps and ib, both DAC outputs and the driver's bias moved less than 1 mV over
* the last two. Those cycles are discarded, and a transient that has not settled after
* twelve fails.
* The transient then pauses after every four cycles to set the next levels.
* Levels change 0.85 ns after a rising edge. Decisions are read 0.55 ns after it from
* the StrongARM outputs, and 1.0 ns after it from q. A pause never falls in a clock edge,
* because the resumed step would cut the edge coarsely and shift it by a few ps.
let period = 1.25e-9
let first = 0.5e-9
* The step was checked against a 20 ps run. At 80 ps the time points fall differently
* in every cycle, and clock periods read from them differ by up to 3 ps.
let maxstep = 40e-12
let settle_min = 4
let settle_max = 12
let settled = 0
let longest = 0
let tlimit = 200e-9
let failed = 0
let supply = 0
let half = 0
let gain = 0
let zero_out = 0
let levels = vector(4)
let reads = vector(4)
let edges = vector(4)
* vector(n) counts 0 to n - 1, so every table is cleared first.
let thr = vector(12) * 0
let codes = vector(12) * 0
let wlo = vector(12) * 0
let whi = vector(12) * 0
let passes = vector(12) * 0 + 3
let codes[0] = -63
let codes[2] = 63
let codes[4] = -48
let codes[5] = -32
let codes[6] = -31
let codes[7] = -16
let codes[8] = 16
let codes[9] = 31
let codes[10] = 32
let codes[11] = 48
let wlo[0] = -0.6
let whi[0] = 0.05
let wlo[1] = -0.1
let whi[1] = 0.1036
let wlo[2] = -0.05
let whi[2] = 0.6
let wlo[3] = -0.0247
let whi[3] = 0.0253
let jitter = 0
let drift = 0
let worst_jitter = 0
let worst_drift = 0
let mode = 0
let slot = 0
let busy = 0
let started = 0
let segment = 0
let c0 = 0
let cs = 0
let tpause = 0
let cycles = 4
let tnow = 0
let previous = 0
let pprev = 0
let nprev = 0
let p0 = 0
let p1 = 0
let p2 = 0
let p3 = 0
let n0 = 0
let n1 = 0
let n2 = 0
let n3 = 0
let ta0 = 0
let ta1 = 0
let tb0 = 0
let tb1 = 0
let tc0 = 0
let tc1 = 0
let td0 = 0
let td1 = 0
let level = 0
let code = 0
let mag = 0
let signbit = 0
let tread = 0
let ones = 0
let lo = 0
let hi = 0
let step = 0
let j = 0
let k = 0
let b = 0
let pass = 0
let job = 0
let trial = 0
let keep = 0
let retry = 0
let toggles = 0
let tfrom = 0
let tto = 0
let clkq = vector(4) * 0
let clkq5 = 0
let clkq5_missed = 0
let high_ps = 0
let late = 0
let amps = vector(4)
let amps[0] = 0.04
let amps[1] = 0.4
let amps[2] = 0.04
let amps[3] = 0.005
let power = 0
let cclk = 0
let cin = 0
let swing = 0
let kickback = 0
let ib_ua = 0
let input_cm = 0
let dac_cm = 0

* driver zero and gain on the sampler input
op
let supply = v(vdd)
let half = supply / 2
let zero_out = v(smp_p) - v(smp_n)
let ib_ua = 1e6 * i(Vibm)
let input_cm = 500 * (v(smp_p) + v(smp_n))
let dac_cm = 500 * (v(xdut.offp) + v(xdut.offn))
destroy all
alter @vinp[pwl] = [ 0 0.005 10n 0.005 ]
alter @vinn[pwl] = [ 0 -0.005 10n -0.005 ]
op
let gain = (v(smp_p) - v(smp_n) - zero_out) / 0.01
destroy all
* linearity runs
* A deck without mismatch has an exactly symmetric driver, and only such a run measures the
* linearity codes, which would otherwise triple the CPU of every mismatch sample. The ends
* and the offset set the end-point line, so there they are searched to about 0.2 mV.
* A mismatch sample runs only the calibration and the residual search.
let nominal = abs(zero_out) lt 1e-9
let job = 3 * (1 - nominal)
let lastjob = 5 + 8 * nominal
let passes[0] = 3 + 2 * nominal
let passes[1] = 3 + nominal
* The AFE's last stage compresses on its held rail, so a linearity code can fall outside
* its window on the driver's input and go to the wide retry, which needs five passes to
* come back to about 0.6 mV.
let k = 4
while k lt 12
  let passes[k] = 5
  let k = k + 1
end
let passes[2] = 3 + 2 * nominal

if gain lt 0.5
  let failed = 1
  echo "sampler_trim: driver gain $&gain is too low"
end
* The bias block also rests at zero current, and its start-up must have left that state.
if ib_ua lt 3
  let failed = 1
  echo "sampler_trim: the bias block gives $&ib_ua uA"
end

* jobs
* 0, 1, 2: thresholds at codes -63, 0 and +63
* 3: calibration with zero differential at the driver input, the sign from code 0 and then
*    the magnitude bit by bit, each probe the majority of three decisions on q
* 4: threshold at the calibrated code, then in the same transient clock-to-q at 40 mV,
*    400 mV and 5 mV, power, input capacitance and kickback
* 5 to 12: thresholds at codes -48, -32, -31, -16, 16, 31, 32 and 48 for the linearity,
*    each searched within twenty steps of the end-point line, since the driver compresses
while job lt lastjob
  if failed
    break
  end
  let mode = 1 + (job = 3)
  let slot = job - (job ge 4)
  let code = 0
  if job lt 3
    let code = codes[job]
  end
  if job ge 4
    let code = codes[slot]
  end
  if job ge 5
    let step = (thr[2] - thr[0]) / 126
    let wlo[slot] = gain * (thr[0] + (code + 43) * step)
    let whi[slot] = gain * (thr[0] + (code + 83) * step)
  end
  let mag = 0
  let signbit = 0
  let b = -1
  let pass = 0
  let retry = 0
  let segment = 0
  let previous = 0
  let c0 = settle_min
  let started = 0
  let busy = 1
  if mode = 1
    let lo = wlo[slot] / gain
    let hi = whi[slot] / gain
  end

  while busy

    * trim code of this segment
    if mode = 2
      let trial = mag
      if b ge 0
        let trial = mag + 2 ^ (5 - b)
      end
      let code = trial * (2 * signbit - 1)
    end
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

    * pre-roll
    if started = 0
      alter @vinp[pwl] = [ 0 0 $&tlimit 0 ]
      alter @vinn[pwl] = [ 0 0 $&tlimit 0 ]
      let previous = 0
      let c0 = settle_min
      let settled = 0
      let tpause = first + (c0 - 1) * period + 0.8e-9
      delete all
      stop when time > $&tpause
      tran 10p $&tlimit 0 $&maxstep
      let started = 1
      while settled = 0
        let tnow = time[length(time) - 1]
        if (tnow lt tpause) or (tnow gt tpause + 0.1e-9)
          echo "sampler_trim: pre-roll of job $&job paused at $&tnow s"
          break
        end
        * The time points can lock to the clock with a period of two cycles, and the edges
        * read then alternate by up to 0.8 ps. Each period compared is the mean of two cycles,
        * which cancels that and still shows any drift of the period from cycle to cycle.
        let j = 0
        while j lt 4
          let k = c0 + j - 3
          meas tran tedge when v(clk)=$&half rise=$&k
          let edges[j] = tedge
          unlet tedge
          let j = j + 1
        end
        let jitter = abs(edges[3] - edges[2] - edges[1] + edges[0]) / 2
        let tfrom = first + (c0 - 3) * period - 0.1e-9
        let tto = first + (c0 - 1) * period - 0.1e-9
        meas tran s0 find v(ib) at=$&tfrom
        meas tran s1 find v(xdut.offp) at=$&tfrom
        meas tran s2 find v(xdut.offn) at=$&tfrom
        meas tran s4 find v(vbias) at=$&tfrom
        meas tran e0 find v(ib) at=$&tto
        meas tran e1 find v(xdut.offp) at=$&tto
        meas tran e2 find v(xdut.offn) at=$&tto
        meas tran e4 find v(vbias) at=$&tto
        let drift = max(max(abs(e0 - s0), abs(e1 - s1)), max(abs(e2 - s2), abs(e4 - s4)))
        unlet s0 s1 s2 s4 e0 e1 e2 e4
        if (jitter le 1e-12) and (drift le 1e-3)
          let settled = 1
          let worst_jitter = max(worst_jitter, jitter)
          let worst_drift = max(worst_drift, drift)
          let longest = max(longest, c0)
        else
          if c0 ge settle_max
            echo "sampler_trim: job $&job not settled after $&c0 cycles, periods differ by $&jitter s, DAC or driver bias moved $&drift V"
            break
          end
          let c0 = c0 + 1
          let tpause = first + (c0 - 1) * period + 0.8e-9
          delete all
          stop when time > $&tpause
          resume
        end
      end
      if settled = 0
        let failed = 1
        let busy = 0
        break
      end
    end

    * levels of this segment at the driver input
    let levels = vector(4) * 0
    if mode = 1
      let j = 0
      while j lt 4
        let levels[j] = lo + (j + 1) * (hi - lo) / 5
        let j = j + 1
      end
    end
    if mode = 3
      let levels[0] = amps[segment] / gain
      let levels[1] = -levels[0]
      if segment = 2
        let levels[1] = levels[0]
      end
      * The 5 mV levels sit either side of the threshold just searched, so that a mismatch
      * sample's residual offset does not eat the overdrive.
      if segment = 3
        let levels[0] = thr[slot] + amps[3] / gain
        let levels[1] = thr[slot] - amps[3] / gain
      end
      let levels[2] = levels[0]
      let levels[3] = levels[1]
    end
    let pprev = previous / 2
    let nprev = -previous / 2
    let p0 = levels[0] / 2
    let n0 = -levels[0] / 2
    let p1 = levels[1] / 2
    let n1 = -levels[1] / 2
    let p2 = levels[2] / 2
    let n2 = -levels[2] / 2
    let p3 = levels[3] / 2
    let n3 = -levels[3] / 2
    let ta0 = first + (c0 - 1) * period + 0.85e-9
    let ta1 = ta0 + 60e-12
    let tb0 = ta0 + period
    let tb1 = tb0 + 60e-12
    let tc0 = tb0 + period
    let tc1 = tc0 + 60e-12
    let td0 = tc0 + period
    let td1 = td0 + 60e-12
    alter @vinp[pwl] = [ 0 $&pprev $&ta0 $&pprev $&ta1 $&p0 $&tb0 $&p0 $&tb1 $&p1 $&tc0 $&p1 $&tc1 $&p2 $&td0 $&p2 $&td1 $&p3 $&tlimit $&p3 ]
    alter @vinn[pwl] = [ 0 $&nprev $&ta0 $&nprev $&ta1 $&n0 $&tb0 $&n0 $&tb1 $&n1 $&tc0 $&n1 $&tc1 $&n2 $&td0 $&n2 $&td1 $&n3 $&tlimit $&n3 ]
    let previous = levels[3]

    * run to the end of the segment
    let cycles = 4 - (mode = 2)
    let tpause = first + (c0 + cycles - 1) * period + 0.8e-9 + 0.25e-9 * (mode gt 1)
    delete all
    stop when time > $&tpause
    resume
    let tnow = time[length(time) - 1]
    if (tnow lt tpause) or (tnow gt tpause + 0.1e-9)
      let failed = 1
      let busy = 0
      echo "sampler_trim: transient of job $&job paused at $&tnow s"
      break
    end

    * search pass
    * Passes narrow the window to the interval where the decision turns to 1. Within a
    * few mV of the threshold the StrongARM may not finish before reset and q then holds
    * the previous bit, so the searches read xp against xm just before reset instead of q.
    * The first pass must bracket the threshold, else the search gets one retry over
    * -0.9..0.9 V at the driver input. The ends at fast_hot and slow_bcs lie beyond the
    * 0.6 V of their first windows. Those windows stay at 0.6 V, because a wider first pass
    * put a level inside the decision band at +63 at tt and the search kept the wrong
    * interval.
    if mode = 1
      let ones = 0
      let j = 0
      while j lt 4
        let tread = first + (c0 + j) * period + 0.55e-9
        meas tran xpread find v(xdut.xp) at=$&tread
        meas tran xmread find v(xdut.xm) at=$&tread
        let reads[j] = xpread gt xmread
        let ones = ones + reads[j]
        unlet xpread xmread
        let j = j + 1
      end
      let step = (hi - lo) / 5
      if (pass = 0) and (reads[0] or (reads[3] = 0))
        if retry = 0
          let retry = 1
          let lo = -0.9 / gain
          let hi = 0.9 / gain
        else
          let failed = 1
          let busy = 0
          echo "sampler_trim: threshold of job $&job outside its window"
        end
      else
        let lo = lo + (4 - ones) * step
        let hi = lo + step
        let pass = pass + 1
      end
      if pass ge passes[slot]
        let thr[slot] = (lo + hi) / 2
        let busy = (job = 4)
      end
    end

    * calibration probe
    * Each probe is a transient of its own from its operating point, because the DAC
    * reference needs several cycles after any change of code.
    if mode = 2
      let ones = 0
      let j = 0
      while j lt 3
        let tread = first + (c0 + j) * period + 1.0e-9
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
      let b = b + 1
      if b = 6
        let codes[3] = mag * (2 * signbit - 1)
        let busy = 0
      end
      delete all
      destroy all
      let started = 0
    end

    * clock-to-q, power, input capacitance and kickback
    * The levels alternate at 40 mV, then at 400 mV on the sampler input. q rises after
    * the decision of the third cycle and falls after the fourth. The third segment holds
    * 40 mV, so q stays high, and the last alternates at 5 mV. A missed 5 mV decision
    * voids only its own figure, because the slow corner may miss it while every other
    * figure still holds.
    if mode = 3
      let toggles = 0
      let j = 0
      while j lt 4
        let tread = first + (c0 + j) * period + 1.0e-9
        meas tran qread find v(q) at=$&tread
        let toggles = toggles + ((qread gt half) = ((j - 2 * floor(j / 2) = 0) or (segment = 2)))
        unlet qread
        let j = j + 1
      end
      if (toggles lt 4) and (segment lt 3)
        let failed = 1
        let busy = 0
        echo "sampler_trim: q missed a decision in segment $&segment of job $&job"
      end
      if (toggles lt 4) and (segment = 3)
        let clkq5_missed = 1
        let busy = 0
        echo "sampler_trim: q missed a 5 mV decision in job $&job"
      end
      if toggles = 4
        * The reads 1 ns after the edge also pass a decision that lands after the clock
        * falls. Each 5 mV edge is therefore held to the fall of its own cycle.
        if (segment lt 2) or (segment = 3)
          let tfrom = first + (c0 + 2) * period - 0.2e-9
          meas tran tclk1 when v(clk)=$&half rise=1 td=$&tfrom
          meas tran tfall1 when v(clk)=$&half fall=1 td=$&tfrom
          meas tran tq1 when v(q)=$&half rise=1 td=$&tfrom
          let tfrom = first + (c0 + 3) * period - 0.2e-9
          meas tran tclk2 when v(clk)=$&half rise=1 td=$&tfrom
          meas tran tfall2 when v(clk)=$&half fall=1 td=$&tfrom
          meas tran tq2 when v(q)=$&half fall=1 td=$&tfrom
          let clkq[segment] = 1e12 * max(tq1 - tclk1, tq2 - tclk2)
          let late = (tq1 ge tfall1) or (tq2 ge tfall2)
          let high_ps = 1e12 * min(tfall1 - tclk1, tfall2 - tclk2)
          unlet tclk1 tfall1 tq1 tclk2 tfall2 tq2
        end
        if segment = 3
          let clkq5 = clkq[3]
          let busy = 0
          if late
            let clkq5_missed = 1
            echo "sampler_trim: at 5 mV q switched $&clkq5 ps after the clock edge, after the clock fell at $&high_ps ps"
          end
        end
        if segment = 0
          let tfrom = first + (c0 + 1) * period - 0.2e-9
          let tto = tfrom + 2 * period
          meas tran isupply avg i(Vdds) from=$&tfrom to=$&tto
          let power = -1e6 * isupply * supply
          let tfrom = first + (c0 + 2) * period - 0.2e-9
          let tto = tfrom + 0.6e-9
          meas tran qclk integ i(Vckm) from=$&tfrom to=$&tto
          let cclk = 1e15 * qclk / supply
          unlet isupply qclk
        end
        if segment = 1
          let tfrom = first + (c0 + 2) * period + 0.8e-9
          let tto = tfrom + period
          meas tran qin integ i(Vinpm) from=$&tfrom to=$&tto
          meas tran vfrom find v(inp) at=$&tfrom
          meas tran vto find v(inp) at=$&tto
          let swing = abs(vto - vfrom)
          let cin = 1e15 * abs(qin) / swing
          unlet qin vfrom vto
        end
        * The largest move of the differential input at the pins over the third cycle,
        * from just before its clock edge to just before the next, against its value
        * before the edge.
        if segment = 2
          let tfrom = first + (c0 + 2) * period - 0.15e-9
          let tto = tfrom + period
          meas tran kref find v(pins) at=$&tfrom
          meas tran khigh max v(pins) from=$&tfrom to=$&tto
          meas tran klow min v(pins) from=$&tfrom to=$&tto
          let kickback = 1000 * max(khigh - kref, kref - klow)
          unlet kref khigh klow
        end
      end
      let segment = segment + 1
    end

    let c0 = c0 + 4
    if (job = 4) and (mode = 1) and (busy = 1) and (pass ge passes[slot])
      let mode = 3
    end
  end
  delete all
  destroy all
  let job = job + 1
end

* thresholds on the sampler input
* Each is the driver's output at the threshold less its output at zero input, so the
* driver's own offset counts as part of the error, as it does in the lane.
let j = 3 * (1 - nominal)
while j lt 4 + 8 * nominal
  let p0 = thr[j] / 2
  let n0 = -thr[j] / 2
  alter @vinp[pwl] = [ 0 $&p0 10n $&p0 ]
  alter @vinn[pwl] = [ 0 $&n0 10n $&n0 ]
  op
  let thr[j] = v(smp_p) - v(smp_n) - zero_out
  destroy all
  let j = j + 1
end

* linearity
* The end-point line runs through the thresholds at -63 and +63. The codes are visited in
* rising order to check that the thresholds rise with them.
let order = vector(11) * 0
let order[0] = 0
let order[1] = 4
let order[2] = 5
let order[3] = 6
let order[4] = 7
let order[5] = 1
let order[6] = 8
let order[7] = 9
let order[8] = 10
let order[9] = 11
let order[10] = 2
let lsb = (thr[2] - thr[0]) / 126
let inl = 0
let monotonic = 1
let carry = 0
let j = 0
while (j lt 11) and nominal and (failed = 0)
  let k = order[j]
  let inl = max(inl, abs(thr[k] - thr[0] - (codes[k] + 63) * lsb) / lsb)
  if j gt 0
    let b = order[j - 1]
    let monotonic = monotonic and (thr[k] gt thr[b])
  end
  let j = j + 1
end
if nominal and (failed = 0)
  let carry = min(thr[10] - thr[9], thr[6] - thr[5]) / lsb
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
  let driver_offset = 1000 * zero_out
  let jitter_ps = 1e12 * worst_jitter
  let drift_mv = 1000 * worst_drift
  echo "cal_code = $&calcode"
  if nominal
    echo "offset_mv = $&offset"
    echo "range_mv = $&range"
    echo "step_mv = $&stepsize"
    echo "low_end_mv = $&lowend"
    echo "high_end_mv = $&highend"
    echo "trim_inl_steps = $&inl"
    echo "trim_monotonic = $&monotonic"
    echo "trim_carry_steps = $&carry"
    let threshold_m48 = 1000 * thr[4]
    let threshold_m32 = 1000 * thr[5]
    let threshold_m31 = 1000 * thr[6]
    let threshold_m16 = 1000 * thr[7]
    let threshold_p16 = 1000 * thr[8]
    let threshold_p31 = 1000 * thr[9]
    let threshold_p32 = 1000 * thr[10]
    let threshold_p48 = 1000 * thr[11]
    echo "threshold_m48_mv = $&threshold_m48"
    echo "threshold_m32_mv = $&threshold_m32"
    echo "threshold_m31_mv = $&threshold_m31"
    echo "threshold_m16_mv = $&threshold_m16"
    echo "threshold_p16_mv = $&threshold_p16"
    echo "threshold_p31_mv = $&threshold_p31"
    echo "threshold_p32_mv = $&threshold_p32"
    echo "threshold_p48_mv = $&threshold_p48"
  end
  echo "residual_mv = $&residual"
  echo "driver_offset_mv = $&driver_offset"
  echo "driver_gain = $&gain"
  echo "clkq_40mv_ps = $&clkq40"
  if clkq5_missed = 0
    echo "clkq_5mv_ps = $&clkq5"
  else
    echo "sampler_trim: no clkq_5mv_ps, q did not switch before the clock fell at 5 mV"
  end
  echo "clkq_full_ps = $&clkqfull"
  echo "power_uw = $&power"
  echo "cclk_ff = $&cclk"
  echo "cin_ff = $&cin"
  echo "kickback_mv = $&kickback"
  echo "ib_ua = $&ib_ua"
  echo "input_cm_mv = $&input_cm"
  echo "dac_cm_mv = $&dac_cm"
  echo "settle_period_ps = $&jitter_ps"
  echo "settle_drift_mv = $&drift_mv"
  echo "preroll_cycles_max = $&longest"
else
  echo "sampler_trim: a run or a search failed, no figures"
end
.endc

.end
