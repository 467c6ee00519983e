* Phase interpolator and eight-phase clock distribution
.subckt pi ckip ckin ckqp ckqn g0 g1 g2 g3 g4 g5
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 dk0 dk1 dk2 dk3 dk4 dk5 dk6 dk7 vdd vss

* clock receivers
XRi ckip ckin ci cib vdd vss pi_clkrx
XRq ckqp ckqn cq cqb vdd vss pi_clkrx

* Gray register
* The code arrives at any time in the clk100 cycle. One Gray bit changes per step, so
* a late flop here can only give the old or the new code. It shares its clock with the
* Q' weights, which leaves the decoder three quarters of a period before the I' weights
* take its output. The output drivers are larger than in the weight flops because each
* bit fans out to ten or more decoder gates.
XG0 g0 qck qckb gq0 gqb0 vdd vss pi_dff wq=1u wqb=0.5u
XG1 g1 qck qckb gq1 gqb1 vdd vss pi_dff wq=1u wqb=0.5u
XG2 g2 qck qckb gq2 gqb2 vdd vss pi_dff wq=1u wqb=0.5u
XG3 g3 qck qckb gq3 gqb3 vdd vss pi_dff wq=1u wqb=0.5u
XG4 g4 qck qckb gq4 gqb4 vdd vss pi_dff wq=1u wqb=0.5u
XG5 g5 qck qckb gq5 gqb5 vdd vss pi_dff wq=1u wqb=0.5u

XD gq0 gqb0 gq1 gqb1 gq2 gqb2 gq3 gqb3 gq4 gqb4 gq5 gqb5
+ wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7 wb8 wb9 wb10 wb11 wb12 wb13 wb14 wb15 vdd vss pi_decode

* weight registers
* Each register loads a quarter period after its own output edge, where the slices
* it switches see equal inputs.
XWi ick ickb wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7 wb8 wb9 wb10 wb11 wb12 wb13 wb14 wb15 gq4 gq5
+ iwb0 iwb1 iwb2 iwb3 iwb4 iwb5 iwb6 iwb7 iwb8 iwb9 iwb10 iwb11 iwb12 iwb13 iwb14 iwb15
+ iw0 iw1 iw2 iw3 iw4 iw5 iw6 iw7 iw8 iw9 iw10 iw11 iw12 iw13 iw14 iw15
+ isa isab isb isbb vdd vss pi_weights
XWq qck qckb wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7 wb8 wb9 wb10 wb11 wb12 wb13 wb14 wb15 gq4 gq5
+ qwb0 qwb1 qwb2 qwb3 qwb4 qwb5 qwb6 qwb7 qwb8 qwb9 qwb10 qwb11 qwb12 qwb13 qwb14 qwb15
+ qw0 qw1 qw2 qw3 qw4 qw5 qw6 qw7 qw8 qw9 qw10 qw11 qw12 qw13 qw14 qw15
+ qsb qsbb qsab qsa vdd vss pi_weights

* interpolators
* Q' runs 16 codes ahead of I', which swaps its weights and its A-side select. Every
* output has its own mixer, so each phase edge comes from the same kind of transition.
XMi ci cib cq cqb isa isab isb isbb
+ iw0 iw1 iw2 iw3 iw4 iw5 iw6 iw7 iw8 iw9 iw10 iw11 iw12 iw13 iw14 iw15
+ iwb0 iwb1 iwb2 iwb3 iwb4 iwb5 iwb6 iwb7 iwb8 iwb9 iwb10 iwb11 iwb12 iwb13 iwb14 iwb15
+ i_n vdd vss pi_mixer
XMib cib ci cqb cq isa isab isb isbb
+ iw0 iw1 iw2 iw3 iw4 iw5 iw6 iw7 iw8 iw9 iw10 iw11 iw12 iw13 iw14 iw15
+ iwb0 iwb1 iwb2 iwb3 iwb4 iwb5 iwb6 iwb7 iwb8 iwb9 iwb10 iwb11 iwb12 iwb13 iwb14 iwb15
+ ib_n vdd vss pi_mixer
XMq ci cib cq cqb qsa qsab qsb qsbb
+ qwb0 qwb1 qwb2 qwb3 qwb4 qwb5 qwb6 qwb7 qwb8 qwb9 qwb10 qwb11 qwb12 qwb13 qwb14 qwb15
+ qw0 qw1 qw2 qw3 qw4 qw5 qw6 qw7 qw8 qw9 qw10 qw11 qw12 qw13 qw14 qw15
+ q_n vdd vss pi_mixer
XMqb cib ci cqb cq qsa qsab qsb qsbb
+ qwb0 qwb1 qwb2 qwb3 qwb4 qwb5 qwb6 qwb7 qwb8 qwb9 qwb10 qwb11 qwb12 qwb13 qwb14 qwb15
+ qw0 qw1 qw2 qw3 qw4 qw5 qw6 qw7 qw8 qw9 qw10 qw11 qw12 qw13 qw14 qw15
+ qb_n vdd vss pi_mixer

* register clock taps, one on every output for equal loads
XTi i_n spare_ick spare_ickb vdd vss pi_tap
XTib ib_n qck qckb vdd vss pi_tap
XTq q_n ick ickb vdd vss pi_tap
XTqb qb_n spare_qck spare_qckb vdd vss pi_tap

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
