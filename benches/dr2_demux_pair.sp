Gustrel data and edge demux pair, reset released at each of the eight phases

.param release=1550p

* supplies
* The TSPC nodes have no DC state, which stops the operating point at slow and cold.
* The run starts from zero with the supply ramp and uic, and every source starts one
* period late to give the reset time to settle before the first release.
Vdd vdd 0 pwl(0 0 0.2n {vdd})

* phase buffer
.subckt bench_inverter in out vdd vss
XMn out in vss vss sg13_lv_nmos w=1u l=0.13u   $ two demux phase pins and wire
XMp out in vdd vdd sg13_lv_pmos w=2u l=0.13u   $ two demux phase pins and wire
.ends bench_inverter

* eight phases at 800 MHz
* Each source is inverted so its buffer output rises at t0 + j*156.25 ps (t0 = 1450 ps).
Vphase0 phase0s 0 PULSE({vdd} 0 1420.00p 60p 60p 565p 1250p)
Rphase0 phase0s phase0 50
Xdk0 phase0 dk0 vdd 0 bench_inverter
XCdk0 dk0 0 cparasitic c=10f
Vphase1 phase1s 0 PULSE({vdd} 0 1576.25p 60p 60p 565p 1250p)
Rphase1 phase1s phase1 50
Xdk1 phase1 dk1 vdd 0 bench_inverter
XCdk1 dk1 0 cparasitic c=10f
Vphase2 phase2s 0 PULSE({vdd} 0 1732.50p 60p 60p 565p 1250p)
Rphase2 phase2s phase2 50
Xdk2 phase2 dk2 vdd 0 bench_inverter
XCdk2 dk2 0 cparasitic c=10f
Vphase3 phase3s 0 PULSE({vdd} 0 1888.75p 60p 60p 565p 1250p)
Rphase3 phase3s phase3 50
Xdk3 phase3 dk3 vdd 0 bench_inverter
XCdk3 dk3 0 cparasitic c=10f
Vphase4 phase4s 0 PULSE({vdd} 0 2045.00p 60p 60p 565p 1250p)
Rphase4 phase4s phase4 50
Xdk4 phase4 dk4 vdd 0 bench_inverter
XCdk4 dk4 0 cparasitic c=10f
Vphase5 phase5s 0 PULSE({vdd} 0 2201.25p 60p 60p 565p 1250p)
Rphase5 phase5s phase5 50
Xdk5 phase5 dk5 vdd 0 bench_inverter
XCdk5 dk5 0 cparasitic c=10f
Vphase6 phase6s 0 PULSE({vdd} 0 2357.50p 60p 60p 565p 1250p)
Rphase6 phase6s phase6 50
Xdk6 phase6 dk6 vdd 0 bench_inverter
XCdk6 dk6 0 cparasitic c=10f
Vphase7 phase7s 0 PULSE({vdd} 0 2513.75p 60p 60p 565p 1250p)
Rphase7 phase7s phase7 50
Xdk7 phase7 dk7 vdd 0 bench_inverter
XCdk7 dk7 0 cparasitic c=10f

* Sampler outputs: data bit n is PRBS7 (x^7 + x^6 + 1) and edge bit n is data n xor data n+1.
* Each changes 450 ps after its own sampler clock, ph(2k) for data and ph(2k+1) for edges.
Vdata0 d0_source 0 PWL(
+ 0.00p 0 5620.00p 0 5680.00p {vdd} 6870.00p {vdd} 6930.00p 0 8120.00p 0
+ 8180.00p {vdd} 10620.00p {vdd} 10680.00p 0 13120.00p 0 13180.00p {vdd} 16870.00p {vdd}
+ 16930.00p 0)
Rdata0 d0_source d0 100
Vdata1 d1_source 0 PWL(
+ 0.00p 0 5932.50p 0 5992.50p {vdd} 7182.50p {vdd} 7242.50p 0 9682.50p 0
+ 9742.50p {vdd} 10932.50p {vdd} 10992.50p 0 13432.50p 0 13492.50p {vdd} 15932.50p {vdd}
+ 15992.50p 0 17182.50p 0 17242.50p {vdd})
Rdata1 d1_source d1 100
Vdata2 d2_source 0 PWL(
+ 0.00p 0 3745.00p 0 3805.00p {vdd} 4995.00p {vdd} 5055.00p 0 7495.00p 0
+ 7555.00p {vdd} 8745.00p {vdd} 8805.00p 0 9995.00p 0 10055.00p {vdd} 13745.00p {vdd}
+ 13805.00p 0 14995.00p 0 15055.00p {vdd})
Rdata2 d2_source d2 100
Vdata3 d3_source 0 PWL(
+ 0.00p 0 10307.50p 0 10367.50p {vdd} 11557.50p {vdd} 11617.50p 0)
Rdata3 d3_source d3 100
Vedge0 e0_source 0 PWL(
+ 0.00p 0 8276.25p 0 8336.25p {vdd} 9526.25p {vdd} 9586.25p 0 15776.25p 0
+ 15836.25p {vdd})
Redge0 e0_source e0 100
Vedge1 e1_source 0 PWL(
+ 0.00p 0 3588.75p 0 3648.75p {vdd} 4838.75p {vdd} 4898.75p 0 6088.75p 0
+ 6148.75p {vdd} 8588.75p {vdd} 8648.75p 0 11088.75p 0 11148.75p {vdd} 14838.75p {vdd}
+ 14898.75p 0 16088.75p 0 16148.75p {vdd})
Redge1 e1_source e1 100
Vedge2 e2_source 0 PWL(
+ 0.00p 0 3901.25p 0 3961.25p {vdd} 5151.25p {vdd} 5211.25p 0 7651.25p 0
+ 7711.25p {vdd} 8901.25p {vdd} 8961.25p 0 11401.25p 0 11461.25p {vdd} 13901.25p {vdd}
+ 13961.25p 0 15151.25p 0 15211.25p {vdd})
Redge2 e2_source e2 100
Vedge3 e3_source 0 PWL(
+ 0.00p 0 5463.75p 0 5523.75p {vdd} 6713.75p {vdd} 6773.75p 0 7963.75p 0
+ 8023.75p {vdd} 11713.75p {vdd} 11773.75p 0 12963.75p 0 13023.75p {vdd} 16713.75p {vdd}
+ 16773.75p 0)
Redge3 e3_source e3 100

* host reset
Vrstb rstb_source 0 PWL(0 0 {release} 0 {release+60p} {vdd})
Rrstb rstb_source rstb 50

* data demux, and the edge demux rotated by one phase, both reset from the data rsync
Xdata d0 d1 d2 d3 dk0 dk1 dk2 dk3 dk4 dk5 dk6 dk7 rstb rsync rsync
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ clk200 clk100 vdd 0 demux
Xedge e0 e1 e2 e3 dk1 dk2 dk3 dk4 dk5 dk6 dk7 dk0 rstb edge_rsync rsync
+ eout0 eout1 eout2 eout3 eout4 eout5 eout6 eout7 eout8 eout9 eout10 eout11 eout12 eout13 eout14 eout15
+ edge_clk200 edge_clk100 vdd 0 demux

* loads: logic pin and wire on every output
XCdout0 dout0 0 cparasitic c=25f
XCdout1 dout1 0 cparasitic c=25f
XCdout2 dout2 0 cparasitic c=25f
XCdout3 dout3 0 cparasitic c=25f
XCdout4 dout4 0 cparasitic c=25f
XCdout5 dout5 0 cparasitic c=25f
XCdout6 dout6 0 cparasitic c=25f
XCdout7 dout7 0 cparasitic c=25f
XCdout8 dout8 0 cparasitic c=25f
XCdout9 dout9 0 cparasitic c=25f
XCdout10 dout10 0 cparasitic c=25f
XCdout11 dout11 0 cparasitic c=25f
XCdout12 dout12 0 cparasitic c=25f
XCdout13 dout13 0 cparasitic c=25f
XCdout14 dout14 0 cparasitic c=25f
XCdout15 dout15 0 cparasitic c=25f
XCeout0 eout0 0 cparasitic c=25f
XCeout1 eout1 0 cparasitic c=25f
XCeout2 eout2 0 cparasitic c=25f
XCeout3 eout3 0 cparasitic c=25f
XCeout4 eout4 0 cparasitic c=25f
XCeout5 eout5 0 cparasitic c=25f
XCeout6 eout6 0 cparasitic c=25f
XCeout7 eout7 0 cparasitic c=25f
XCeout8 eout8 0 cparasitic c=25f
XCeout9 eout9 0 cparasitic c=25f
XCeout10 eout10 0 cparasitic c=25f
XCeout11 eout11 0 cparasitic c=25f
XCeout12 eout12 0 cparasitic c=25f
XCeout13 eout13 0 cparasitic c=25f
XCeout14 eout14 0 cparasitic c=25f
XCeout15 eout15 0 cparasitic c=25f
XCclk200 clk200 0 cparasitic c=25f
XCclk100 clk100 0 cparasitic c=25f
XCedge_clk200 edge_clk200 0 cparasitic c=25f
XCedge_clk100 edge_clk100 0 cparasitic c=25f
XCrsync rsync 0 cparasitic c=20f
XCedge_rsync edge_rsync 0 cparasitic c=20f

.control
set num_threads=1
set misaligned = 0
set releases = 0
foreach position 0 1 2 3 4 5 6 7
  let release = 1550p + $position*156.25p
  set release_time = $&release
  alterparam release = $release_time
  reset
  tran 25p 17.25n uic
  linearize v(vdd) v(clk100) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(eout0) v(eout1) v(eout2) v(eout3) v(eout4) v(eout5) v(eout6) v(eout7) v(eout8) v(eout9) v(eout10) v(eout11) v(eout12) v(eout13) v(eout14) v(eout15)

  * data and edge words at the 2nd and 3rd clk100 edges after the release
  let points = length(time)
  let half = v(vdd)[points-1]/2
  let level = v(clk100) gt half
  let data = vector(32)*0
  let edges = vector(32)*0
  let words = 0
  let index = floor($release_time/25p) + 1
  while index < points
    if level[index] ne level[index-1]
      if words ge 1
        if words le 2
          let bit = 16*(words-1)
          foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
            let data[bit] = v(dout$k)[index] gt half
            let edges[bit] = v(eout$k)[index] gt half
            let bit = bit + 1
          end
        end
      end
      let words = words + 1
    end
    let index = index + 1
  end
  if words lt 3
    echo dr2: release $position gave only $&words clk100 edges
    quit 1
  end

  * edge bit i must be data bit i xor data bit i+1, across the word boundary too
  let wrong = 0
  let i = 0
  while i lt 31
    if edges[i] ne abs(data[i] - data[i+1])
      let wrong = wrong + 1
    end
    let i = i + 1
  end
  let ones = mean(data[0,31])*32
  if ones lt 4
    let wrong = wrong + 1
  end
  if ones gt 28
    let wrong = wrong + 1
  end
  echo dr2 release at $release_time s gave $&wrong wrong edge bits
  if wrong gt 0
    let count = $misaligned + 1
    set misaligned = $&count
  end
  let count = $releases + 1
  set releases = $&count
end
echo misaligned = $misaligned
echo releases = $releases
.endc
.end
