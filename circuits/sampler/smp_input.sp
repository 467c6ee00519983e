* Input pass gates and calibration short
.subckt smp_input inp inn cal vcm gp gn vdd vss

* cal inverse
XMci calb cal vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   $ drives six switch gates only
XMcp calb cal vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1   $ twice the nmos for equal edges

* pass gates, on when cal = 0
XMnp inp calb gp vss sg13_lv_nmos w=1u l=0.13u ng=1      $ trades input load against kickback error
XMpp inp cal gp vdd sg13_lv_pmos w=1u l=0.13u ng=1       $ keeps Ron flat over the 0.55 to 0.65 V common mode
XMnn inn calb gn vss sg13_lv_nmos w=1u l=0.13u ng=1      $ mirror of the inp side
XMpn inn cal gn vdd sg13_lv_pmos w=1u l=0.13u ng=1       $ mirror of the inp side

* calibration short, on when cal = 1
* The gates are tied to each other as well as to vcm, so kickback through two
* mismatched vcm switches is not calibrated in as offset.
XMns gp cal gn vss sg13_lv_nmos w=0.5u l=0.13u ng=1      $ carries only the mismatch of the kick
XMps gp calb gn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1     $ carries only the mismatch of the kick
XMnvp vcm cal gp vss sg13_lv_nmos w=0.3u l=0.13u ng=1    $ sets the common mode only, small load
XMpvp vcm calb gp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   $ sets the common mode only, small load
XMnvn vcm cal gn vss sg13_lv_nmos w=0.3u l=0.13u ng=1    $ mirror of the gp side
XMpvn vcm calb gn vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   $ mirror of the gp side

.ends smp_input
