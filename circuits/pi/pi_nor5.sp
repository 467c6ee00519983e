* Five-input NOR
.subckt pi_nor5 a b c d e y vdd vss
XMna y a vss vss sg13_lv_nmos w=0.3u l=0.13u     $ unit pull-down
XMnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u     $ unit pull-down
XMnc y c vss vss sg13_lv_nmos w=0.3u l=0.13u     $ unit pull-down
XMnd y d vss vss sg13_lv_nmos w=0.3u l=0.13u     $ unit pull-down
XMne y e vss vss sg13_lv_nmos w=0.3u l=0.13u     $ unit pull-down
XMpa p1 a vdd vdd sg13_lv_pmos w=1.5u l=0.13u    $ five in series, a whole period to settle
XMpb p2 b p1 vdd sg13_lv_pmos w=1.5u l=0.13u     $ five in series
XMpc p3 c p2 vdd sg13_lv_pmos w=1.5u l=0.13u     $ five in series
XMpd p4 d p3 vdd sg13_lv_pmos w=1.5u l=0.13u     $ five in series
XMpe y e p4 vdd sg13_lv_pmos w=1.5u l=0.13u      $ five in series
.ends pi_nor5
