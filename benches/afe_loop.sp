Gustrel afe rail loop: operating point, range, replica gm, opened-loop gain and start-up

* The AFE at code 0 with fixed loads standing for the route and the samplers. The loop
* is opened between vctl and vpg for AC only: the inductor closes it at DC, and the
* injection capacitor drives vpg with the AC test signal. Both are made negligible
* before the start-up transient.
Vdd vdd 0 {vdd}
Vsp inp 0 dc 0.6
Vsn inn 0 dc 0.6
Xafe inp inn outp outn 0 0 0 0 0 0 0 0 vctl vpg vafe vnw vbias vdd 0 afe
XLp outp 0 cparasitic c=100f
XLn outn 0 cparasitic c=100f
Lbreak vctl vpg 1e9
Cinject vpg inject 1e3
Vinject inject 0 dc 0 ac 0
Ireplica 0 vbias dc 0 ac 0

* the reference's resistor on its own, at this corner
Vref rtop 0 dc 0.1
XRref rtop 0 0 rppd w=1u l=7u b=0 m=1

.control
set num_threads=1

* operating point and the loop's range
* The range ends where the pass device is fully on and the follower has no more
* forward bias to give (vctl at 0.05 V), where the amplifier's output stage saturates
* (0.15 V below vdd), and where the n-wells' forward bias reaches 0.55 V, which keeps the
* well junctions below a microamp at -40 C.
op
let supply = v(vdd)
let rail = v(vafe)
let well = v(vnw)
let control = v(vctl)
let forward = rail - well
let low_room = control - 0.05
let high_room = supply - 0.15 - control
let well_room = 0.55 - forward
let room = low_room
if high_room < room
  let room = high_room
end
if well_room < room
  let room = well_room
end
let room_mv = room * 1000
let forward_mv = forward * 1000
let rref = -0.1 / i(Vref)
let power = -i(Vdd) * supply * 1000
echo "vafe_v = $&rail"
echo "vnw_v = $&well"
echo "vctl_v = $&control"
echo "vbias_v = $&v(vbias)"
echo "well_forward_mv = $&forward_mv"
echo "loop_headroom_mv = $&room_mv"
echo "power_mw = $&power"
set rref = "$&rref"
set rail = "$&rail"
set supply = "$&supply"
destroy all

* replica gm with the loop opened
* The loop is designed for gm times the reference's resistance of 0.8 (the tt
* schematic's figure), so the target at tt agrees by construction and the other
* corners show how well the product holds.
alter Ireplica ac = 1u
ac lin 1 100k 100k
let gm = real(1u / v(vbias))
let gm_us = gm * 1e6
let gmr = gm * $rref
let target_us = 0.8 / $rref * 1e6
let gm_error_pct = (gm_us / target_us - 1) * 100
echo "replica_gm_us = $&gm_us"
echo "replica_gm_target_us = $&target_us"
echo "replica_gm_error_pct = $&gm_error_pct"
echo "ref_resistance_ohm = $rref"
echo "replica_gm_r = $&gmr"
destroy all
alter Ireplica ac = 0

* loop gain, from the injection at vpg round to vctl
alter Vinject ac = 1
ac dec 20 1k 10g
let loop = -v(vctl) / v(vpg)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac loop_dc_db find loop_db at=1k
meas ac loop_ugf_hz when loop_db=0 fall=1
meas ac loop_phase_ugf find loop_phase at=loop_ugf_hz
let margin = 180 + loop_phase_ugf
echo "loop_phase_margin_deg = $&margin"
destroy all
alter Vinject ac = 0

* start-up from 0 V, with the loop closed for the transient
alter Lbreak = 1e-9
alter Cinject = 1e-18
alter @Vdd[pwl] = [ 0 0 1u $supply ]
tran 2n 4u 0 2n uic
meas tran vafe_end find v(vafe) at=4u
let settle_band = 0.01 * vafe_end
let outside = abs(v(vafe) - vafe_end) gt settle_band
let settled = vecmax(time * outside)
let startup_us = settled * 1e6
let startup_error_mv = abs(vafe_end - $rail) * 1000
echo "startup_us = $&startup_us"
echo "startup_error_mv = $&startup_error_mv"
.endc
.end
