* y = not((a or b) and c)
.subckt pi_oai21 a b c y vdd vss
XMna y c mid vss sg13_lv_nmos w=0.6u l=0.13u      $ two in series with a or b
XMnb mid a vss vss sg13_lv_nmos w=0.6u l=0.13u    $ two in series with c
XMnc mid b vss vss sg13_lv_nmos w=0.6u l=0.13u    $ two in series with c
XMpa top a vdd vdd sg13_lv_pmos w=1.2u l=0.13u    $ stacked, twice the unit
XMpb y b top vdd sg13_lv_pmos w=1.2u l=0.13u      $ stacked, twice the unit
XMpc y c vdd vdd sg13_lv_pmos w=0.6u l=0.13u      $ unit pull-up
.ends pi_oai21
