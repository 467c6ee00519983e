* Push-pull set-reset latch with a weak keeper, holding the decision through reset
.subckt smp_sr_latch xm xp q qb vdd vss

* set and reset
* Both StrongARM outputs are precharged high every cycle, so these inverters start each
* decision in the same state and the latch's own state never loads xm or xp. The trip
* point is set high, near 0.8 V, so the latch fires before xm or xp finish their fall.
XMsn set xm vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1      $ weak pull-down raises the trip point
XMsp set xm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1        $ trips near 0.8 V
XMrn reset xp vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1    $ matched to the set inverter
XMrp reset xp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      $ matched to the set inverter

* drivers
XMqp q xm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1          $ lifts q as soon as xm falls past vdd - Vtp
XMqn q reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1       $ drops q into its 8 fF load
XMbp qb xp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1         $ mirror of the q driver
XMbn qb set vss vss sg13_lv_nmos w=1u l=0.13u ng=1        $ mirror of the q driver

* keeper
XMkqn q qb vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1        $ weak, so any driver overrides it
XMkqp q qb vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1        $ weak, so any driver overrides it
XMkbn qb q vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1        $ weak, so any driver overrides it
XMkbp qb q vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1        $ weak, so any driver overrides it

.ends smp_sr_latch
