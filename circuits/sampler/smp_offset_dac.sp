* Signed current-steering DAC into a matched rppd pair, driving the offset pair's gates
.subckt smp_offset_dac offp offn t0 t1 t2 t3 t4 t5 tsign ib vdd vss

* reference from the bias block
XMd ib ib vss vss sg13_lv_nmos w=6u l=4u ng=40                  $ 10 uA over 40 fingers, 0.25 uA a unit at Vgs 0.39 V (tt)

* sinks
* The fixed 63 units always sit on x, and each bit moves its 2^b units between x and y,
* so x - y is twice the magnitude and x + y stays at 126 units for every code. Units are
* fingers of one device, not multiples of one, because the kit's width mismatch is
* drawn once a device and a multiple repeats it in every copy.
XMf x ib vss vss sg13_lv_nmos w=9.45u l=4u ng=63                $ fixed half; 4 um long, so a unit moves 1.4% per 100 mV of drain
XMu0 s0 ib vss vss sg13_lv_nmos w=0.15u l=4u ng=1               $ weight 1
XMu1 s1 ib vss vss sg13_lv_nmos w=0.3u l=4u ng=2                $ weight 2
XMu2 s2 ib vss vss sg13_lv_nmos w=0.6u l=4u ng=4                $ weight 4
XMu3 s3 ib vss vss sg13_lv_nmos w=1.2u l=4u ng=8                $ weight 8
XMu4 s4 ib vss vss sg13_lv_nmos w=2.4u l=4u ng=16               $ weight 16
XMu5 s5 ib vss vss sg13_lv_nmos w=4.8u l=4u ng=32               $ weight 32

* bit steering
XMx0 x t0 s0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1               $ one 0.3 um finger a unit, so every unit sees the same drop
XMy0 y tb0 s0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1              $ matched to XMx0
XMi0 tb0 t0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1            $ static, minimum size
XMj0 tb0 t0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1            $ static, minimum size
XMx1 x t1 s1 vss sg13_lv_nmos w=0.6u l=0.13u ng=2               $ one 0.3 um finger a unit, so every unit sees the same drop
XMy1 y tb1 s1 vss sg13_lv_nmos w=0.6u l=0.13u ng=2              $ matched to XMx1
XMi1 tb1 t1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1            $ static, minimum size
XMj1 tb1 t1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1            $ static, minimum size
XMx2 x t2 s2 vss sg13_lv_nmos w=1.2u l=0.13u ng=4               $ one 0.3 um finger a unit, so every unit sees the same drop
XMy2 y tb2 s2 vss sg13_lv_nmos w=1.2u l=0.13u ng=4              $ matched to XMx2
XMi2 tb2 t2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1            $ static, minimum size
XMj2 tb2 t2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1            $ static, minimum size
XMx3 x t3 s3 vss sg13_lv_nmos w=2.4u l=0.13u ng=8               $ one 0.3 um finger a unit, so every unit sees the same drop
XMy3 y tb3 s3 vss sg13_lv_nmos w=2.4u l=0.13u ng=8              $ matched to XMx3
XMi3 tb3 t3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1            $ static, minimum size
XMj3 tb3 t3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1            $ static, minimum size
XMx4 x t4 s4 vss sg13_lv_nmos w=4.8u l=0.13u ng=16              $ one 0.3 um finger a unit, so every unit sees the same drop
XMy4 y tb4 s4 vss sg13_lv_nmos w=4.8u l=0.13u ng=16             $ matched to XMx4
XMi4 tb4 t4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1            $ static, minimum size
XMj4 tb4 t4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1            $ static, minimum size
XMx5 x t5 s5 vss sg13_lv_nmos w=9.6u l=0.13u ng=32              $ one 0.3 um finger a unit, so every unit sees the same drop
XMy5 y tb5 s5 vss sg13_lv_nmos w=9.6u l=0.13u ng=32             $ matched to XMx5
XMi5 tb5 t5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1            $ static, minimum size
XMj5 tb5 t5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1            $ static, minimum size

* sign
* A positive code puts x, the larger current, on offp, which raises the threshold.
XMg tsignb tsign vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1       $ static, minimum size
XMh tsignb tsign vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1       $ static, minimum size
XMxp offp tsign x vss sg13_lv_nmos w=2u l=0.13u ng=1            $ up to 32 uA; on the high side it cascodes x
XMyn offn tsign y vss sg13_lv_nmos w=2u l=0.13u ng=1            $ matched to XMxp
XMxn offn tsignb x vss sg13_lv_nmos w=2u l=0.13u ng=1           $ matched to XMxp
XMyp offp tsignb y vss sg13_lv_nmos w=2u l=0.13u ng=1           $ matched to XMxp

* pmos sources
* They return the sinks' mean current, so only the difference flows in the resistors.
* The pmos unit drops about vdd/2, so the diode, the sources and XMk see the drain
* voltages of the sinks, and the two halves stay equal within 2%.
XMk pd ib vss vss sg13_lv_nmos w=2.4u l=4u ng=16                $ 16 units into the pmos diode
XMpd pd pd vdd vdd sg13_lv_pmos w=2.4u l=2u ng=16               $ 0.25 uA a finger at Vsg 0.6 V (tt)
XMpp offp pd vdd vdd sg13_lv_pmos w=9.45u l=2u ng=63            $ half the sinks' total
XMpn offn pd vdd vdd sg13_lv_pmos w=9.45u l=2u ng=63            $ matched to XMpp

* resistor pair
XRp offp cm vss rppd w=0.5u l=22u b=0 m=1                       $ 11.5 kohm, 126 units give 354 mV (tt)
XRn offn cm vss rppd w=0.5u l=22u b=0 m=1                       $ matched to XRp

* common mode
* cm sits within 10 mV of the AFE's output common mode at tt, slow and fast, and like
* that output it falls as the swing grows, because the pull-down through XMnp and XMnn
* rises with offn - offp. The offset pair then shares the input pair's common mode at
* every threshold.
XMnp cm offp vss vss sg13_lv_nmos w=0.28u l=0.13u ng=1          $ with XMnn, 56% of the pull-down width, the part that grows with the swing
XMnn cm offn vss vss sg13_lv_nmos w=0.28u l=0.13u ng=1          $ matched to XMnp
XMnc cm cm vss vss sg13_lv_nmos w=0.44u l=0.13u ng=1            $ the rest, independent of the swing
XMpc cm cm vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1             $ P/N 1.1 puts cm on the AFE output at tt

* decoupling
XCd offp offn cap_cmim w=14u l=14u                              $ 300 fF, spreads each decision's kick thin (2RC about 7 ns)
XCm cm vss cap_cmim w=11.5u l=11.5u                             $ 200 fF, takes the clock's common-mode kick

.ends smp_offset_dac
