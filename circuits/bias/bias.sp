* Sampler bias currents
.subckt bias vdd vss ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7

* beta multiplier
XMref1 nref nref vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1     $ long to keep CLM out of the loop
XMref2 pref nref nsrc vss sg13_lv_nmos w=2u l=1u ng=1 m=4    $ K = 4
XRref nsrc vss vss rppd w=1u l=38.2u b=0 m=1                 $ 10 uA per output, bias_dc tt schematic
XMtop1 nref pref vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1     $ same unit as the outputs
XMtop2 pref pref vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1     $ same unit as the outputs

* start-up
* The loop also rests at zero current. While nref is low, kick stays high and pulls pref
* down, which turns the pmos on; once nref conducts, XMsu2 takes kick low again.
XMsu1 kick vss vdd vdd sg13_lv_pmos w=0.3u l=8u ng=1 m=1     $ weak pull-up, well under 1 uA
XMsu2 kick nref vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1    $ overpowers XMsu1 at the running nref
XMsu3 pref kick nref vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1

* outputs, 1:1 with the reference
XMo0 ib0 pref vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1        $ long for matching and output resistance
XMo1 ib1 pref vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
XMo2 ib2 pref vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
XMo3 ib3 pref vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
XMo4 ib4 pref vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
XMo5 ib5 pref vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
XMo6 ib6 pref vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
XMo7 ib7 pref vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1

.ends bias
