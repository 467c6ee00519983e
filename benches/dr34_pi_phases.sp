Gustrel pi, eight phase positions and demux clocks with their loads

* supplies, the pi on its own source for power
Vdd vdd 0 pwl(0 0 0.2n {vdd})
Vload vload 0 pwl(0 0 0.2n {vdd})

* quadrature 800 MHz clocks, 60 ps edges through 50 ohm
Vip sip 0 pulse(0 {vdd} 0 60p 60p 565p 1250p)
Vin sin 0 pulse({vdd} 0 0 60p 60p 565p 1250p)
Vqp sqp 0 pulse(0 {vdd} 312.5p 60p 60p 565p 1250p)
Vqn sqn 0 pulse({vdd} 0 312.5p 60p 60p 565p 1250p)
Rckip sip ckip 50
Rckin sin ckin 50
Rckqp sqp ckqp 50
Rckqn sqn ckqn 50

* Gray code 0 5 16 37 53, one code every 5 ns
Vg0 sg0 0 pwl(0 0 7.6n 0 7.66n {vdd} 12.6n {vdd} 12.66n 0 17.6n 0 17.66n {vdd})
Rg0 sg0 g0 50
Vg1 sg1 0 pwl(0 0 7.6n 0 7.66n {vdd} 12.6n {vdd} 12.66n 0 17.6n 0 17.66n {vdd})
Rg1 sg1 g1 50
Vg2 sg2 0 pwl(0 0 7.6n 0 7.66n {vdd} 12.6n {vdd} 12.66n 0 17.6n 0 17.66n {vdd})
Rg2 sg2 g2 50
Vg3 sg3 0 pwl(0 0 12.6n 0 12.66n {vdd} 17.6n {vdd} 17.66n 0 22.6n 0 22.66n {vdd})
Rg3 sg3 g3 50
Vg4 sg4 0 pwl(0 0 12.6n 0 12.66n {vdd} 22.6n {vdd} 22.66n 0)
Rg4 sg4 g4 50
Vg5 sg5 0 pwl(0 0 17.6n 0 17.66n {vdd})
Rg5 sg5 g5 50

Xpi ckip ckin ckqp ckqn g0 g1 g2 g3 g4 g5 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ dk0 dk1 dk2 dk3 dk4 dk5 dk6 dk7 vdd 0 pi

* loads
* Stand-ins until the sampler and demux cells are wired in: one sampler clock pin
* (30 fF) plus 10 fF of wire on every ph, two demux inputs and wire (50 fF) on every dk.
XCph0 ph0 0 cparasitic c=40f
XCph1 ph1 0 cparasitic c=40f
XCph2 ph2 0 cparasitic c=40f
XCph3 ph3 0 cparasitic c=40f
XCph4 ph4 0 cparasitic c=40f
XCph5 ph5 0 cparasitic c=40f
XCph6 ph6 0 cparasitic c=40f
XCph7 ph7 0 cparasitic c=40f
XCdk0 dk0 0 cparasitic c=50f
XCdk1 dk1 0 cparasitic c=50f
XCdk2 dk2 0 cparasitic c=50f
XCdk3 dk3 0 cparasitic c=50f
XCdk4 dk4 0 cparasitic c=50f
XCdk5 dk5 0 cparasitic c=50f
XCdk6 dk6 0 cparasitic c=50f
XCdk7 dk7 0 cparasitic c=50f

* Coarse output steps and a looser reltol keep the run short, at the cost of about
* 2 ps of edge accuracy.
.option reltol=3e-3

.control
tran 20p 28.6n uic

let period = 1.25n
let ncode = 5
let vh = 0.5 * v(vdd)[length(v(vdd)) - 1]
let failed = 0
compose code values 0 5 16 37 53
let phase0 = vector(ncode)
let spacing_err = 0
let duty_err = 0
let dk_min = 1
let dk_max = -1
let n = 0

foreach win 5n 10n 15n 20n 25n
  let tref = -1
  meas tran tref when v(ckip)=$&vh rise=1 td=$win
  if tref < 0
    let failed = failed + 1
    let tref = 0
  end
  let first = 0
  let previous = 0
  foreach k 0 1 2 3 4 5 6 7
    let trise = -1
    let tfall = -1
    let tdk = -1
    meas tran trise when v(ph$k)=$&vh rise=1 td=$&tref
    if trise < 0
      let failed = failed + 1
      let trise = 0
    end
    meas tran tfall when v(ph$k)=$&vh fall=1 td=$&trise
    let tstart = trise - period / 2
    meas tran tdk when v(dk$k)=$&vh rise=1 td=$&tstart
    if tfall < 0
      let failed = failed + 1
    end
    if tdk < 0
      let failed = failed + 1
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
      let first = trise
      let phase0[n] = trise - tref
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
  let gap = first + period - previous
  let gap = gap - period * floor(gap / period)
  let err = abs(gap - period / 8)
  if err > spacing_err
    let spacing_err = err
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

meas tran ipi avg i(vdd) from=5n to=28.6n
let power = -ipi * 2 * vh

if failed > 0
  echo "error: $&failed edge measurements failed"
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
echo "spacing_err_ps = $&spacing_err_ps"
echo "dk_skew_ps = $&dk_skew_ps"
echo "duty_err_pct = $&duty_err_pct"
echo "step_ps = $&step_ps"
echo "inl_ps = $&inl_ps"
echo "power_mw = $&power_mw"
.endc
.end
