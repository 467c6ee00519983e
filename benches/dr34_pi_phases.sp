Gustrel pi, eight phase positions and demux clocks with their loads

* supplies, the pi on its own source for power
Vdd vdd 0 pwl(0 0 0.2n {vdd})

* quadrature 800 MHz clocks, 60 ps edges through 50 ohm
Vip sip 0 pulse(0 {vdd} 0 60p 60p 565p 1250p)
Vin sin 0 pulse({vdd} 0 0 60p 60p 565p 1250p)
Vqp sqp 0 pulse(0 {vdd} 312.5p 60p 60p 565p 1250p)
Vqn sqn 0 pulse({vdd} 0 312.5p 60p 60p 565p 1250p)
Rckip sip ckip 50
Rckin sin ckin 50
Rckqp sqp ckqp 50
Rckqn sqn ckqn 50

* Gray code 0 5 16 37 53
* Code 0 runs through the start-up to 17.35 ns and every later code is held 12 periods.
* At slow the start-up settles by about 15 ns and a code change within 11 periods.
* Each change falls 1.1 ns after a rising edge of ckip, so every code meets the register
* clock at the same point.
Vg0 sg0 0 pwl(0 0 17.35n 0 17.41n {vdd} 32.35n {vdd} 32.41n 0 47.35n 0 47.41n {vdd})
Rg0 sg0 g0 50
Vg1 sg1 0 pwl(0 0 17.35n 0 17.41n {vdd} 32.35n {vdd} 32.41n 0 47.35n 0 47.41n {vdd})
Rg1 sg1 g1 50
Vg2 sg2 0 pwl(0 0 17.35n 0 17.41n {vdd} 32.35n {vdd} 32.41n 0 47.35n 0 47.41n {vdd})
Rg2 sg2 g2 50
Vg3 sg3 0 pwl(0 0 32.35n 0 32.41n {vdd} 47.35n {vdd} 47.41n 0 62.35n 0 62.41n {vdd})
Rg3 sg3 g3 50
Vg4 sg4 0 pwl(0 0 32.35n 0 32.41n {vdd} 62.35n {vdd} 62.41n 0)
Rg4 sg4 g4 50
Vg5 sg5 0 pwl(0 0 47.35n 0 47.41n {vdd})
Rg5 sg5 g5 50

Xpi ckip ckin ckqp ckqn g0 g1 g2 g3 g4 g5 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ dk0 dk1 dk2 dk3 dk4 dk5 dk6 dk7 vdd 0 pi

* loads
* Every ph clocks one real sampler (trims 0) through 10 fF of wire. Its inputs sit
* 10 mV apart about mid-rail so that no decision hangs. The samplers' DAC references
* come from 10 uA sources, what the bias block gives once it has started (about 100 ns
* from cold). A sampler's clock pin does not load the phase any differently meanwhile:
* one clocked through 1 kohm gave the same edge within 0.003 ps from 5 to 75 ns.
* Every dk drives the data demux and the rotated edge demux through 40 fF of wire.
Vload vload 0 pwl(0 0 0.2n {vdd})
Vinp inp 0 {vdd/2 + 0.005}
Vinn inn 0 {vdd/2 - 0.005}
Iib0 vload ib0 10u
Xsampler0 inp inn ph0 0 0 0 0 0 0 0 ib0 q0 qb0 vload 0 sampler
XCph0 ph0 0 cparasitic c=10f
Iib1 vload ib1 10u
Xsampler1 inp inn ph1 0 0 0 0 0 0 0 ib1 q1 qb1 vload 0 sampler
XCph1 ph1 0 cparasitic c=10f
Iib2 vload ib2 10u
Xsampler2 inp inn ph2 0 0 0 0 0 0 0 ib2 q2 qb2 vload 0 sampler
XCph2 ph2 0 cparasitic c=10f
Iib3 vload ib3 10u
Xsampler3 inp inn ph3 0 0 0 0 0 0 0 ib3 q3 qb3 vload 0 sampler
XCph3 ph3 0 cparasitic c=10f
Iib4 vload ib4 10u
Xsampler4 inp inn ph4 0 0 0 0 0 0 0 ib4 q4 qb4 vload 0 sampler
XCph4 ph4 0 cparasitic c=10f
Iib5 vload ib5 10u
Xsampler5 inp inn ph5 0 0 0 0 0 0 0 ib5 q5 qb5 vload 0 sampler
XCph5 ph5 0 cparasitic c=10f
Iib6 vload ib6 10u
Xsampler6 inp inn ph6 0 0 0 0 0 0 0 ib6 q6 qb6 vload 0 sampler
XCph6 ph6 0 cparasitic c=10f
Iib7 vload ib7 10u
Xsampler7 inp inn ph7 0 0 0 0 0 0 0 ib7 q7 qb7 vload 0 sampler
XCph7 ph7 0 cparasitic c=10f
Vrstb srstb 0 pwl(0 0 1.5n 0 1.56n {vdd})
Rrstb srstb rstb 50
Xdata q0 q2 q4 q6 dk0 dk1 dk2 dk3 dk4 dk5 dk6 dk7 rstb rsync rsync
+ dd0 dd1 dd2 dd3 dd4 dd5 dd6 dd7 dd8 dd9 dd10 dd11 dd12 dd13 dd14 dd15 dclk200 clk100 vload 0 demux
Xedge q1 q3 q5 q7 dk1 dk2 dk3 dk4 dk5 dk6 dk7 dk0 rsync ersync rsync
+ ed0 ed1 ed2 ed3 ed4 ed5 ed6 ed7 ed8 ed9 ed10 ed11 ed12 ed13 ed14 ed15 eclk200 eclk100 vload 0 demux
XCdk0 dk0 0 cparasitic c=40f
XCdk1 dk1 0 cparasitic c=40f
XCdk2 dk2 0 cparasitic c=40f
XCdk3 dk3 0 cparasitic c=40f
XCdk4 dk4 0 cparasitic c=40f
XCdk5 dk5 0 cparasitic c=40f
XCdk6 dk6 0 cparasitic c=40f
XCdk7 dk7 0 cparasitic c=40f

* The dynamic flop nodes stop the operating point from converging, so the run starts
* from zero with the supply ramp.
* Coarse output steps and a looser reltol keep the run short, at the cost of about
* 2 ps of edge accuracy.
.option reltol=3e-3

.control
set num_threads=1

* The run goes 1.5 ns past the last code's hold, so that the edge search always finds
* an edge after it.
tran 20p 78.85n 0 20p uic

let period = 1.25n
let first = 17.35n
let hold = 12 * period
let tol = 1p
let ncode = 5
let vh = 0.5 * v(vdd)[length(v(vdd)) - 1]
let failed = 0
compose code values 0 5 16 37 53
let change = vector(ncode + 1)
let j = 1
while j <= ncode
  let change[j] = first + (j - 1) * hold
  let j = j + 1
end
let phase0 = vector(ncode)
let spacing_err = 0
let duty_err = 0
let dk_min = 1
let dk_max = -1
let settle_max = 0
let charge = 0
let span = 0

let n = 0
while n < ncode
  let c = code[n]
  let tstart = change[n]
  let tstop = change[n + 1]

  * window of each phase
  * Right after a change the outputs still run on the old code and look settled, so a
  * phase's window counts two periods within tol after its last period outside tol.
  let twindow = 0
  let unsettled = 0
  foreach k 0 1 2 3 4 5 6 7
    let previous = -1
    let good = 0
    let moved = 0
    let tsettled = -1
    let m = 1
    while m <= 40
      let t = -1
      meas tran t when v(ph$k)=$&vh rise=$&m td=$&tstart
      if t < 0
        break
      end
      if t > tstop
        break
      end
      if previous > 0
        if abs(t - previous - period) > tol
          let moved = 1
          let good = 0
          let tsettled = -1
        else
          let good = good + 1
          if good = 2
            let tsettled = t
          end
        end
      end
      let previous = t
      let m = m + 1
    end
    if m > 40
      echo "error: ph$k gave more than 40 edges at code $&c"
      let unsettled = unsettled + 1
    end
    if n > 0
      if moved = 0
        echo "error: ph$k did not move at code $&c"
        let unsettled = unsettled + 1
      end
    end
    if tsettled < 0
      echo "error: ph$k did not settle within 1 ps at code $&c before the next code"
      let unsettled = unsettled + 1
    end
    if tsettled > twindow
      let twindow = tsettled
    end
  end
  if unsettled > 0
    let failed = failed + unsettled
    let n = n + 1
    continue
  end

  * Code 0 starts with the supply, so only the later codes count here.
  if n > 0
    let periods = ceil((twindow - tstart) / period)
    if periods > settle_max
      let settle_max = periods
    end
  end

  * figures of this code, from the last edges before the window
  * Every phase's settled stretch begins at least two periods before the window, so
  * the last rising edge of each phase before it is already settled.
  let tbegin = twindow - period
  let tlast = twindow
  let first_rise = 0
  let previous = 0
  foreach k 0 1 2 3 4 5 6 7
    let trise = -1
    let tfall = -1
    let tdk = -1
    meas tran trise when v(ph$k)=$&vh rise=1 td=$&tbegin
    if trise < 0
      let failed = failed + 1
      let trise = twindow
    end
    meas tran tfall when v(ph$k)=$&vh fall=1 td=$&trise
    let tstart_dk = trise - period / 2
    meas tran tdk when v(dk$k)=$&vh rise=1 td=$&tstart_dk
    if tfall < 0
      let failed = failed + 1
    end
    if tdk < 0
      let failed = failed + 1
    end
    if tfall > tlast
      let tlast = tfall
    end
    if tdk > tlast
      let tlast = tdk
    end
    let duty = abs((tfall - trise) / period - 0.5) * 100
    if duty > duty_err
      let duty_err = duty
    end
    let skew = tdk - trise
    if skew < dk_min
      let dk_min = skew
    end
    if skew > dk_max
      let dk_max = skew
    end
    if $k = 0
      let first_rise = trise
    else
      let gap = trise - previous
      let gap = gap - period * floor(gap / period)
      let err = abs(gap - period / 8)
      if err > spacing_err
        let spacing_err = err
      end
    end
    let previous = trise
  end
  let gap = first_rise + period - previous
  let gap = gap - period * floor(gap / period)
  let err = abs(gap - period / 8)
  if err > spacing_err
    let spacing_err = err
  end
  if tlast > tstop
    echo "error: code $&c settled too late to be read before the next code"
    let failed = failed + 1
  end

  * ph0 against the ckip edge before it
  let tref = -1
  let tstart_ref = first_rise - period
  meas tran tref when v(ckip)=$&vh rise=1 td=$&tstart_ref
  if tref < 0
    let failed = failed + 1
    let tref = first_rise
  end
  let phase0[n] = first_rise - tref

  * supply charge over whole periods from the window to the next code
  let tpower = -1
  meas tran tpower when v(ckip)=$&vh rise=1 td=$&tbegin
  if tpower < 0
    let failed = failed + 1
    let tpower = tstop
  end
  let tend = tpower + period * floor((tstop - tpower) / period)
  if tend > tpower
    let q = 0
    meas tran q integ i(vdd) from=$&tpower to=$&tend
    let charge = charge + q
    let span = span + tend - tpower
  end
  let n = n + 1
end

* unwrap ph0 against the nominal 64 steps a period, then fit a line
let unwrapped = vector(ncode)
let j = 0
while j < ncode
  let expected = phase0[0] + code[j] * period / 64
  let unwrapped[j] = phase0[j] + period * floor((expected - phase0[j]) / period + 0.5)
  let j = j + 1
end
let cmean = mean(code)
let pmean = mean(unwrapped)
let slope = mean((code - cmean) * (unwrapped - pmean)) / mean((code - cmean) * (code - cmean))
let residual = unwrapped - (pmean + slope * (code - cmean))
let inl = vecmax(abs(residual))
if span > 0
  let power = -charge / span * 2 * vh
else
  echo "error: no whole period after any window to measure the supply current"
  let failed = failed + 1
end

if failed > 0
  echo "error: $&failed measurements failed"
  quit 1
end

let j = 0
while j < ncode
  let c = code[j]
  let p = unwrapped[j] * 1e12
  set cc = "$&c"
  echo phase_code{$cc}_ps = $&p
  let j = j + 1
end
let spacing_err_ps = spacing_err * 1e12
let dk_skew_ps = (dk_max - dk_min) * 1e12
let duty_err_pct = duty_err
let step_ps = slope * 1e12
let inl_ps = inl * 1e12
let power_mw = power * 1e3
let settle_periods_max = settle_max
echo "spacing_err_ps = $&spacing_err_ps"
echo "dk_skew_ps = $&dk_skew_ps"
echo "duty_err_pct = $&duty_err_pct"
echo "step_ps = $&step_ps"
echo "inl_ps = $&inl_ps"
echo "power_mw = $&power_mw"
echo "settle_periods_max = $&settle_periods_max"
.endc
.end
