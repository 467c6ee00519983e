Gustrel pi, carries and quadrant crossings both ways, demux dividers attached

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

* Gray code, 15 up over the wrap to 0
* Each of these crossings is taken up, down and up again: the boundaries 15-16, 31-32,
* 47-48 and 63-0, and the carries 3-4, 7-8 and 11-12 of quadrant 1 (odd, 19-20, 23-24,
* 27-28) and of quadrant 2 (even, 35-36, 39-40, 43-44). Every other code is passed
* once on the way up, a step every 1.2891 ns as in dr5_pi_steps.
* The upper code of each crossing is held for 2.5 steps. It then shows at least two
* edges, so a hop on the way up cannot take its only phase, and the second upward
* crossing meets the register clock about half a period later than the first.
* The walk covers 49 codes because the step limit needs the phases of neighbouring
* codes on both sides of every crossing, and the four boundaries span 48 codes.
Vg0 sg0 0 pwl(0 0 23.8010n 0 23.8609n {vdd} 26.3792n {vdd} 26.4392n 0 33.4692n 0
+ 33.5292n {vdd} 36.0474n {vdd} 36.1074n 0 43.1374n 0 43.1974n {vdd} 45.7156n {vdd}
+ 45.7756n 0 52.8057n 0 52.8657n {vdd} 55.3839n {vdd} 55.4439n 0 62.4739n 0
+ 62.5339n {vdd} 65.0521n {vdd} 65.1121n 0 72.1422n 0 72.2022n {vdd} 74.7204n {vdd}
+ 74.7804n 0 81.8105n 0 81.8705n {vdd} 84.3887n {vdd} 84.4487n 0 91.4787n 0
+ 91.5387n {vdd} 94.0569n {vdd} 94.1169n 0 101.1470n 0 101.2070n {vdd}
+ 103.7252n {vdd} 103.7852n 0 106.3034n 0 106.3634n {vdd} 108.8816n {vdd} 108.9416n 0
+ 111.4598n 0 111.5198n {vdd} 114.0380n {vdd} 114.0980n 0 116.6162n 0 116.6762n {vdd}
+ 119.1944n {vdd} 119.2544n 0)
Rg0 sg0 g0 50
Vg1 sg1 0 pwl(0 0 25.0901n 0 25.1501n {vdd} 34.7583n {vdd} 34.8183n 0 44.4265n 0
+ 44.4865n {vdd} 54.0948n {vdd} 54.1548n 0 63.7630n 0 63.8230n {vdd} 73.4313n {vdd}
+ 73.4913n 0 83.0996n 0 83.1596n {vdd} 92.7678n {vdd} 92.8278n 0 102.4361n 0
+ 102.4961n {vdd} 107.5925n {vdd} 107.6525n 0 112.7489n 0 112.8089n {vdd}
+ 117.9053n {vdd} 117.9653n 0)
Rg1 sg1 g1 50
Vg2 sg2 0 pwl(0 0 27.6683n 0 27.7283n {vdd} 30.8910n {vdd} 30.9510n 0 32.1801n 0
+ 32.2401n {vdd} 47.0047n {vdd} 47.0647n 0 50.2275n 0 50.2875n {vdd} 51.5166n {vdd}
+ 51.5766n 0 66.3412n 0 66.4012n {vdd} 69.5640n {vdd} 69.6240n 0 70.8531n 0
+ 70.9131n {vdd} 85.6778n {vdd} 85.7378n 0 88.9005n 0 88.9605n {vdd} 90.1896n {vdd}
+ 90.2496n 0 105.0143n 0 105.0743n {vdd} 115.3271n {vdd} 115.3871n 0)
Rg2 sg2 g2 50
Vg3 sg3 0 pwl(0 0 0.2n {vdd} 37.3365n {vdd} 37.3965n 0 40.5592n 0 40.6192n {vdd}
+ 41.8483n {vdd} 41.9083n 0 76.0095n 0 76.0695n {vdd} 79.2322n {vdd} 79.2922n 0
+ 80.5213n 0 80.5814n {vdd} 110.1707n {vdd} 110.2307n 0)
Rg3 sg3 g3 50
Vg4 sg4 0 pwl(0 0 18.0000n 0 18.0600n {vdd} 21.2227n {vdd} 21.2827n 0 22.5118n 0
+ 22.5718n {vdd} 95.3460n {vdd} 95.4060n 0 98.5688n 0 98.6288n {vdd} 99.8579n {vdd}
+ 99.9179n 0)
Rg4 sg4 g4 50
Vg5 sg5 0 pwl(0 0 56.6730n 0 56.7330n {vdd} 59.8957n {vdd} 59.9557n 0 61.1848n 0
+ 61.2448n {vdd} 120.4835n {vdd} 120.5435n 0 123.7062n 0 123.7662n {vdd}
+ 124.9953n {vdd} 125.0553n 0)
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
tran 20p 142.000n uic

let vh = 0.5 * v(vdd)[length(v(vdd)) - 1]
let period = 1.25n
let tsettle = 12.000n
let tfrom = 15.500n
let tstart = 18.000n
let tend = 140.000n
let failed = 0

* settled before the sweep
* Code 15 is held until 18 ns, so every ph0 period from 12 ns on must be 1250 ps within 1 ps.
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
* The window opens two edges before the first change, which reaches the outputs no
* sooner than two periods after 18 ns, and closes 15 ns after the last change at
* 125.0 ns. At slow the outputs still moved by more than the merge width 10 ns after it.
let nmax = 100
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
    meas tran trise when v($sig)=$&vh rise=$&n td=$&tfrom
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
  if count < 80
    echo "error: $sig shows only $&count rising edges during the walk"
    let failed = failed + 1
    let count = 3
  end

  * settled ends of the walk
  * The first three and the last three edges must each be a period apart within the
  * merge width, so that they give the phases of codes 15 and 0.
  let first_error = abs(edges[1] - edges[0] - period)
  if abs(edges[2] - edges[1] - period) > first_error
    let first_error = abs(edges[2] - edges[1] - period)
  end
  let last_error = abs(edges[count - 1] - edges[count - 2] - period)
  if abs(edges[count - 2] - edges[count - 3] - period) > last_error
    let last_error = abs(edges[count - 2] - edges[count - 3] - period)
  end
  if first_error > merge
    echo "error: $sig not settled on code 15 at the start of the walk"
    let failed = failed + 1
  end
  if last_error > merge
    echo "error: $sig not settled on code 0 at the end of the walk"
    let failed = failed + 1
  end

  * phase of each edge along the walked arc, from code 15 up
  let bottom = edges[0] - period * floor(edges[0] / period)
  let top = edges[count - 1] - period * floor(edges[count - 1] / period)
  let arc = top - bottom - period * floor((top - bottom) / period)
  if arc < 0.5 * period
    let arc_ps = arc * 1e12
    echo "error: $sig moved only $&arc_ps ps from code 15 to code 0"
    let failed = failed + 1
  end
  let along = vector(count)
  let k = 0
  while k < count
    let offset = edges[k] - bottom
    let along[k] = offset - period * floor(offset / period)
    let k = k + 1
  end
  let inside = along le (arc + merge)

  * The largest step is the widest gap between neighbouring phases on the arc from
  * code 15 up to code 0. Every code between them is held longer than a period, so
  * each leaves an edge and the widest gap there is one step. The codes 1 to 14 are
  * never visited, so the rest of the circle, and any edge landing there, is left
  * out. A hop on the arc only splits a gap, unless it takes the one edge of a code
  * passed once. That gap then covers two steps, which still leaves a hop of more
  * than a step outside.
  let widest = 0
  let k = 0
  while k < count
    if inside[k] > 0
      let distance = along - along[k]
      let distance = distance + 2 * period * ((distance lt merge) + (inside eq 0))
      let gap = vecmin(distance)
      if gap < period
        if gap > widest
          let widest = gap
        end
      end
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

if failed > 0
  echo "error: $&failed measurements failed"
  quit 1
end

let min_pulse_ps = min_pulse * 1e12
let step_max_ps = step_max * 1e12
let excess_ps = excess * 1e12
echo "min_pulse_ps = $&min_pulse_ps"
echo "runts = $&runts"
echo "step_max_ps = $&step_max_ps"
echo "interval_excess_ps = $&excess_ps"
.endc
.end
