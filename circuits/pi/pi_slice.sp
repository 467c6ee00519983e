* Interpolator slice of a number of units, b drives when t is high
.subckt pi_slice a b t tb x vdd vss units=1
* A wider slice is unit devices in parallel (m), not one wide device. With one wide
* device per slice the 7 to 8 step came out 47 ps at tt, against 28 ps with units.
XMpa1 pa a vdd vdd sg13_lv_pmos w=0.6u l=0.13u m={units}     $ 1/16 of the node drive per unit
XMpa2 x t pa vdd sg13_lv_pmos w=0.6u l=0.13u m={units}       $ equal to the input device
XMna2 x tb na vss sg13_lv_nmos w=0.45u l=0.13u m={units}     $ equal to the input device
XMna1 na a vss vss sg13_lv_nmos w=0.45u l=0.13u m={units}    $ 1/16 of the node drive per unit
XMpb1 pb b vdd vdd sg13_lv_pmos w=0.6u l=0.13u m={units}     $ same as the a side
XMpb2 x tb pb vdd sg13_lv_pmos w=0.6u l=0.13u m={units}      $ same as the a side
XMnb2 x t nb vss sg13_lv_nmos w=0.45u l=0.13u m={units}      $ same as the a side
XMnb1 nb b vss vss sg13_lv_nmos w=0.45u l=0.13u m={units}    $ same as the a side
.ends pi_slice
