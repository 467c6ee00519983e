* Unit interpolator slice, b drives when t is high
.subckt pi_slice a b t tb x vdd vss
XMpa1 pa a vdd vdd sg13_lv_pmos w=0.6u l=0.13u    $ 1/16 of the node drive
XMpa2 x t pa vdd sg13_lv_pmos w=0.6u l=0.13u      $ equal to the input device
XMna2 x tb na vss sg13_lv_nmos w=0.45u l=0.13u    $ equal to the input device
XMna1 na a vss vss sg13_lv_nmos w=0.45u l=0.13u   $ 1/16 of the node drive
XMpb1 pb b vdd vdd sg13_lv_pmos w=0.6u l=0.13u    $ same as the a side
XMpb2 x tb pb vdd sg13_lv_pmos w=0.6u l=0.13u     $ same as the a side
XMnb2 x t nb vss sg13_lv_nmos w=0.45u l=0.13u     $ same as the a side
XMnb1 nb b vss vss sg13_lv_nmos w=0.45u l=0.13u   $ same as the a side
.ends pi_slice
