* Register clock tap, ck and ckb from one interpolator output
.subckt pi_tap x ck ckb vdd vss
XIin x tapb vdd vss pi_inv wn=0.4u wp=0.8u      $ 2.4 fF on every interpolator output
XIckb tapb ckb vdd vss pi_inv wn=1.2u wp=2.4u   $ up to 24 flops, about 40 fF
XIck ckb ck vdd vss pi_inv wn=1.2u wp=2.4u      $ up to 24 flops, about 40 fF
.ends pi_tap
