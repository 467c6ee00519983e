Gustrel afe on its own: boost at 1.6 GHz at codes 0 and 7

* The AFE alone, driven from an ideal differential source at the common mode that the
* termination would hold, and loaded by fixed capacitors standing for the route and the
* eight samplers (30 fF route plus 70 fF of sampler input per side, within the 55 to
* 100 fF per side that sampler_trim's input measures for eight). afe_ac in
* signoff/lane.toml keeps the real samplers; this bench judges the block by itself.
Vdd vdd 0 {vdd}
Vsp inp 0 dc 0.6 ac 0.5
Vsn inn 0 dc 0.6 ac -0.5
Vctle1 ctle1 0 0
Vctle0 ctle0 0 0
Vvga0 vga0 0 0
Xafe inp inn outp outn ctle0 ctle1 vga0 0 vdd 0 afe
XLp outp 0 cparasitic c=100f
XLn outn 0 cparasitic c=100f

.control
set num_threads=1
op
let supply = v(vdd)
let power = -i(Vdd) * supply * 1000
echo "power_mw = $&power"
set supply = "$&supply"
destroy all
* Each code's figure comes from vectors of its own pass; plots are destroyed after each.
foreach code 0 7
  unset lowband
  let level = $code / 7 * $supply
  alter Vctle1 dc = $&level
  alter Vctle0 dc = $&level
  alter Vvga0 dc = $&level
  destroy all
  ac lin 1 10meg 10meg
  let lowband = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  set lowband = "$&lowband"
  echo "gain_lf_code{$code}_db = $lowband"
  ac lin 1 1.6g 1.6g
  let nyquist = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  let boost = nyquist - $lowband
  echo "boost_code{$code}_db = $&boost"
  destroy all
end
.endc
.end
