Gustrel afe on its own: boost at 1.6 GHz at codes 0 and 7

* The AFE alone, driven from an ideal differential source at the common mode that the
* termination would hold, and loaded by fixed capacitors standing for the route and the
* eight samplers (30 fF route plus 70 fF of sampler input per side, within the 55 to
* 100 fF per side that sampler_trim's input measures for eight). afe_ac in
* signoff/lane.toml keeps the real samplers; this bench judges the block by itself.
Vdd vdd 0 {vdd}
Vsp inp 0 dc 0.6 ac 0.5
Vsn inn 0 dc 0.6 ac -0.5
Veq1 eq1 0 0
Veq2 eq2 0 0
Veq3 eq3 0 0
Veq4 eq4 0 0
Veq5 eq5 0 0
Veq6 eq6 0 0
Veq7 eq7 0 0
Xafe inp inn outp outn eq1 eq2 eq3 eq4 eq5 eq6 eq7 0 ctl ctl vafe vnw vbias vdd 0 afe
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
  alter Veq1 dc = $&level
  alter Veq2 dc = $&level
  alter Veq3 dc = $&level
  alter Veq4 dc = $&level
  alter Veq5 dc = $&level
  alter Veq6 dc = $&level
  alter Veq7 dc = $&level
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
