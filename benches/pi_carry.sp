Gustrel pi mixer, phase steps at the binary carries

.include $ROOT/circuits/pi/pi_inv.sp
.include $ROOT/circuits/pi/pi_tgmux.sp
.include $ROOT/circuits/pi/pi_slice.sp
.include $ROOT/circuits/pi/pi_mixer.sp
.include $ROOT/circuits/pi/pi_clkrx.sp

* supply
Vdd vdd 0 {vdd}

* quadrature 800 MHz clocks, 60 ps edges through 50 ohm
Vip sip 0 pulse(0 {vdd} 0 60p 60p 565p 1250p)
Vin sin 0 pulse({vdd} 0 0 60p 60p 565p 1250p)
Vqp sqp 0 pulse(0 {vdd} 312.5p 60p 60p 565p 1250p)
Vqn sqn 0 pulse({vdd} 0 312.5p 60p 60p 565p 1250p)
Rckip sip ckip 50
Rckin sin ckin 50
Rckqp sqp ckqp 50
Rckqn sqn ckqn 50

* clock receivers
XRi ckip ckin ci cib vdd 0 pi_clkrx
XRq ckqp ckqn cq cqb vdd 0 pi_clkrx

* weights, code 3 at the start as codes[0] below
* The control block rewrites these lists once the lines' crossing is known.
Vt0 st0 0 pwl(0 {vdd} 1n {vdd})
Vt1 st1 0 pwl(0 {vdd} 1n {vdd})
Vt2 st2 0 pwl(0 0 1n 0)
Vt3 st3 0 pwl(0 0 1n 0)
Vte ste 0 0
Vtb0 stb0 0 pwl(0 0 1n 0)
Vtb1 stb1 0 pwl(0 0 1n 0)
Vtb2 stb2 0 pwl(0 {vdd} 1n {vdd})
Vtb3 stb3 0 pwl(0 {vdd} 1n {vdd})
Vtbe stbe 0 {vdd}
Rt0 st0 t0 50
Rt1 st1 t1 50
Rt2 st2 t2 50
Rt3 st3 t3 50
Rte ste te 50
Rtb0 stb0 tb0 50
Rtb1 stb1 tb1 50
Rtb2 stb2 tb2 50
Rtb3 stb3 tb3 50
Rtbe stbe tbe 50

* mixer in quadrant 0, A line on I and B line on Q
Xdut ci cib cq cqb 0 vdd 0 vdd t0 t1 t2 t3 te tb0 tb1 tb2 tb3 tbe outn vdd 0 pi_mixer

* load of one mixer output inside pi
* It drives four blender inputs, two of them in one blender, and the output load inverter.
XLa outn blend0 vdd 0 pi_inv wn=0.3u wp=1.2u
XLb outn blend0 vdd 0 pi_inv wn=0.3u wp=1.2u
XLc outn blend1 vdd 0 pi_inv wn=0.3u wp=1.2u
XLd outn blend7 vdd 0 pi_inv wn=0.3u wp=1.2u
XLt outn spare vdd 0 pi_inv wn=0.6u wp=1.2u

.control
set num_threads=1

* The mixer holds no dynamic node, so the run starts from the operating point.
* Each code is held four periods. After a change the phase rings for about three
* periods at the slow corner, by up to 2 ps. Code 3 runs 7.5 ns first, because there
* the start-up takes about 6 ns to settle within 0.5 ps.
* A 10 ps step puts the figures within 0.3 ps of a 4 ps step's, at 60% of its CPU.
let period = 1.25e-9
let hold = 4
let edge = 60e-12
let maxstep = 10e-12
let tpause = 7.5e-9
let tend = tpause + (5 * hold + 1) * period
let failed = 0
let codes = vector(6)
let codes[0] = 3
let codes[1] = 4
let codes[2] = 7
let codes[3] = 8
let codes[4] = 11
let codes[5] = 12
let switches = vector(7) * 0
let phases = vector(6) * 0

* code 3 until the pause
stop when time > $&tpause
tran 1p $&tend 0 $&maxstep
let tnow = time[length(time) - 1]
if (tnow lt tpause) or (tnow gt tpause + 0.1e-9)
  echo "error: the run paused at $&tnow s"
  quit 1
end
let supply = v(vdd)[length(v(vdd)) - 1]
let vh = supply / 2

* weight switching instants
* Each code takes over where the falling A line crosses the rising B line. Both lines
* are then high and the mix node sits at ground, where the new weights do not disturb
* it. Where the lines cross low instead, the slow corner still has the mix node rising.
let tfrom = tpause - period + edge
let tcross = -1
meas tran tcross when v(xdut.line_a)=v(xdut.line_b) fall=1 td=$&tfrom
if tcross lt 0
  echo "error: the A line does not fall through the B line after $&tfrom s"
  quit 1
end
let k = 1
while k le 6
  let switches[k] = tcross + period + (k - 1) * hold * period
  let k = k + 1
end

* weight lists
* Each bit holds its level of code 3 to the first switch, then takes each code's in a
* 60 ps edge centred on its switch.
let bit = 1
foreach pin 0 1 2 3
  let level = supply * (floor(codes[0] / bit) - 2 * floor(codes[0] / (2 * bit)))
  let other = supply - level
  set weight = ( 0 $&level )
  set complement = ( 0 $&other )
  let k = 1
  while k le 5
    let tstart = switches[k] - edge / 2
    let tstop = switches[k] + edge / 2
    set weight = ( $weight $&tstart $&level )
    set complement = ( $complement $&tstart $&other )
    let level = supply * (floor(codes[k] / bit) - 2 * floor(codes[k] / (2 * bit)))
    let other = supply - level
    set weight = ( $weight $&tstop $&level )
    set complement = ( $complement $&tstop $&other )
    let k = k + 1
  end
  alter @vt{$pin}[pwl] = [ $weight ]
  alter @vtb{$pin}[pwl] = [ $complement ]
  let bit = 2 * bit
end

* run through the codes
delete all
resume
let tnow = time[length(time) - 1]
if tnow lt tend - 1e-12
  echo "error: the run stopped at $&tnow s"
  quit 1
end

* mix node quiet through every weight edge
let mix_max = 0
let k = 1
while k le 5
  foreach side -1 1
    let tat = switches[k] + $side * edge / 2
    let vmix = 2 * supply
    meas tran vmix find v(xdut.mix) at=$&tat
    let mix_max = max(mix_max, vmix)
  end
  let k = k + 1
end
if mix_max gt supply / 10
  let mix_mv = 1000 * mix_max
  echo "error: the mix node rose to $&mix_mv mV during a weight edge"
  let failed = failed + 1
end

* phase of each code
* The output's falling edge is the one that raises a ph, so it is the one read. A
* code's last falling edge of the output follows the last rise of the A line before
* the next switch, and the edge a period earlier gives the settled period.
let settle_max = 0
let k = 0
while k le 5
  let tfrom = switches[k + 1] - period
  let tline = -1
  meas tran tline when v(xdut.line_a)=$&vh rise=1 td=$&tfrom
  let tlast = -1
  let tprev = -1
  if tline gt 0
    meas tran tlast when v(outn)=$&vh fall=1 td=$&tline
    let tfrom = tline - period
    meas tran tprev when v(outn)=$&vh fall=1 td=$&tfrom
  end
  if (tline lt 0) or (tlast lt 0) or (tprev lt 0)
    let code = codes[k]
    echo "error: no settled output edge at code $&code"
    let failed = failed + 1
  else
    let phases[k] = tlast
    let settle_max = max(settle_max, abs(tlast - tprev - period))
  end
  let k = k + 1
end
if settle_max gt 1e-12
  let settle_ps = 1e12 * settle_max
  echo "error: the output period is off by $&settle_ps ps at the end of a code"
  let failed = failed + 1
end

if failed gt 0
  echo "error: $&failed checks failed"
  quit 1
end

* steps at the carries, later is positive
let step_3_4 = 1e12 * (phases[1] - phases[0] - hold * period)
let step_7_8 = 1e12 * (phases[3] - phases[2] - hold * period)
let step_11_12 = 1e12 * (phases[5] - phases[4] - hold * period)
let step_min = min(step_3_4, min(step_7_8, step_11_12))
let settle_ps = floor(1e14 * settle_max + 0.5) / 100
let mix_mv = 1000 * mix_max
echo "carry_step_3_4_ps = $&step_3_4"
echo "carry_step_7_8_ps = $&step_7_8"
echo "carry_step_11_12_ps = $&step_11_12"
echo "carry_step_min_ps = $&step_min"
echo "settle_period_ps = $&settle_ps"
echo "switch_mix_mv = $&mix_mv"
.endc

.end
