* Signed offset trim, binary current sinks on the integrating nodes
.subckt smp_trim_dac intp intn t0 t1 t2 t3 t4 t5 tsign ib vdd vss

* reference from the bias block
XMd ib ib vss vss sg13_lv_nmos w=0.3u l=0.8u ng=1 m=16          $ 10 uA over 16 units, 0.63 uA per unit
XCb ib vss cap_cmim w=5u l=5u                                   $ quiet reference for the unit gates

* cascode gate level
* The switches are driven to vcas, not to vdd, so they stay saturated while the
* integrating node falls to about 0.4 V. The unit drains then stay hidden behind the
* switches, and only the current reaches the node.
XMr vcas ib vss vss sg13_lv_nmos w=0.3u l=0.8u ng=1 m=4         $ 2.5 uA, a quarter of the reference
XMc vcas vcas vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1            $ puts vcas near vdd - 0.5 V
XCc vcas vss cap_cmim w=3u l=3u                                 $ holds vcas against gate kicks

* sign, on the unit gates
XMsn tsignb tsign vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1      $ static, minimum size
XMsp tsignb tsign vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1      $ static, minimum size
XMgp ib tsignb refp vss sg13_lv_nmos w=0.5u l=0.13u ng=1        $ ib sits near 0.35 V, an nmos passes it
XMzp refp tsign vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1        $ holds the idle array off
XMgn ib tsign refn vss sg13_lv_nmos w=0.5u l=0.13u ng=1         $ same as XMgp
XMzn refn tsignb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1       $ same as XMzp

* bits, on the switch gates of both arrays
XMin0 tb0 t0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1           $ static, minimum size
XMip0 tb0 t0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1           $ static, minimum size
XMon0 s0 tb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1           $ static, minimum size
XMop0 s0 tb0 vcas vdd sg13_lv_pmos w=0.6u l=0.13u ng=1          $ high level is vcas
XMin1 tb1 t1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1           $ static, minimum size
XMip1 tb1 t1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1           $ static, minimum size
XMon1 s1 tb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1           $ static, minimum size
XMop1 s1 tb1 vcas vdd sg13_lv_pmos w=0.6u l=0.13u ng=1          $ high level is vcas
XMin2 tb2 t2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1           $ static, minimum size
XMip2 tb2 t2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1           $ static, minimum size
XMon2 s2 tb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1           $ static, minimum size
XMop2 s2 tb2 vcas vdd sg13_lv_pmos w=0.6u l=0.13u ng=1          $ high level is vcas
XMin3 tb3 t3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1           $ static, minimum size
XMip3 tb3 t3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1           $ static, minimum size
XMon3 s3 tb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1           $ static, minimum size
XMop3 s3 tb3 vcas vdd sg13_lv_pmos w=0.6u l=0.13u ng=1          $ high level is vcas
XMin4 tb4 t4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1           $ static, minimum size
XMip4 tb4 t4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1           $ static, minimum size
XMon4 s4 tb4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1           $ static, minimum size
XMop4 s4 tb4 vcas vdd sg13_lv_pmos w=0.6u l=0.13u ng=1          $ high level is vcas
XMin5 tb5 t5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1           $ static, minimum size
XMip5 tb5 t5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1           $ static, minimum size
XMon5 s5 tb5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1           $ static, minimum size
XMop5 s5 tb5 vcas vdd sg13_lv_pmos w=0.6u l=0.13u ng=1          $ high level is vcas

* intp array, lowers the threshold
XMsp0 intp s0 bp0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1          $ cascode for 1 unit
XMup0 bp0 refp vss vss sg13_lv_nmos w=0.3u l=0.8u ng=1 m=1      $ weight 1
XMsp1 intp s1 bp1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1          $ cascode for 2 units
XMup1 bp1 refp vss vss sg13_lv_nmos w=0.3u l=0.8u ng=1 m=2      $ weight 2
XMsp2 intp s2 bp2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1          $ cascode for 4 units
XMup2 bp2 refp vss vss sg13_lv_nmos w=0.3u l=0.8u ng=1 m=4      $ weight 4
XMsp3 intp s3 bp3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1          $ cascode for 8 units
XMup3 bp3 refp vss vss sg13_lv_nmos w=0.3u l=0.8u ng=1 m=8      $ weight 8
XMsp4 intp s4 bp4 vss sg13_lv_nmos w=1u l=0.13u ng=1            $ cascode for 16 units
XMup4 bp4 refp vss vss sg13_lv_nmos w=0.3u l=0.8u ng=1 m=16     $ weight 16
XMsp5 intp s5 bp5 vss sg13_lv_nmos w=2u l=0.13u ng=2            $ cascode for 32 units
XMup5 bp5 refp vss vss sg13_lv_nmos w=0.3u l=0.8u ng=1 m=32     $ weight 32

* intn array, raises the threshold
XMsn0 intn s0 bn0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1          $ same as the intp array
XMun0 bn0 refn vss vss sg13_lv_nmos w=0.3u l=0.8u ng=1 m=1      $ same as the intp array
XMsn1 intn s1 bn1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1          $ same as the intp array
XMun1 bn1 refn vss vss sg13_lv_nmos w=0.3u l=0.8u ng=1 m=2      $ same as the intp array
XMsn2 intn s2 bn2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1          $ same as the intp array
XMun2 bn2 refn vss vss sg13_lv_nmos w=0.3u l=0.8u ng=1 m=4      $ same as the intp array
XMsn3 intn s3 bn3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1          $ same as the intp array
XMun3 bn3 refn vss vss sg13_lv_nmos w=0.3u l=0.8u ng=1 m=8      $ same as the intp array
XMsn4 intn s4 bn4 vss sg13_lv_nmos w=1u l=0.13u ng=1            $ same as the intp array
XMun4 bn4 refn vss vss sg13_lv_nmos w=0.3u l=0.8u ng=1 m=16     $ same as the intp array
XMsn5 intn s5 bn5 vss sg13_lv_nmos w=2u l=0.13u ng=2            $ same as the intp array
XMun5 bn5 refn vss vss sg13_lv_nmos w=0.3u l=0.8u ng=1 m=32     $ same as the intp array

.ends smp_trim_dac
