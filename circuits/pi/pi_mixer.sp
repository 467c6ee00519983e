* 16-slice interpolator between one I-type and one Q-type phase
.subckt pi_mixer i ib q qb sa sab sb sbb
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15
+ outn vdd vss

* quadrant select
* A side only changes while its weight is zero, so the line may toggle freely.
XMa i ib sa sab line_an vdd vss pi_tgmux
XMb q qb sb sbb line_bn vdd vss pi_tgmux

* slow line drivers
* The slices mix well only while both inputs are still ramping, so each line is driven
* by long devices that charge it at a nearly constant current, about 400 ps rail to rail.
* A small inverter sits ahead of each driver so the clock receivers see the same load
* whichever side the mux selects.
XIpa line_an line_ab vdd vss pi_inv wn=0.3u wp=0.6u     $ light load on the mux
XIpb line_bn line_bb vdd vss pi_inv wn=0.3u wp=0.6u     $ light load on the mux
XIla line_ab line_a vdd vss pi_inv wn=0.5u wp=2u l=0.5u  $ 105 uA into 16 slice gates, about 35 fF
XIlb line_bb line_b vdd vss pi_inv wn=0.5u wp=2u l=0.5u  $ 105 uA into 16 slice gates, about 35 fF

* unit slices
XS0 line_a line_b t0 tb0 mix vdd vss pi_slice
XS1 line_a line_b t1 tb1 mix vdd vss pi_slice
XS2 line_a line_b t2 tb2 mix vdd vss pi_slice
XS3 line_a line_b t3 tb3 mix vdd vss pi_slice
XS4 line_a line_b t4 tb4 mix vdd vss pi_slice
XS5 line_a line_b t5 tb5 mix vdd vss pi_slice
XS6 line_a line_b t6 tb6 mix vdd vss pi_slice
XS7 line_a line_b t7 tb7 mix vdd vss pi_slice
XS8 line_a line_b t8 tb8 mix vdd vss pi_slice
XS9 line_a line_b t9 tb9 mix vdd vss pi_slice
XS10 line_a line_b t10 tb10 mix vdd vss pi_slice
XS11 line_a line_b t11 tb11 mix vdd vss pi_slice
XS12 line_a line_b t12 tb12 mix vdd vss pi_slice
XS13 line_a line_b t13 tb13 mix vdd vss pi_slice
XS14 line_a line_b t14 tb14 mix vdd vss pi_slice
XS15 line_a line_b t15 tb15 mix vdd vss pi_slice

* restore
XIr mix rest vdd vss pi_inv wn=0.6u wp=1.2u      $ drives the output stage gates, about 10 fF

* slow output
* The blenders mix two phases 312 ps apart, so they need ramps about as long. Long
* devices charge the blender gates at a nearly constant current.
XIo rest outn vdd vss pi_inv wn=0.4u wp=2u l=0.5u  $ 85 uA into four blender inputs and a tap
.ends pi_mixer
