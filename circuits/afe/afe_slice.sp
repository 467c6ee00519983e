* One boost segment of a stage load, on one side: a diode slice or an active-inductor slice
.subckt afe_slice out sel selb vafe vnw vss
+ units=6

* The code never switches a node near mid-supply. Both slices hang on the output all
* the time, and switches at their sources, on the rails, enable one of them, so the
* load's conductance at low frequency stays the same and only its fall above the
* gate corner moves with the code.

* diode slice, on while sel is low
XMan out out flatn vss sg13_lv_nmos w={units*0.5u} l=0.13u ng=1
XMap out out flatp vnw sg13_lv_pmos w={units*1.5u} l=0.13u ng=1
XSan flatn selb vss vss sg13_lv_nmos w={units*1u} l=0.13u ng=1        $ twice the slice's nmos, a few mV dropped
XSap flatp sel vafe vnw sg13_lv_pmos w={units*1.5u} l=0.13u ng=1

* active-inductor slice, on while sel is high
XMbn out gate peakn vss sg13_lv_nmos w={units*0.5u} l=0.13u ng=1
XMbp out gate peakp vnw sg13_lv_pmos w={units*1.5u} l=0.13u ng=1
XRb out gate vss rhigh w=0.5u l=12u b=0 m=1                                      $ about 30 kohm, puts the gate corner near 0.4 GHz
XSbn peakn sel vss vss sg13_lv_nmos w={units*1u} l=0.13u ng=1
XSbp peakp selb vafe vnw sg13_lv_pmos w={units*1.5u} l=0.13u ng=1
.ends afe_slice
