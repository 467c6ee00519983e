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

* code bits
Vctle1 ctle1 0 0
Vctle0 ctle0 0 0
Vvga0 vga0 0 0

Xafe inp inn outp outn ctle0 ctle1 vga0 0 vdd_afe 0 afe

* eight sampler inputs per side, estimated, and the wire to them
XSp outp 0 cparasitic c=40f
XSn outn 0 cparasitic c=40f
XWp outp 0 cparasitic c=20f
XWn outn 0 cparasitic c=20f

.control
* operating point at code 0
op
let supply = v(vdd)
let power = -i(Vafe) * supply * 1000
let vcm = (v(outp) + v(outn)) / 2
echo "power_mw = $&power"
echo "vcm_out_v = $&vcm"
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
* each code, so a failed analysis leaves no number behind to be printed again.
foreach code 0 1 2 3 4 5 6 7
  unset lowband
  let bit2 = floor($code / 4)
  let bit1 = floor($code / 2) - 2 * bit2
  let bit0 = $code - 4 * bit2 - 2 * bit1
  let level2 = bit2 * $supply
  let level1 = bit1 * $supply
  let level0 = bit0 * $supply
  alter Vctle1 dc = $&level2
  alter Vctle0 dc = $&level1
  alter Vvga0 dc = $&level0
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
  destroy all
end
.endc
.end
