* Signed offset trim, binary current cells steered between the integrating nodes
.subckt smp_trim_dac intp intn t0 t1 t2 t3 t4 t5 tsign ib vdd vss

* reference from the bias block
XMd ib ib vss vss sg13_lv_nmos w=0.3u l=0.8u ng=1 m=27          $ 10 uA over 27 units, 0.37 uA per unit, about 3 mV a step at tt
XCb ib vss cap_cmim w=5u l=5u                                   $ quiet reference for the unit gates

* cascode gate level
* Every switch that is on has its gate on vcas while the integrating node under it swings
* 0.8 V each cycle. The line carries 16 uA and a large cap, so those kicks are undone within
* the cycle at every code instead of pumping vcas up over several cycles.
XMr vcas ib vss vss sg13_lv_nmos w=0.3u l=0.8u ng=1 m=43        $ 16 uA
XMc vcas vcas vdd vdd sg13_lv_pmos w=6.4u l=0.13u ng=4          $ puts vcas near vdd - 0.5 V
XCc vcas vss cap_cmim w=8u l=8u                                 $ about 100 fF against the gate kicks

* sign
XMsn tsignb tsign vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMsp tsignb tsign vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* bits
* Cascodes run near 10 uA/um from bit 2 up, so every bit sees the same source voltage.
* Bits 0 and 1 stay at the minimum width. The gate drivers grow with the switches, because
* with one driver size the falling integrating node pulled the large switch gates down
* further and bits 4 and 5 gave 9% and 13% less per unit than bits 0 to 3.
Xb0 intp intn t0 tsign tsignb ib vcas vdd vss smp_trim_bit weight=1 wcas=0.15u fingers=1 wdrv=0.6u
Xb1 intp intn t1 tsign tsignb ib vcas vdd vss smp_trim_bit weight=2 wcas=0.15u fingers=1 wdrv=0.6u
Xb2 intp intn t2 tsign tsignb ib vcas vdd vss smp_trim_bit weight=4 wcas=0.15u fingers=1 wdrv=0.6u
Xb3 intp intn t3 tsign tsignb ib vcas vdd vss smp_trim_bit weight=8 wcas=0.3u fingers=1 wdrv=0.6u
Xb4 intp intn t4 tsign tsignb ib vcas vdd vss smp_trim_bit weight=16 wcas=0.6u fingers=1 wdrv=1.2u
Xb5 intp intn t5 tsign tsignb ib vcas vdd vss smp_trim_bit weight=32 wcas=1.2u fingers=2 wdrv=2.4u

.ends smp_trim_dac

* One bit, two equal current cells that are never switched off
* Cell a rests on intn and cell b on intp, so a clear bit adds the same current to both
* nodes. A set bit moves both cells to intn for a positive code and both to intp for a
* negative one. The total on each node then changes with the code, but the sum never does.
.subckt smp_trim_bit intp intn bit tsign tsignb ref vcas vdd vss weight=1 wcas=0.15u fingers=1 wdrv=0.6u

* decode
XMln1 lowerb bit lx vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMln2 lx tsignb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMlp1 lowerb bit vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMlp2 lowerb tsignb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMli1 lower lowerb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMli2 lower lowerb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMrn1 raiseb bit rx vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrn2 rx tsign vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrp1 raiseb bit vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMrp2 raiseb tsign vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMri1 raise raiseb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMri2 raise raiseb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* switch gates, high level vcas
XMgan gan lower vss vss sg13_lv_nmos w={wdrv/2} l=0.13u ng=1
XMgap gan lower vcas vdd sg13_lv_pmos w={wdrv} l=0.13u ng=1
XMgpn gap lowerb vss vss sg13_lv_nmos w={wdrv/2} l=0.13u ng=1
XMgpp gap lowerb vcas vdd sg13_lv_pmos w={wdrv} l=0.13u ng=1
XMgbn gbp raise vss vss sg13_lv_nmos w={wdrv/2} l=0.13u ng=1
XMgbp gbp raise vcas vdd sg13_lv_pmos w={wdrv} l=0.13u ng=1
XMgqn gbn raiseb vss vss sg13_lv_nmos w={wdrv/2} l=0.13u ng=1
XMgqp gbn raiseb vcas vdd sg13_lv_pmos w={wdrv} l=0.13u ng=1

* current cells and their switches
XMua ca ref vss vss sg13_lv_nmos w=0.3u l=0.8u ng=1 m={weight}
XMub cb ref vss vss sg13_lv_nmos w=0.3u l=0.8u ng=1 m={weight}
XMan intn gan ca vss sg13_lv_nmos w={wcas} l=0.13u ng={fingers}
XMap intp gap ca vss sg13_lv_nmos w={wcas} l=0.13u ng={fingers}
XMbp intp gbp cb vss sg13_lv_nmos w={wcas} l=0.13u ng={fingers}
XMbn intn gbn cb vss sg13_lv_nmos w={wcas} l=0.13u ng={fingers}

.ends smp_trim_bit
