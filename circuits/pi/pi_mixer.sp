* Interpolator between one I-type and one Q-type phase, binary-weighted slices
.subckt pi_mixer i ib q qb sa sab sb sbb t0 t1 t2 t3 te tb0 tb1 tb2 tb3 tbe outn vdd vss

* quadrant select
* A select changes only while its line carries no weight, and a period before
* that weight leaves zero, so the line has settled on its new phase first.
XMa i ib sa sab line_an vdd vss pi_tgmux
XMb q qb sb sbb line_bn vdd vss pi_tgmux

* slow line drivers
* The slices mix well only while both inputs are still ramping, so each line is driven
* by long devices that charge it at a nearly constant current, about 400 ps rail to rail.
* A small inverter sits ahead of each driver so the clock receivers see the same load
* whichever side the mux selects.
XIpa line_an line_ab vdd vss pi_inv wn=0.3u wp=0.6u     $ light load on the mux
XIpb line_bn line_bb vdd vss pi_inv wn=0.3u wp=0.6u     $ light load on the mux
XIla line_ab line_a vdd vss pi_inv wn=0.5u wp=2u l=0.5u  $ 105 uA into 16 units of slice gates, about 35 fF
XIlb line_bb line_b vdd vss pi_inv wn=0.5u wp=2u l=0.5u  $ 105 uA into 16 units of slice gates, about 35 fF

* binary slices, 16 units in all
XS3 line_a line_b t3 tb3 mix vdd vss pi_slice units=8
XS2 line_a line_b t2 tb2 mix vdd vss pi_slice units=4
XS1 line_a line_b t1 tb1 mix vdd vss pi_slice units=2
XS0 line_a line_b t0 tb0 mix vdd vss pi_slice units=1
XSe line_a line_b te tbe mix vdd vss pi_slice units=1

* restore
XIr mix rest vdd vss pi_inv wn=0.6u wp=1.2u      $ drives the output stage gates, about 10 fF

* slow output
* The blenders mix two phases 312 ps apart, so they need ramps about as long. Long
* devices charge the blender gates at a nearly constant current.
XIo rest outn vdd vss pi_inv wn=0.4u wp=2u l=0.5u  $ 85 uA into four blender inputs and a tap
.ends pi_mixer
