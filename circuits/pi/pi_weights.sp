* Weight register of one interpolator
.subckt pi_weights ck ckb d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 da db
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15
+ pa pab pb pbb vdd vss
XF0 d0 ck ckb q0 qb0 vdd vss pi_dff
XF1 d1 ck ckb q1 qb1 vdd vss pi_dff
XF2 d2 ck ckb q2 qb2 vdd vss pi_dff
XF3 d3 ck ckb q3 qb3 vdd vss pi_dff
XF4 d4 ck ckb q4 qb4 vdd vss pi_dff
XF5 d5 ck ckb q5 qb5 vdd vss pi_dff
XF6 d6 ck ckb q6 qb6 vdd vss pi_dff
XF7 d7 ck ckb q7 qb7 vdd vss pi_dff
XF8 d8 ck ckb q8 qb8 vdd vss pi_dff
XF9 d9 ck ckb q9 qb9 vdd vss pi_dff
XF10 d10 ck ckb q10 qb10 vdd vss pi_dff
XF11 d11 ck ckb q11 qb11 vdd vss pi_dff
XF12 d12 ck ckb q12 qb12 vdd vss pi_dff
XF13 d13 ck ckb q13 qb13 vdd vss pi_dff
XF14 d14 ck ckb q14 qb14 vdd vss pi_dff
XF15 d15 ck ckb q15 qb15 vdd vss pi_dff
XFa da ck ckb pa pab vdd vss pi_dff
XFb db ck ckb pb pbb vdd vss pi_dff
.ends pi_weights
