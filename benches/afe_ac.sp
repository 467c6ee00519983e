Gustrel afe boost per code, 10 MHz to 1.6 GHz

* supplies, the AFE on its own for power
Vdd vdd 0 {vdd}
Vafe vdd_afe 0 {vdd}

* far end through 50 ohm per side into the pad termination
Vsp srcp 0 dc 0.6 ac 0.5
Vsn srcn 0 dc 0.6 ac -0.5
Rsp srcp inp 50
Rsn srcn inn 50
Xterm inp inn vdd 0 rx_term

* thermometer code lines
Veq1 eq1 0 0
Veq2 eq2 0 0
Veq3 eq3 0 0
Veq4 eq4 0 0
Veq5 eq5 0 0
Veq6 eq6 0 0
Veq7 eq7 0 0

* the loop closed as in the lane
Xafe inp inn outp outn eq1 eq2 eq3 eq4 eq5 eq6 eq7 0 afe_ctl afe_ctl vafe vnw vbias vdd_afe 0 afe

* route to the sampler bank, as in the lane
XWp outp 0 cparasitic c=30f
XWn outn 0 cparasitic c=30f

* eight samplers, clocks low and trims at zero, on their own supply
Vsmp vdd_smp 0 {vdd}
Iib0 vdd_smp ib0 10u
Xd0 outp outn 0 0 0 0 0 0 0 0 ib0 qd0 qbd0 vdd_smp 0 sampler
Iib1 vdd_smp ib1 10u
Xd1 outp outn 0 0 0 0 0 0 0 0 ib1 qd1 qbd1 vdd_smp 0 sampler
Iib2 vdd_smp ib2 10u
Xd2 outp outn 0 0 0 0 0 0 0 0 ib2 qd2 qbd2 vdd_smp 0 sampler
Iib3 vdd_smp ib3 10u
Xd3 outp outn 0 0 0 0 0 0 0 0 ib3 qd3 qbd3 vdd_smp 0 sampler
Iib4 vdd_smp ib4 10u
Xe0 outp outn 0 0 0 0 0 0 0 0 ib4 qe0 qbe0 vdd_smp 0 sampler
Iib5 vdd_smp ib5 10u
Xe1 outp outn 0 0 0 0 0 0 0 0 ib5 qe1 qbe1 vdd_smp 0 sampler
Iib6 vdd_smp ib6 10u
Xe2 outp outn 0 0 0 0 0 0 0 0 ib6 qe2 qbe2 vdd_smp 0 sampler
Iib7 vdd_smp ib7 10u
Xe3 outp outn 0 0 0 0 0 0 0 0 ib7 qe3 qbe3 vdd_smp 0 sampler

* next-stage loads on the sampler outputs
XCqd0 qd0 0 cparasitic c=5f
XCqbd0 qbd0 0 cparasitic c=8f
XCqd1 qd1 0 cparasitic c=5f
XCqbd1 qbd1 0 cparasitic c=8f
XCqd2 qd2 0 cparasitic c=5f
XCqbd2 qbd2 0 cparasitic c=8f
XCqd3 qd3 0 cparasitic c=5f
XCqbd3 qbd3 0 cparasitic c=8f
XCqe0 qe0 0 cparasitic c=8f
XCqbe0 qbe0 0 cparasitic c=8f
XCqe1 qe1 0 cparasitic c=8f
XCqbe1 qbe1 0 cparasitic c=8f
XCqe2 qe2 0 cparasitic c=8f
XCqbe2 qbe2 0 cparasitic c=8f
XCqe3 qe3 0 cparasitic c=8f
XCqbe3 qbe3 0 cparasitic c=8f

.control
set num_threads=1
* operating point at code 0
op
let supply = v(vdd)
let power = -i(Vafe) * supply * 1000
let vcm = (v(outp) + v(outn)) / 2
echo "power_mw = $&power"
echo "vcm_out_v = $&vcm"
echo "vafe_v = $&v(vafe)"
set supply = "$&supply"
destroy all

* flat path at code 0
ac dec 100 10meg 30g
let response = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac gain_lf_db find response at=10meg
let corner = gain_lf_db - 3
meas ac bw_code0_hz when response=$&corner cross=last
destroy all

* boost per code
* Every figure comes from vectors of the same pass, and the plots are destroyed after
* each code, so a failed analysis leaves no number behind to be printed again. The
* step and its running minimum are carried between codes as strings.
foreach code 0 1 2 3 4 5 6 7
  unset lowband
  foreach line 1 2 3 4 5 6 7
    if $line <= $code
      alter Veq{$line} dc = $supply
    else
      alter Veq{$line} dc = 0
    end
  end
  destroy all

  ac lin 1 10meg 10meg
  let lowband = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  set lowband = "$&lowband"
  ac lin 1 1.6g 1.6g
  let nyquist = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  let boost = nyquist - $lowband
  echo "boost_code{$code}_db = $&boost"
  if $code = 0
    echo "boost_min_db = $&boost"
  end
  if $code = 7
    echo "boost_max_db = $&boost"
  end
  if $code > 0
    let step = boost - $last
    echo "boost_step{$code}_db = $&step"
    if $code = 1
      set smallest = "$&step"
    end
    if step < $smallest
      set smallest = "$&step"
    end
  end
  set last = "$&boost"
  if $code = 7
    echo "boost_step_min_db = $smallest"
  end
  destroy all
end
.endc
.end
