* y = not(a and b or c)
.subckt pi_aoi21 a b c y vdd vss
XMna y a mid vss sg13_lv_nmos w=0.6u l=0.13u     $ stacked, twice the unit
XMnb mid b vss vss sg13_lv_nmos w=0.6u l=0.13u    $ stacked, twice the unit
XMnc y c vss vss sg13_lv_nmos w=0.3u l=0.13u      $ unit pull-down
XMpa top a vdd vdd sg13_lv_pmos w=1.2u l=0.13u    $ two in series with c
XMpb top b vdd vdd sg13_lv_pmos w=1.2u l=0.13u    $ two in series with c
XMpc y c top vdd sg13_lv_pmos w=1.2u l=0.13u      $ two in series with a or b
.ends pi_aoi21
