* Input isolation gates
.subckt smp_input inp inn gp gn vdd vss

* always-on pass gates
* They stay in series so that each StrongARM's kick reaches the shared AFE output
* through their resistance, and calibration sees them exactly as operation does.
XMnp inp vdd gp vss sg13_lv_nmos w=1u l=0.13u ng=1      $ trades input load against kickback error
XMpp inp vss gp vdd sg13_lv_pmos w=1u l=0.13u ng=1      $ keeps Ron flat over the 0.55 to 0.65 V common mode
XMnn inn vdd gn vss sg13_lv_nmos w=1u l=0.13u ng=1      $ mirror of the inp side
XMpn inn vss gn vdd sg13_lv_pmos w=1u l=0.13u ng=1      $ mirror of the inp side

.ends smp_input
