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
Vg0 sg0 0 pwl(0 0 10.0000n 0 10.0600n {vdd} 12.5781n {vdd} 12.6381n 0 15.1562n 0
+ 15.2163n {vdd} 17.7344n {vdd} 17.7944n 0 20.3125n 0 20.3725n {vdd} 22.8906n {vdd}
+ 22.9506n 0 25.4688n 0 25.5287n {vdd} 28.0469n {vdd} 28.1069n 0 30.6250n 0
+ 30.6850n {vdd} 33.2031n {vdd} 33.2631n 0 35.7812n 0 35.8413n {vdd} 38.3594n {vdd}
+ 38.4194n 0 40.9375n 0 40.9975n {vdd} 43.5156n {vdd} 43.5756n 0 46.0938n 0
+ 46.1538n {vdd} 48.6719n {vdd} 48.7319n 0 51.2500n 0 51.3100n {vdd} 53.8281n {vdd}
+ 53.8881n 0 56.4062n 0 56.4663n {vdd} 58.9844n {vdd} 59.0444n 0 61.5625n 0
+ 61.6225n {vdd} 64.1406n {vdd} 64.2006n 0 66.7188n 0 66.7788n {vdd} 69.2969n {vdd}
+ 69.3569n 0 71.8750n 0 71.9350n {vdd} 74.4531n {vdd} 74.5131n 0 77.0312n 0
+ 77.0913n {vdd} 79.6094n {vdd} 79.6694n 0 82.1875n 0 82.2475n {vdd} 84.7656n {vdd}
+ 84.8256n 0 87.3438n 0 87.4038n {vdd} 89.9219n {vdd} 89.9819n 0 93.7891n 0
+ 93.8491n {vdd} 96.3672n {vdd} 96.4272n 0 98.9453n 0 99.0053n {vdd} 101.5234n {vdd}
+ 101.5834n 0 104.1016n 0 104.1616n {vdd} 106.6797n {vdd} 106.7397n 0 109.2578n 0
+ 109.3178n {vdd} 111.8359n {vdd} 111.8959n 0 114.4141n 0 114.4741n {vdd} 116.9922n {vdd}
+ 117.0522n 0 119.5703n 0 119.6303n {vdd} 122.1484n {vdd} 122.2084n 0 124.7266n 0
+ 124.7866n {vdd} 127.3047n {vdd} 127.3647n 0 129.8828n 0 129.9428n {vdd} 132.4609n {vdd}
+ 132.5209n 0 135.0391n 0 135.0991n {vdd} 137.6172n {vdd} 137.6772n 0 140.1953n 0
+ 140.2553n {vdd} 142.7734n {vdd} 142.8334n 0 145.3516n 0 145.4116n {vdd} 147.9297n {vdd}
+ 147.9897n 0 150.5078n 0 150.5678n {vdd} 153.0859n {vdd} 153.1459n 0 155.6641n 0
+ 155.7241n {vdd} 158.2422n {vdd} 158.3022n 0 160.8203n 0 160.8803n {vdd} 163.3984n {vdd}
+ 163.4584n 0 165.9766n 0 166.0366n {vdd} 168.5547n {vdd} 168.6147n 0 171.1328n 0
+ 171.1928n {vdd} 173.7109n {vdd} 173.7709n 0)
Rg0 sg0 g0 50
Vg1 sg1 0 pwl(0 0 11.2891n 0 11.3491n {vdd} 16.4453n {vdd} 16.5053n 0 21.6016n 0
+ 21.6616n {vdd} 26.7578n {vdd} 26.8178n 0 31.9141n 0 31.9741n {vdd} 37.0703n {vdd}
+ 37.1303n 0 42.2266n 0 42.2866n {vdd} 47.3828n {vdd} 47.4428n 0 52.5391n 0
+ 52.5991n {vdd} 57.6953n {vdd} 57.7553n 0 62.8516n 0 62.9116n {vdd} 68.0078n {vdd}
+ 68.0678n 0 73.1641n 0 73.2241n {vdd} 78.3203n {vdd} 78.3803n 0 83.4766n 0
+ 83.5366n {vdd} 88.6328n {vdd} 88.6928n 0 95.0781n 0 95.1381n {vdd} 100.2344n {vdd}
+ 100.2944n 0 105.3906n 0 105.4506n {vdd} 110.5469n {vdd} 110.6069n 0 115.7031n 0
+ 115.7631n {vdd} 120.8594n {vdd} 120.9194n 0 126.0156n 0 126.0756n {vdd} 131.1719n {vdd}
+ 131.2319n 0 136.3281n 0 136.3881n {vdd} 141.4844n {vdd} 141.5444n 0 146.6406n 0
+ 146.7006n {vdd} 151.7969n {vdd} 151.8569n 0 156.9531n 0 157.0131n {vdd} 162.1094n {vdd}
+ 162.1694n 0 167.2656n 0 167.3256n {vdd} 172.4219n {vdd} 172.4819n 0)
Rg1 sg1 g1 50
Vg2 sg2 0 pwl(0 0 13.8672n 0 13.9272n {vdd} 24.1797n {vdd} 24.2397n 0 34.4922n 0
+ 34.5522n {vdd} 44.8047n {vdd} 44.8647n 0 55.1172n 0 55.1772n {vdd} 65.4297n {vdd}
+ 65.4897n 0 75.7422n 0 75.8022n {vdd} 86.0547n {vdd} 86.1147n 0 97.6562n 0
+ 97.7163n {vdd} 107.9688n {vdd} 108.0288n 0 118.2812n 0 118.3413n {vdd} 128.5938n {vdd}
+ 128.6538n 0 138.9062n 0 138.9663n {vdd} 149.2188n {vdd} 149.2788n 0 159.5312n 0
+ 159.5913n {vdd} 169.8438n {vdd} 169.9038n 0)
Rg2 sg2 g2 50
Vg3 sg3 0 pwl(0 0 19.0234n 0 19.0834n {vdd} 39.6484n {vdd} 39.7084n 0 60.2734n 0
+ 60.3334n {vdd} 80.8984n {vdd} 80.9584n 0 102.8125n 0 102.8725n {vdd} 123.4375n {vdd}
+ 123.4975n 0 144.0625n 0 144.1225n {vdd} 164.6875n {vdd} 164.7475n 0)
Rg3 sg3 g3 50
Vg4 sg4 0 pwl(0 0 29.3359n 0 29.3959n {vdd} 70.5859n {vdd} 70.6459n 0 113.1250n 0
+ 113.1850n {vdd} 154.3750n {vdd} 154.4350n 0)
Rg4 sg4 g4 50
Vg5 sg5 0 pwl(0 0 49.9609n 0 50.0209n {vdd} 91.2109n {vdd} 91.2709n 0 92.5000n 0
+ 92.5600n {vdd} 133.7500n {vdd} 133.8100n 0)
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
tran 20p 177.000n uic

let vh = 0.5 * v(vdd)[length(v(vdd)) - 1]
let period = 1.25n
let tsettle = 4.000n
let tstart = 10.000n
let tend = 175.000n
let failed = 0

* settled before the sweep
* Code 0 is held until 10 ns, so every ph0 period from 4 ns on must be 1250 ps within 1 ps.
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
  let k = 0
  while k < count - 1
    let move = abs(edges[k + 1] - edges[k] - period)
    if move > widest + merge
      let runts = runts + 1
    end
    if move - widest - merge > excess
      let excess = move - widest - merge
    end
    let k = k + 1
  end
end

* clk100 periods over the stepping
let clk_min = 1
let clk_max = 0
let previous = -1
let count = 0
let n = 1
while n <= 30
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
