* Gray code to thermometer weights, from the first register
.subckt pi_decode g0 g0b g1 g1b g2 g2b g3 g3b g4 g4b g5 g5b
+ wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7 wb8 wb9 wb10 wb11 wb12 wb13 wb14 wb15 vdd vss

* Low four Gray bits to binary v. The low half of a reflected Gray code counts down when
* bit 4 of the binary code is set, which is exactly the falling side of the weight.
* The XORs form a tree two levels deep, each level making both polarities, to keep the
* path from the Gray register inside the three quarters of a period the I' weights allow.
XMx2 g3b g3 g2 g2b v2n vdd vss pi_tgmux
XIv2 v2n v2 vdd vss pi_inv wn=1.2u wp=2.4u     $ nine gate loads, on the critical path
XMx2b g3 g3b g2 g2b v2p vdd vss pi_tgmux
XIv2b v2p v2b vdd vss pi_inv wn=0.6u wp=1.2u   $ two mux inputs
XMx10 g1b g1 g0 g0b x10n vdd vss pi_tgmux
XIx10 x10n x10 vdd vss pi_inv wn=0.3u wp=0.6u  $ one mux select
XMx10b g1 g1b g0 g0b x10p vdd vss pi_tgmux
XIx10b x10p x10b vdd vss pi_inv wn=0.3u wp=0.6u $ one mux select

XMx1 v2b v2 g1 g1b v1n vdd vss pi_tgmux
XIv1 v1n v1 vdd vss pi_inv wn=0.8u wp=1.6u     $ seven gate loads
XMx0 v2b v2 x10 x10b v0n vdd vss pi_tgmux
XIv0 v0n v0 vdd vss pi_inv wn=0.5u wp=1u       $ two gate loads

* rising or falling side
XMx4 g5b g5 g4 g4b rise_n vdd vss pi_tgmux
XIrb rise_n fall vdd vss pi_inv wn=0.5u wp=1u   $ sixteen mux gates
XIr fall rise vdd vss pi_inv wn=0.5u wp=1u      $ sixteen mux gates

* partial terms
XNo1 v1 v0 low_any_b vdd vss pi_nor2
XIo1 low_any_b low_any vdd vss pi_inv wn=0.6u wp=1.2u  $ four gate loads, on the critical path
XNa1 v1 v0 low_all_b vdd vss pi_nand2
XIa1 low_all_b low_all vdd vss pi_inv wn=0.6u wp=1.2u  $ four gate loads, on the critical path
XNo2 g3 v2 ub3 vdd vss pi_nor2
XIo2 ub3 high_any vdd vss pi_inv wn=0.5u wp=1u        $ three gate loads, on the critical path
XNa2 g3 v2 ub11 vdd vss pi_nand2
XIa2 ub11 high_all vdd vss pi_inv wn=0.5u wp=1u       $ three gate loads, on the critical path

* not(v > k)
XU0 high_any low_any ub0 vdd vss pi_nor2
XU1 high_any v1 ub1 vdd vss pi_nor2
XU2 high_any low_all ub2 vdd vss pi_nor2
XU4 v2 low_any g3 ub4 vdd vss pi_aoi21
XU5 v2 v1 g3 ub5 vdd vss pi_aoi21
XU6 v2 low_all g3 ub6 vdd vss pi_aoi21
XU8 v2 low_any g3 ub8 vdd vss pi_oai21
XU9 v2 v1 g3 ub9 vdd vss pi_oai21
XU10 v2 low_all g3 ub10 vdd vss pi_oai21
XU12 high_all low_any ub12 vdd vss pi_nand2
XU13 high_all v1 ub13 vdd vss pi_nand2
XU14 high_all low_all ub14 vdd vss pi_nand2

* On the falling side slice j takes threshold j-1, so the weight runs 16 down to 1.
XW0 ub0 vss fall rise wb0 vdd vss pi_tgmux
XW1 ub1 ub0 fall rise wb1 vdd vss pi_tgmux
XW2 ub2 ub1 fall rise wb2 vdd vss pi_tgmux
XW3 ub3 ub2 fall rise wb3 vdd vss pi_tgmux
XW4 ub4 ub3 fall rise wb4 vdd vss pi_tgmux
XW5 ub5 ub4 fall rise wb5 vdd vss pi_tgmux
XW6 ub6 ub5 fall rise wb6 vdd vss pi_tgmux
XW7 g3b ub6 fall rise wb7 vdd vss pi_tgmux
XW8 ub8 g3b fall rise wb8 vdd vss pi_tgmux
XW9 ub9 ub8 fall rise wb9 vdd vss pi_tgmux
XW10 ub10 ub9 fall rise wb10 vdd vss pi_tgmux
XW11 ub11 ub10 fall rise wb11 vdd vss pi_tgmux
XW12 ub12 ub11 fall rise wb12 vdd vss pi_tgmux
XW13 ub13 ub12 fall rise wb13 vdd vss pi_tgmux
XW14 ub14 ub13 fall rise wb14 vdd vss pi_tgmux
XW15 vdd ub14 fall rise wb15 vdd vss pi_tgmux
.ends pi_decode
