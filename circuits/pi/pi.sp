* Phase interpolator and eight-phase clock distribution
.subckt pi ckip ckin ckqp ckqn g0 g1 g2 g3 g4 g5
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 dk0 dk1 dk2 dk3 dk4 dk5 dk6 dk7 vdd vss

* clock receivers
XRi ckip ckin ci cib vdd vss pi_clkrx
XRq ckqp ckqn cq cqb vdd vss pi_clkrx

* Gray register
* The code arrives at any time in the clk100 cycle. One Gray bit changes per step, so
* a late flop here can only give the old or the new code.
XG0 g0 qck qckb gq0 gqb0 vdd vss pi_dff wq=0.5u wqb=0.5u
XG1 g1 qck qckb gq1 gqb1 vdd vss pi_dff wq=0.5u wqb=0.5u
XG2 g2 qck qckb gq2 gqb2 vdd vss pi_dff wq=0.5u wqb=0.5u
XG3 g3 qck qckb gq3 gqb3 vdd vss pi_dff wq=0.5u wqb=0.5u
XG4 g4 qck qckb gq4 gqb4 vdd vss pi_dff wq=0.5u wqb=0.5u
XG5 g5 qck qckb gq5 gqb5 vdd vss pi_dff wq=0.5u wqb=0.5u

XD gq0 gqb0 gq1 gqb1 gq2 gqb2 gq3 gqb3 gq4 gqb4 gq5 gqb5 dt0 dt1 dt2 dt3 dte dz1 dz0 vdd vss pi_decode

* Q' register
* It takes the decoder's output a whole period after the Gray register, a quarter
* period after Q''s own edge. With 400 ps line ramps the slices never see both lines at
* a rail, so a carry that moves many units still disturbs the mixer there. The code's
* quadrant bits and zero flags ride along for the selects.
XIg4 gqb4 dg4 vdd vss pi_inv wn=0.3u wp=0.6u    $ a gate's delay of hold margin on the flop-to-flop path
XIg5 gqb5 dg5 vdd vss pi_inv wn=0.3u wp=0.6u    $ a gate's delay of hold margin on the flop-to-flop path
XQ0 dt0 qck qckb qt0 qtb0 vdd vss pi_dff
XQ1 dt1 qck qckb qt1 qtb1 vdd vss pi_dff wq=0.6u wqb=0.6u
XQ2 dt2 qck qckb qt2 qtb2 vdd vss pi_dff wq=0.8u wqb=0.8u
XQ3 dt3 qck qckb qt3 qtb3 vdd vss pi_dff wq=1.2u wqb=1.2u
XQe dte qck qckb qte qteb vdd vss pi_dff
XQz1 dz1 qck qckb wz1 wz1b vdd vss pi_dff
XQz0 dz0 qck qckb wz0 wz0b vdd vss pi_dff
XQg4 dg4 qck qckb wg4 wg4b vdd vss pi_dff
XQg5 dg5 qck qckb wg5 wg5b vdd vss pi_dff

* quadrant selects
* A select loads half a period after the Q' weights. While the Q' register holds a zero
* weight on that line it takes the next code's quadrant from the Gray register, and
* otherwise the quadrant of the code the weights hold. So it changes only while its
* line carries no weight: after the weight reaches zero, and half a period before the
* weight leaves it. The I' selects copy the Q' selects half a period later, which puts
* them inside the zero weight of the I' register, three quarters of a period behind.
XMs4 wg4 gq4 wz1 wz1b ds4 vdd vss pi_tgmux
XMs5 wg5 gq5 wz0 wz0b ds5 vdd vss pi_tgmux
XS4 ds4 qckb qck s4 s4b vdd vss pi_dff
XS5 ds5 qckb qck s5 s5b vdd vss pi_dff
XC4 s4 qck qckb isa isab vdd vss pi_dff
XC5 s5 qck qckb isb isbb vdd vss pi_dff

* I' register
* It copies the Q' weights a quarter period after I''s own edge, three quarters of a
* period after the Q' register, so the decoder has a whole period at every corner.
XI0 qt0 ick ickb it0 itb0 vdd vss pi_dff
XI1 qt1 ick ickb it1 itb1 vdd vss pi_dff wq=0.6u wqb=0.6u
XI2 qt2 ick ickb it2 itb2 vdd vss pi_dff wq=0.8u wqb=0.8u
XI3 qt3 ick ickb it3 itb3 vdd vss pi_dff wq=1.2u wqb=1.2u
XIe qte ick ickb ite iteb vdd vss pi_dff

* interpolators
* Q' runs 16 codes ahead of I', which complements its weights and swaps its selects.
* Every output has its own mixer, so each phase edge comes from the same kind of
* transition.
XMi ci cib cq cqb isa isab isb isbb it0 it1 it2 it3 ite itb0 itb1 itb2 itb3 iteb i_n vdd vss pi_mixer
XMib cib ci cqb cq isa isab isb isbb it0 it1 it2 it3 ite itb0 itb1 itb2 itb3 iteb ib_n vdd vss pi_mixer
XMq ci cib cq cqb s5b s5 s4 s4b qtb0 qtb1 qtb2 qtb3 qteb qt0 qt1 qt2 qt3 qte q_n vdd vss pi_mixer
XMqb cib ci cqb cq s5b s5 s4 s4b qtb0 qtb1 qtb2 qtb3 qteb qt0 qt1 qt2 qt3 qte qb_n vdd vss pi_mixer

* register clock taps
* The two outputs without a register clock carry the tap's input alone, so every
* output sees the same load.
XTib ib_n qck qckb vdd vss pi_tap
XTq q_n ick ickb vdd vss pi_tap
XTi i_n spare_i vdd vss pi_inv wn=0.4u wp=0.8u     $ the tap's input inverter
XTqb qb_n spare_qb vdd vss pi_inv wn=0.4u wp=0.8u  $ the tap's input inverter

* blenders
XB0 i_n i_n ph0 dk0 vdd vss pi_blend
XB1 i_n q_n ph1 dk1 vdd vss pi_blend
XB2 q_n q_n ph2 dk2 vdd vss pi_blend
XB3 q_n ib_n ph3 dk3 vdd vss pi_blend
XB4 ib_n ib_n ph4 dk4 vdd vss pi_blend
XB5 ib_n qb_n ph5 dk5 vdd vss pi_blend
XB6 qb_n qb_n ph6 dk6 vdd vss pi_blend
XB7 qb_n i_n ph7 dk7 vdd vss pi_blend
.ends pi
