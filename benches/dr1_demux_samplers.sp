Gustrel data demux behind four samplers, PRBS7 at 3.2 GBd, 40 mV and full swing

.param swing=0.04

* supplies, demux on its own
Vdd vdd 0 {vdd}
Vdemux vdd_demux 0 {vdd}
Vvcm vcm 0 0.6

* phase buffer
.subckt bench_inverter in out vdd vss
XMn out in vss vss sg13_lv_nmos w=2u l=0.13u   $ sampler clock, about 12 fF
XMp out in vdd vdd sg13_lv_pmos w=4u l=0.13u   $ sampler clock, about 12 fF
.ends bench_inverter

* eight phases at 800 MHz, the even ones also clocking the samplers
* Each source is inverted so its buffer output rises at t0 + j*156.25 ps (t0 = 200 ps).
Vphase0 phase0s 0 PULSE({vdd} 0 170.00p 60p 60p 565p 1250p)
Rphase0 phase0s phase0 50
Xph0 phase0 ph0 vdd 0 bench_inverter
Xdk0 phase0 dk0 vdd 0 bench_inverter
Vphase1 phase1s 0 PULSE({vdd} 0 326.25p 60p 60p 565p 1250p)
Rphase1 phase1s phase1 50
Xdk1 phase1 dk1 vdd 0 bench_inverter
Vphase2 phase2s 0 PULSE({vdd} 0 482.50p 60p 60p 565p 1250p)
Rphase2 phase2s phase2 50
Xph2 phase2 ph2 vdd 0 bench_inverter
Xdk2 phase2 dk2 vdd 0 bench_inverter
Vphase3 phase3s 0 PULSE({vdd} 0 638.75p 60p 60p 565p 1250p)
Rphase3 phase3s phase3 50
Xdk3 phase3 dk3 vdd 0 bench_inverter
Vphase4 phase4s 0 PULSE({vdd} 0 795.00p 60p 60p 565p 1250p)
Rphase4 phase4s phase4 50
Xph4 phase4 ph4 vdd 0 bench_inverter
Xdk4 phase4 dk4 vdd 0 bench_inverter
Vphase5 phase5s 0 PULSE({vdd} 0 951.25p 60p 60p 565p 1250p)
Rphase5 phase5s phase5 50
Xdk5 phase5 dk5 vdd 0 bench_inverter
Vphase6 phase6s 0 PULSE({vdd} 0 1107.50p 60p 60p 565p 1250p)
Rphase6 phase6s phase6 50
Xph6 phase6 ph6 vdd 0 bench_inverter
Xdk6 phase6 dk6 vdd 0 bench_inverter
Vphase7 phase7s 0 PULSE({vdd} 0 1263.75p 60p 60p 565p 1250p)
Rphase7 phase7s phase7 50
Xdk7 phase7 dk7 vdd 0 bench_inverter

* PRBS7 (x^7 + x^6 + 1) at 3.2 GBd, bit n centred on the decision of sampler n mod 4
Vpattern pattern 0 PWL(
+ 0.00p -1 1968.75p -1 2028.75p 1 2281.25p 1 2341.25p -1 3843.75p -1 3903.75p 1 4468.75p 1
+ 4528.75p -1 5718.75p -1 5778.75p 1 6031.25p 1 6091.25p -1 6343.75p -1 6403.75p 1 6656.25p 1
+ 6716.25p -1 7593.75p -1 7653.75p 1 8843.75p 1 8903.75p -1 9468.75p -1 9528.75p 1 9781.25p 1
+ 9841.25p -1 10718.75p -1 10778.75p 1 11031.25p 1 11091.25p -1 11343.75p -1 11403.75p 1 11968.75p 1
+ 12028.75p -1 12593.75p -1 12653.75p 1 13531.25p 1 13591.25p -1 13843.75p -1 13903.75p 1 14156.25p 1
+ 14216.25p -1 14468.75p -1 14528.75p 1 14781.25p 1 14841.25p -1 15406.25p -1 15466.25p 1 16968.75p 1
+ 17028.75p -1 17281.25p -1 17341.25p 1 17593.75p 1 17653.75p -1 18843.75p -1 18903.75p 1 19781.25p 1
+ 19841.25p -1 20718.75p -1 20778.75p 1 21031.25p 1 21091.25p -1 21656.25p -1 21716.25p 1 21968.75p 1
+ 22028.75p -1 22593.75p -1 22653.75p 1 23218.75p 1 23278.75p -1 23531.25p -1 23591.25p 1 24156.25p 1
+ 24216.25p -1 24468.75p -1 24528.75p 1 24781.25p 1 24841.25p -1 25093.75p -1 25153.75p 1 25718.75p 1
+ 25778.75p -1 26031.25p -1 26091.25p 1 27281.25p 1 27341.25p -1 27593.75p -1 27653.75p 1 28218.75p 1
+ 28278.75p -1 29156.25p -1 29216.25p 1 29781.25p 1 29841.25p -1 30093.75p -1 30153.75p 1 30406.25p 1
+ 30466.25p -1 31031.25p -1 31091.25p 1 31343.75p 1 31403.75p -1 31656.25p -1 31716.25p 1 32593.75p 1
+ 32653.75p -1 32906.25p -1 32966.25p 1 33843.75p 1 33903.75p -1 34468.75p -1 34528.75p 1 35093.75p 1
+ 35153.75p -1 35718.75p -1 35778.75p 1 36031.25p 1 36091.25p -1 36343.75p -1 36403.75p 1 36656.25p 1
+ 36716.25p -1 36968.75p -1 37028.75p 1 37281.25p 1 37341.25p -1 37593.75p -1 37653.75p 1 39781.25p 1
+ 39841.25p -1 41656.25p -1 41716.25p 1 41968.75p 1 42028.75p -1 43531.25p -1 43591.25p 1 44156.25p 1
+ 44216.25p -1 45406.25p -1 45466.25p 1 45718.75p 1 45778.75p -1 46031.25p -1 46091.25p 1 46343.75p 1
+ 46403.75p -1 47281.25p -1 47341.25p 1 48531.25p 1 48591.25p -1 49156.25p -1 49216.25p 1 49468.75p 1
+ 49528.75p -1 50406.25p -1 50466.25p 1 50718.75p 1 50778.75p -1 51031.25p -1 51091.25p 1 51656.25p 1
+ 51716.25p -1 52281.25p -1 52341.25p 1 53218.75p 1 53278.75p -1 53531.25p -1 53591.25p 1 53843.75p 1
+ 53903.75p -1 54156.25p -1 54216.25p 1 54468.75p 1 54528.75p -1 55093.75p -1 55153.75p 1 56656.25p 1
+ 56716.25p -1 56968.75p -1 57028.75p 1 57281.25p 1 57341.25p -1 58531.25p -1 58591.25p 1)
Epos inp_source vcm pattern 0 {swing/2}
Eneg inn_source vcm pattern 0 {-swing/2}
Rinp inp_source inp 50
Rinn inn_source inn 50
XCinp inp 0 cparasitic c=10f
XCinn inn 0 cparasitic c=10f

* data samplers, trims at zero
Iib0 vdd ib0 10u
Xsampler0 inp inn ph0 0 0 0 0 0 0 0 ib0 d0 qb0 vdd 0 sampler
XCd0 d0 0 cparasitic c=5f
XCqb0 qb0 0 cparasitic c=7f
Iib1 vdd ib1 10u
Xsampler1 inp inn ph2 0 0 0 0 0 0 0 ib1 d1 qb1 vdd 0 sampler
XCd1 d1 0 cparasitic c=5f
XCqb1 qb1 0 cparasitic c=7f
Iib2 vdd ib2 10u
Xsampler2 inp inn ph4 0 0 0 0 0 0 0 ib2 d2 qb2 vdd 0 sampler
XCd2 d2 0 cparasitic c=5f
XCqb2 qb2 0 cparasitic c=7f
Iib3 vdd ib3 10u
Xsampler3 inp inn ph6 0 0 0 0 0 0 0 ib3 d3 qb3 vdd 0 sampler
XCd3 d3 0 cparasitic c=5f
XCqb3 qb3 0 cparasitic c=7f

* host reset, released at 1 ns
Vrstb rstb_source 0 PWL(0 0 1n 0 1.06n {vdd})
Rrstb rstb_source rstb 50

* demux, its rsync closing on its own drstb as in the lane
Xdemux d0 d1 d2 d3 dk0 dk1 dk2 dk3 dk4 dk5 dk6 dk7 rstb rsync rsync
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ clk200 clk100 vdd_demux 0 demux

* loads: logic pin and wire on every output, edge demux drstb and wire on rsync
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
XCclk200 clk200 0 cparasitic c=25f
XCclk100 clk100 0 cparasitic c=25f
XCrsync rsync 0 cparasitic c=35f

.control
set num_threads=1
foreach amplitude 0.04 0.4
  alterparam swing = $amplitude
  reset
  tran 25p 57n
  let charge = integ(i(vdemux))
  linearize v(vdd) v(clk100) charge v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)

  * sample dout right after every clk100 edge, skipping the first two words
  let half = mean(v(vdd))/2
  let level = v(clk100) gt half
  let points = length(time)
  let bits = vector(512)*0
  let words = 0
  let index = 1
  while index < points
    if level[index] ne level[index-1]
      if words ge 2
        let bit = 16*(words-2)
        foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
          let bits[bit] = v(dout$k)[index] gt half
          let bit = bit + 1
        end
      end
      let words = words + 1
    end
    let index = index + 1
  end
  let total = 16*(words-2)

  * seed a PRBS7 generator with the first seven bits, then compare every later bit
  let expected = bits
  let errors = 0
  let n = 7
  while n lt total
    let expected[n] = abs(expected[n-7] - expected[n-6])
    if expected[n] ne bits[n]
      let errors = errors + 1
    end
    let n = n + 1
  end
  let compared = total - 7
  if total lt 128
    echo dr1: only $&words clk100 edges, too few words
    quit 1
  end

  if $amplitude lt 0.1
    echo errors_40mv = $&errors
    echo bits_40mv = $&compared
  else
    echo errors_full = $&errors
    echo bits_full = $&compared
    * demux supply power over 40 ns (32 periods, 8 words)
    let step = time[1] - time[0]
    let first = floor(17n/step)
    let last = floor(57n/step) - 1
    let power_mw = -(charge[last] - charge[first])/(time[last] - time[first]) * mean(v(vdd)) * 1000
    echo power_mw = $&power_mw
  end
end
.endc
.end
