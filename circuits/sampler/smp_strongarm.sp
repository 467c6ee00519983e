* StrongARM latch with an offset pair, nmos input, evaluates while clk is high
.subckt smp_strongarm gp gn op on clk intp intn xm xp vdd vss

* tail
XMt tail clk vss vss sg13_lv_nmos w=8u l=0.13u ng=4        $ triode when on, tail within 20 mV of vss

* input pair
* An nmos pair is used because at ss, 1.14 V and 125 C with a 0.55 V common mode it still
* carries 10 uA/um, while a pmos pair at 0.65 V common mode would get 3.3 uA/um
* (sizing/tables/gmid_nmos_slow.csv, gmid_pmos_slow.csv).
XMip intp gp tail vss sg13_lv_nmos w=2.6u l=0.13u ng=2     $ 48 uA at 0.6 V, gm/ID 10; 2.6 um holds cin under 7.3 fF
XMin intn gn tail vss sg13_lv_nmos w=2.6u l=0.13u ng=2     $ matched to XMip

* offset pair
* It matches the input pair and shares its tail, and its gates sit at the input common
* mode, so the integrating currents balance at an input of on - op however far the
* pairs compress.
XMop intp op tail vss sg13_lv_nmos w=2.6u l=0.13u ng=2     $ matched to XMip
XMon intn on tail vss sg13_lv_nmos w=2.6u l=0.13u ng=2     $ matched to XMip

* cross-coupled pair
XMnm xm xp intp vss sg13_lv_nmos w=1u l=0.13u ng=1         $ wider only adds load, the input pair limits the current
XMnp xp xm intn vss sg13_lv_nmos w=1u l=0.13u ng=1         $ matched to XMnm
XMpm xm xp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1        $ small, keeps xm and xp light
XMpp xp xm vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1        $ matched to XMpm

* reset
XMrm xm clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1         $ a weaker one leaves xm a few mV low at slow, a memory of 1 mV
XMrp xp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1         $ matched to XMrm
XMri intp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1     $ clears intp so no decision is remembered
XMrn intn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1     $ matched to XMri

* wire loads
XCwip intp vss cparasitic c=1f                              $ route between the pairs
XCwin intn vss cparasitic c=1f                              $ route between the pairs
XCwxm xm vss cparasitic c=0.5f                             $ short route to the latch
XCwxp xp vss cparasitic c=0.5f                             $ short route to the latch

.ends smp_strongarm
