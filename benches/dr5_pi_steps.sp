Gustrel pi, every Gray step up and down with the wrap, demux dividers attached

* supplies
Vdd vdd 0 pwl(0 0 0.2n {vdd})
Vdmx vdmx 0 pwl(0 0 0.2n {vdd})

* quadrature 800 MHz clocks, 60 ps edges through 50 ohm
Vip sip 0 pulse(0 {vdd} 0 60p 60p 565p 1250p)
Vin sin 0 pulse({vdd} 0 0 60p 60p 565p 1250p)
Vqp sqp 0 pulse(0 {vdd} 312.5p 60p 60p 565p 1250p)
Vqn sqn 0 pulse({vdd} 0 312.5p 60p 60p 565p 1250p)
Rckip sip ckip 50
Rckin sin ckin 50
Rckqp sqp ckqp 50
Rckqn sqn ckqn 50

* Gray code, 0 up to 63 and over the wrap to 0, then down through the wrap to 0
* A step comes every 1.2891 ns, two code steps longer than a period, so the arrival
* slides 19.5 ps a step against the rotating register clock on the way up and
* 58.6 ps a step on the way down, and sweeps every arrival phase in both directions.
Vg0 sg0 0 pwl(0 0 18.0000n 0 18.0600n {vdd} 20.5781n {vdd} 20.6381n 0 23.1562n 0
+ 23.2163n {vdd} 25.7344n {vdd} 25.7944n 0 28.3125n 0 28.3725n {vdd} 30.8906n {vdd}
+ 30.9506n 0 33.4688n 0 33.5287n {vdd} 36.0469n {vdd} 36.1069n 0 38.6250n 0
+ 38.6850n {vdd} 41.2031n {vdd} 41.2631n 0 43.7812n 0 43.8413n {vdd} 46.3594n {vdd}
+ 46.4194n 0 48.9375n 0 48.9975n {vdd} 51.5156n {vdd} 51.5756n 0 54.0938n 0
+ 54.1538n {vdd} 56.6719n {vdd} 56.7319n 0 59.2500n 0 59.3100n {vdd} 61.8281n {vdd}
+ 61.8881n 0 64.4062n 0 64.4663n {vdd} 66.9844n {vdd} 67.0444n 0 69.5625n 0
+ 69.6225n {vdd} 72.1406n {vdd} 72.2006n 0 74.7188n 0 74.7788n {vdd} 77.2969n {vdd}
+ 77.3569n 0 79.8750n 0 79.9350n {vdd} 82.4531n {vdd} 82.5131n 0 85.0312n 0
+ 85.0913n {vdd} 87.6094n {vdd} 87.6694n 0 90.1875n 0 90.2475n {vdd} 92.7656n {vdd}
+ 92.8256n 0 95.3438n 0 95.4038n {vdd} 97.9219n {vdd} 97.9819n 0 101.7891n 0
+ 101.8491n {vdd} 104.3672n {vdd} 104.4272n 0 106.9453n 0 107.0053n {vdd} 109.5234n {vdd}
+ 109.5834n 0 112.1016n 0 112.1616n {vdd} 114.6797n {vdd} 114.7397n 0 117.2578n 0
+ 117.3178n {vdd} 119.8359n {vdd} 119.8959n 0 122.4141n 0 122.4741n {vdd} 124.9922n {vdd}
+ 125.0522n 0 127.5703n 0 127.6303n {vdd} 130.1484n {vdd} 130.2084n 0 132.7266n 0
+ 132.7866n {vdd} 135.3047n {vdd} 135.3647n 0 137.8828n 0 137.9428n {vdd} 140.4609n {vdd}
+ 140.5209n 0 143.0391n 0 143.0991n {vdd} 145.6172n {vdd} 145.6772n 0 148.1953n 0
+ 148.2553n {vdd} 150.7734n {vdd} 150.8334n 0 153.3516n 0 153.4116n {vdd} 155.9297n {vdd}
+ 155.9897n 0 158.5078n 0 158.5678n {vdd} 161.0859n {vdd} 161.1459n 0 163.6641n 0
+ 163.7241n {vdd} 166.2422n {vdd} 166.3022n 0 168.8203n 0 168.8803n {vdd} 171.3984n {vdd}
+ 171.4584n 0 173.9766n 0 174.0366n {vdd} 176.5547n {vdd} 176.6147n 0 179.1328n 0
+ 179.1928n {vdd} 181.7109n {vdd} 181.7709n 0)
Rg0 sg0 g0 50
Vg1 sg1 0 pwl(0 0 19.2891n 0 19.3491n {vdd} 24.4453n {vdd} 24.5053n 0 29.6016n 0
+ 29.6616n {vdd} 34.7578n {vdd} 34.8178n 0 39.9141n 0 39.9741n {vdd} 45.0703n {vdd}
+ 45.1303n 0 50.2266n 0 50.2866n {vdd} 55.3828n {vdd} 55.4428n 0 60.5391n 0
+ 60.5991n {vdd} 65.6953n {vdd} 65.7553n 0 70.8516n 0 70.9116n {vdd} 76.0078n {vdd}
+ 76.0678n 0 81.1641n 0 81.2241n {vdd} 86.3203n {vdd} 86.3803n 0 91.4766n 0
+ 91.5366n {vdd} 96.6328n {vdd} 96.6928n 0 103.0781n 0 103.1381n {vdd} 108.2344n {vdd}
+ 108.2944n 0 113.3906n 0 113.4506n {vdd} 118.5469n {vdd} 118.6069n 0 123.7031n 0
+ 123.7631n {vdd} 128.8594n {vdd} 128.9194n 0 134.0156n 0 134.0756n {vdd} 139.1719n {vdd}
+ 139.2319n 0 144.3281n 0 144.3881n {vdd} 149.4844n {vdd} 149.5444n 0 154.6406n 0
+ 154.7006n {vdd} 159.7969n {vdd} 159.8569n 0 164.9531n 0 165.0131n {vdd} 170.1094n {vdd}
+ 170.1694n 0 175.2656n 0 175.3256n {vdd} 180.4219n {vdd} 180.4819n 0)
Rg1 sg1 g1 50
Vg2 sg2 0 pwl(0 0 21.8672n 0 21.9272n {vdd} 32.1797n {vdd} 32.2397n 0 42.4922n 0
+ 42.5522n {vdd} 52.8047n {vdd} 52.8647n 0 63.1172n 0 63.1772n {vdd} 73.4297n {vdd}
+ 73.4897n 0 83.7422n 0 83.8022n {vdd} 94.0547n {vdd} 94.1147n 0 105.6562n 0
+ 105.7163n {vdd} 115.9688n {vdd} 116.0288n 0 126.2812n 0 126.3413n {vdd} 136.5938n {vdd}
+ 136.6538n 0 146.9062n 0 146.9663n {vdd} 157.2188n {vdd} 157.2788n 0 167.5312n 0
+ 167.5913n {vdd} 177.8438n {vdd} 177.9038n 0)
Rg2 sg2 g2 50
Vg3 sg3 0 pwl(0 0 27.0234n 0 27.0834n {vdd} 47.6484n {vdd} 47.7084n 0 68.2734n 0
+ 68.3334n {vdd} 88.8984n {vdd} 88.9584n 0 110.8125n 0 110.8725n {vdd} 131.4375n {vdd}
+ 131.4975n 0 152.0625n 0 152.1225n {vdd} 172.6875n {vdd} 172.7475n 0)
Rg3 sg3 g3 50
Vg4 sg4 0 pwl(0 0 37.3359n 0 37.3959n {vdd} 78.5859n {vdd} 78.6459n 0 121.1250n 0
+ 121.1850n {vdd} 162.3750n {vdd} 162.4350n 0)
Rg4 sg4 g4 50
Vg5 sg5 0 pwl(0 0 57.9609n 0 58.0209n {vdd} 99.2109n {vdd} 99.2709n 0 100.5000n 0
+ 100.5600n {vdd} 141.7500n {vdd} 141.8100n 0)
Rg5 sg5 g5 50

Xpi ckip ckin ckqp ckqn g0 g1 g2 g3 g4 g5 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ dk0 dk1 dk2 dk3 dk4 dk5 dk6 dk7 vdd 0 pi

* data demux, host reset released early, dividers reset from its own rsync
Vrstb srstb 0 pwl(0 0 1.5n 0 1.56n {vdd})
Rrstb srstb rstb 50
Xdemux 0 0 0 0 dk0 dk1 dk2 dk3 dk4 dk5 dk6 dk7 rstb rsync rsync
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ clk200 clk100 vdmx 0 demux

* other loads
* The sampler clock pins and the edge demux are stand-ins here: 30 fF of sampler
* clock plus 10 fF of wire on every ph, and the second demux input plus wire on every dk.
XCph0 ph0 0 cparasitic c=40f
XCph1 ph1 0 cparasitic c=40f
XCph2 ph2 0 cparasitic c=40f
XCph3 ph3 0 cparasitic c=40f
XCph4 ph4 0 cparasitic c=40f
XCph5 ph5 0 cparasitic c=40f
XCph6 ph6 0 cparasitic c=40f
XCph7 ph7 0 cparasitic c=40f
XCdk0 dk0 0 cparasitic c=44f
XCdk1 dk1 0 cparasitic c=44f
XCdk2 dk2 0 cparasitic c=44f
XCdk3 dk3 0 cparasitic c=44f
XCdk4 dk4 0 cparasitic c=44f
XCdk5 dk5 0 cparasitic c=44f
XCdk6 dk6 0 cparasitic c=44f
XCdk7 dk7 0 cparasitic c=44f
XCd0 dout0 0 cparasitic c=5f
XCd1 dout1 0 cparasitic c=5f
XCd2 dout2 0 cparasitic c=5f
XCd3 dout3 0 cparasitic c=5f
XCd4 dout4 0 cparasitic c=5f
XCd5 dout5 0 cparasitic c=5f
XCd6 dout6 0 cparasitic c=5f
XCd7 dout7 0 cparasitic c=5f
XCd8 dout8 0 cparasitic c=5f
XCd9 dout9 0 cparasitic c=5f
XCd10 dout10 0 cparasitic c=5f
XCd11 dout11 0 cparasitic c=5f
XCd12 dout12 0 cparasitic c=5f
XCd13 dout13 0 cparasitic c=5f
XCd14 dout14 0 cparasitic c=5f
XCd15 dout15 0 cparasitic c=5f
XCclk100 clk100 0 cparasitic c=20f

* The dynamic flop nodes stop the operating point from converging, so the run starts
* from zero with the supply ramp.
* Coarse output steps and a looser reltol keep the run short, at the cost of about
* 2 ps of edge accuracy.
.option reltol=3e-3

.control
set num_threads=1
tran 20p 185.000n uic

let vh = 0.5 * v(vdd)[length(v(vdd)) - 1]
let period = 1.25n
let tsettle = 12.000n
let tstart = 18.000n
let tend = 183.000n
let failed = 0

* settled before the sweep
* Code 0 is held until 18 ns, so every ph0 period from 12 ns on must be 1250 ps within 1 ps.
let settle_error = 0
let count = 0
let previous = -1
let n = 1
while n <= 8
  let t = -1
  meas tran t when v(ph0)=$&vh rise=$&n td=$&tsettle
  if t < 0
    break
  end
  if t > tstart
    break
  end
  if previous > 0
    let error = abs(t - previous - period)
    if error > settle_error
      let settle_error = error
    end
    let count = count + 1
  end
  let previous = t
  let n = n + 1
end
if count < 3
  echo "error: only $&count ph0 periods before the sweep"
  let failed = failed + 1
end
if settle_error > 1p
  let settle_ps = settle_error * 1e12
  echo "error: not settled before the sweep, ph0 period off by $&settle_ps ps"
  let failed = failed + 1
end

* rising edges of the 16 clock outputs, and the narrowest pulse
let nmax = 140
let edges = vector(nmax)
let min_pulse = 1
let runts = 0
let excess = -1
let step_max = 0
let merge = 3e-12
foreach sig ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 dk0 dk1 dk2 dk3 dk4 dk5 dk6 dk7
  let edges = edges * 0
  let count = 0
  let previous_fall = 0
  let n = 1
  while n <= nmax
    let trise = -1
    let tfall = -1
    meas tran trise when v($sig)=$&vh rise=$&n td=$&tstart
    if trise < 0
      break
    end
    if trise > tend
      break
    end
    meas tran tfall when v($sig)=$&vh fall=1 td=$&trise
    if tfall < 0
      let failed = failed + 1
      break
    end
    if tfall - trise < min_pulse
      let min_pulse = tfall - trise
    end
    if count > 0
      if trise - previous_fall < min_pulse
        let min_pulse = trise - previous_fall
      end
    end
    let previous_fall = tfall
    let edges[count] = trise
    let count = count + 1
    let n = n + 1
  end
  if count < 120
    echo "error: $sig shows only $&count rising edges during the sweep"
    let failed = failed + 1
  end

  * The largest step is the widest gap between neighbouring edge phases, over both
  * sweeps. A hop only adds a phase point and so can never widen a gap.
  let phases = vector(count)
  let k = 0
  while k < count
    let phases[k] = edges[k] - period * floor(edges[k] / period)
    let k = k + 1
  end
  let widest = 0
  let k = 0
  while k < count
    let distance = phases - phases[k]
    let distance = distance - period * floor(distance / period)
    let distance = distance + period * (distance lt merge)
    let gap = vecmin(distance)
    if gap > widest
      let widest = gap
    end
    let k = k + 1
  end
  if widest > step_max
    let step_max = widest
  end

  * every interval within that step of the period
  * Phases closer than the merge width count as one, so the limit carries it too.
  * Each interval outside is printed without an equals sign, so it is no figure.
  let limit_ps = floor((widest + merge) * 1e13 + 0.5) / 10
  let period_ps = floor(period * 1e13 + 0.5) / 10
  let k = 0
  while k < count - 1
    let move = abs(edges[k + 1] - edges[k] - period)
    if move > widest + merge
      let runts = runts + 1
      let at_ns = floor(edges[k + 1] * 1e12 + 0.5) / 1000
      let interval_ps = floor((edges[k + 1] - edges[k]) * 1e13 + 0.5) / 10
      echo "outside: $sig rise at $&at_ns ns, interval $&interval_ps ps, limit $&period_ps +- $&limit_ps ps"
    end
    if move - widest - merge > excess
      let excess = move - widest - merge
    end
    let k = k + 1
  end
end

* clk100 periods over the stepping
* The search stops at the last rising edge of the run, because a search past it fails
* and signoff voids the run.
let t = -1
meas tran t when v(clk100)=$&vh rise=last
let clk_last = t
let clk_min = 1
let clk_max = 0
let previous = -1
let count = 0
let n = 1
while n <= 30
  if previous > clk_last - 1p
    break
  end
  let t = -1
  meas tran t when v(clk100)=$&vh rise=$&n td=$&tstart
  if t < 0
    break
  end
  if t > tend
    break
  end
  if previous > 0
    let period = t - previous
    if period < clk_min
      let clk_min = period
    end
    if period > clk_max
      let clk_max = period
    end
    let count = count + 1
  end
  let previous = t
  let n = n + 1
end
if count < 10
  echo "error: clk100 shows only $&count periods during the steps"
  let failed = failed + 1
end

if failed > 0
  echo "error: $&failed measurements failed"
  quit 1
end

let min_pulse_ps = min_pulse * 1e12
let clk100_min_ns = clk_min * 1e9
let clk100_max_ns = clk_max * 1e9
let step_max_ps = step_max * 1e12
let excess_ps = excess * 1e12
echo "min_pulse_ps = $&min_pulse_ps"
echo "clk100_min_ns = $&clk100_min_ns"
echo "clk100_max_ns = $&clk100_max_ns"
echo "runts = $&runts"
echo "step_max_ps = $&step_max_ps"
echo "interval_excess_ps = $&excess_ps"
.endc
.end
