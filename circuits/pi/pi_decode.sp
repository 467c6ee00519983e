* Gray code to the interpolators' binary weights and their zero flags
.subckt pi_decode g0 g0b g1 g1b g2 g2b g3 g3b g4 g4b g5 g5b t0 t1 t2 t3 te z1 z0 vdd vss

* In an odd quadrant the low bits of a reflected Gray code count down, which is the
* falling side of the weight, so the XOR chain of the low bits is the whole decoder.
* The weight on the B line is 8 t3 + 4 t2 + 2 t1 + t0 + te.
XIx3 g3b t3 vdd vss pi_inv wn=0.3u wp=0.6u       $ t3 is g3, buffered for the flop's hold margin
XMx2 g3 g3b g2 g2b x2 vdd vss pi_tgmux
XIx2b x2 t2b vdd vss pi_inv wn=0.5u wp=1u      $ mux input and the flag
XIx2 t2b t2 vdd vss pi_inv wn=0.5u wp=1u        $ mux input, flop and flag
XMx1 t2 t2b g1 g1b x1 vdd vss pi_tgmux
XIx1b x1 t1b vdd vss pi_inv wn=0.5u wp=1u
XIx1 t1b t1 vdd vss pi_inv wn=0.5u wp=1u
XMx0 t1 t1b g0 g0b x0 vdd vss pi_tgmux
XIx0b x0 t0b vdd vss pi_inv wn=0.5u wp=1u
XIx0 t0b t0 vdd vss pi_inv wn=0.5u wp=1u
XMxe g5 g5b g4 g4b xe vdd vss pi_tgmux
XIxeb xe teb vdd vss pi_inv wn=0.5u wp=1u
XIxe teb te vdd vss pi_inv wn=0.5u wp=1u

* zero weight on a line
* z1: every slice on B, so the A line carries none. z0: every slice on A.
XNz1 g3b t2b t1b t0b teb z1 vdd vss pi_nor5
XNz0 g3 t2 t1 t0 te z0 vdd vss pi_nor5
.ends pi_decode
