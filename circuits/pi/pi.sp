* Phase interpolator and eight-phase clock distribution
.subckt pi ckip ckin ckqp ckqn g0 g1 g2 g3 g4 g5
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 dk0 dk1 dk2 dk3 dk4 dk5 dk6 dk7 vdd vss

* clock receivers
XRi ckip ckin ci cib vdd vss pi_clkrx
XRq ckqp ckqn cq cqb vdd vss pi_clkrx

* Gray register
* The code arrives at any time in the clk100 cycle. One Gray bit changes per step, so
* a late flop here can only give the old or the new code.
XG0 g0 ckq ckqb gq0 gqb0 vdd vss pi_dff wq=0.5u wqb=0.5u
XG1 g1 ckq ckqb gq1 gqb1 vdd vss pi_dff wq=0.5u wqb=0.5u
XG2 g2 ckq ckqb gq2 gqb2 vdd vss pi_dff wq=0.5u wqb=0.5u
XG3 g3 ckq ckqb gq3 gqb3 vdd vss pi_dff wq=0.5u wqb=0.5u
XG4 g4 ckq ckqb gq4 gqb4 vdd vss pi_dff wq=0.5u wqb=0.5u
XG5 g5 ckq ckqb gq5 gqb5 vdd vss pi_dff wq=0.5u wqb=0.5u

XD gq0 gqb0 gq1 gqb1 gq2 gqb2 gq3 gqb3 gq4 gqb4 gq5 gqb5 dt0 dt1 dt2 dt3 dte dz1 dz0 vdd vss pi_decode

* Q' register
* It takes the decoder's output a whole period after the Gray register. Its clock comes
* from the input clocks (see the register clocks below), so its weights change while
* both of the Q' mixers' lines stand on the same side of mid-rail, whatever the code
* and the corner. The code's quadrant bits and zero flags ride along for the selects.
XIg4 gqb4 dg4 vdd vss pi_inv wn=0.3u wp=0.6u    $ a gate's delay of hold margin on the flop-to-flop path
XIg5 gqb5 dg5 vdd vss pi_inv wn=0.3u wp=0.6u    $ a gate's delay of hold margin on the flop-to-flop path
XQ0 dt0 ckq ckqb qt0 qtb0 vdd vss pi_dff
XQ1 dt1 ckq ckqb qt1 qtb1 vdd vss pi_dff wq=0.6u wqb=0.6u
XQ2 dt2 ckq ckqb qt2 qtb2 vdd vss pi_dff wq=0.8u wqb=0.8u
XQ3 dt3 ckq ckqb qt3 qtb3 vdd vss pi_dff wq=1.2u wqb=1.2u
XQe dte ckq ckqb qte qteb vdd vss pi_dff
XQz1 dz1 ckq ckqb wz1 wz1b vdd vss pi_dff
XQz0 dz0 ckq ckqb wz0 wz0b vdd vss pi_dff
XQg4 dg4 ckq ckqb wg4 wg4b vdd vss pi_dff
XQg5 dg5 ckq ckqb wg5 wg5b vdd vss pi_dff

* quadrant selects
* A select loads half a period after the Q' weights. While the Q' register holds a zero
* weight on that line it takes the next code's quadrant from the Gray register, and
* otherwise the quadrant of the code the weights hold. So it changes only while its
* line carries no weight: after the weight reaches zero, and half a period before the
* weight leaves it. The I' selects load half a period after the I' weights, which puts
* them inside the zero weight of the I' register, three quarters of a period behind.
XMs4 wg4 gq4 wz1 wz1b ds4 vdd vss pi_tgmux
XMs5 wg5 gq5 wz0 wz0b ds5 vdd vss pi_tgmux
XS4 ds4 ckqb ckq s4 s4b vdd vss pi_dff
XS5 ds5 ckqb ckq s5 s5b vdd vss pi_dff
XC4 s4 ckib cki isa isab vdd vss pi_dff
XC5 s5 ckib cki isb isbb vdd vss pi_dff

* I' register
* It copies the Q' weights three quarters of a period after the Q' register, a quarter
* period before the Q' register's next load, so it never takes the decoder's output and
* the copy never meets a changing Q' register.
XI0 qt0 cki ckib it0 itb0 vdd vss pi_dff
XI1 qt1 cki ckib it1 itb1 vdd vss pi_dff wq=0.6u wqb=0.6u
XI2 qt2 cki ckib it2 itb2 vdd vss pi_dff wq=0.8u wqb=0.8u
XI3 qt3 cki ckib it3 itb3 vdd vss pi_dff wq=1.2u wqb=1.2u
XIe qte cki ckib ite iteb vdd vss pi_dff

* register clocks
* A weight change moves a mixer's output the wrong way for a period unless both of the
* mixer's lines stand on the same side of mid-rail when its slices switch. That window
* is about a quarter period long and follows the input clocks, while the interpolator's
* outputs move a quarter period across a quadrant and, in a scratch run, 335 ps later at
* slow and 253 ps earlier at fast than at tt, so no register clock taken from an output
* meets it at every code. The registers load from
* the input pins instead: the Q' group (Gray register, Q' register, Q' selects) on the Q
* clock while the code's quadrant is even and on Ib while it is odd, and the I' group
* (I' register, I' selects) a quarter period earlier, on I or on Q. A clock source
* follows the quadrant's parity because the window moves a quarter period from one
* quadrant to the next and repeats every half period.
* p is the code's te bit from the Q' register (odd quadrant) and p' the same a period
* later. The Q' clock takes its odd source while p or p' is set and the I' clock only
* while both are, so while the parity changes the I' clock never comes a whole period
* after the Q' clock, where the I' register would load as the Q' register changes.
XP qte ckq ckqb pq pqb vdd vss pi_dff                  $ p', the parity a period later
XNsq qteb pqb selq_d vdd vss pi_nand2                  $ p or p'
XNsi qteb pqb seli_d vdd vss pi_nor2                   $ p and p'
* Each select is a latch that opens only while both pins that its muxes choose between
* are low, where both mux inputs are equal and a change of source leaves no runt: the Q
* and Ib pins for the Q' clock, the I and Q pins for the I' clock.
XEq ckqp ckin enq vdd vss pi_nor2                      $ Q and Ib both low, a quarter period
XEqb enq enqb vdd vss pi_inv wn=0.3u wp=0.6u           $ the latch's complement enable
XLq selq_d enq enqb selqx vdd vss pi_latch
XEi ckip ckqp eni vdd vss pi_nor2                      $ I and Q both low, a quarter period
XEib eni enib vdd vss pi_inv wn=0.3u wp=0.6u           $ the latch's complement enable
XLi seli_d eni enib selix vdd vss pi_latch
XSq selqx selq vdd vss pi_inv wn=0.3u wp=0.6u          $ two mux gates
XSqb selq selqb vdd vss pi_inv wn=0.3u wp=0.6u         $ two mux gates
XSi selix seli vdd vss pi_inv wn=0.3u wp=0.6u          $ two mux gates
XSib seli selib vdd vss pi_inv wn=0.3u wp=0.6u         $ two mux gates
* One inverter on every pin feeds the muxes. With the muxes on the receivers' first-stage
* nodes instead, their load changed with the mux state and moved the even phases by up
* to 12.7 ps. Each pin carries one such inverter beside its receiver; the enables' NOR
* gates add two inputs on ckqp, one on ckip and ckin and none on ckqn, behind the pins'
* 50 ohm sources.
XKq ckqn kq vdd vss pi_inv wn=0.6u wp=1.2u             $ two mux inputs and one buffer gate
XKqb ckqp kqb vdd vss pi_inv wn=0.6u wp=1.2u           $ two mux inputs and one buffer gate
XKi ckin ki vdd vss pi_inv wn=0.6u wp=1.2u             $ two mux inputs and one buffer gate
XKib ckip kib vdd vss pi_inv wn=0.6u wp=1.2u           $ two mux inputs and one buffer gate
* ck and ckb each come through their own mux and one inverter, so they switch together
* and the flops load at the clock's own edge, one mux and two gates after the pin.
XMq1 kqb ki selq selqb yq1 vdd vss pi_tgmux            $ even: Qb, odd: I, inverted into ckq
XMq2 kq kib selq selqb yq2 vdd vss pi_tgmux            $ even: Q, odd: Ib, inverted into ckqb
XMi1 kib kqb seli selib yi1 vdd vss pi_tgmux           $ even: Ib, odd: Qb, inverted into cki
XMi2 ki kq seli selib yi2 vdd vss pi_tgmux             $ even: I, odd: Q, inverted into ckib
XBq yq1 ckq vdd vss pi_inv wn=1.2u wp=2.4u             $ 18 flops, about 15 fF
XBqb yq2 ckqb vdd vss pi_inv wn=1.2u wp=2.4u           $ 18 flops, about 15 fF
XBi yi1 cki vdd vss pi_inv wn=0.8u wp=1.6u             $ 7 flops, about 6 fF
XBib yi2 ckib vdd vss pi_inv wn=0.8u wp=1.6u           $ 7 flops, about 6 fF

* interpolators
* Q' runs 16 codes ahead of I', which complements its weights and swaps its selects.
* Every output has its own mixer, so each phase edge comes from the same kind of
* transition.
XMi ci cib cq cqb isa isab isb isbb it0 it1 it2 it3 ite itb0 itb1 itb2 itb3 iteb i_n vdd vss pi_mixer
XMib cib ci cqb cq isa isab isb isbb it0 it1 it2 it3 ite itb0 itb1 itb2 itb3 iteb ib_n vdd vss pi_mixer
XMq ci cib cq cqb s5b s5 s4 s4b qtb0 qtb1 qtb2 qtb3 qteb qt0 qt1 qt2 qt3 qte q_n vdd vss pi_mixer
XMqb cib ci cqb cq s5b s5 s4 s4b qtb0 qtb1 qtb2 qtb3 qteb qt0 qt1 qt2 qt3 qte qb_n vdd vss pi_mixer

* output loads
* Each mixer output carries one inverter's gate beside its four blender inputs. This
* load and the blenders' 4:1 ratio were chosen together: more load slows the output
* ramps and moves the odd phases later, much more at fast than at slow, and a stronger
* blender pmos moves them earlier at every corner. With 0.6/1.2 um and 4:1 the odd
* phases of a scratch hold at code 5 sit within 11 ps of their place from tt to the
* crossed corners (doc/notes/pi.md).
XTi i_n spare_i vdd vss pi_inv wn=0.6u wp=1.2u      $ one inverter's gate
XTib ib_n spare_ib vdd vss pi_inv wn=0.6u wp=1.2u   $ one inverter's gate
XTq q_n spare_q vdd vss pi_inv wn=0.6u wp=1.2u      $ one inverter's gate
XTqb qb_n spare_qb vdd vss pi_inv wn=0.6u wp=1.2u   $ one inverter's gate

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
