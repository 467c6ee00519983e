# afe: peaking out of control in the first chain

## Cause

In the first chain every stage had cross-coupled common-mode inverters of 3 units beside an 8-unit active-inductor load, and the gate resistor's low state went through a 4 um transmission gate. An early version of afe_ac gave 10.6 dB of boost at code 0 and 45 dB at code 7 (tt, schematic), far beyond any useful equaliser.

Two things added up. Above the load zero the active inductor's conductance falls from gm towards 1/R, while the cross-coupled pair keeps its negative conductance of about gm_c. Once gm_c exceeds 1/R the net load is negative and the stage peaks like a resonator. The second cause is the switch. Every node of the load sits at the inverter trip point near 0.6 V, so the transmission gate has only about 0.6 V of gate drive. A 2 um gate measured 3 kohm in a DC operating point (tt, schematic), so the 4 um one was near 1.5 kohm. The "low" gate resistance was therefore large enough to peak on its own.

## Fix

The cross-coupled inverters are now 0.3 um (CTLE stages) and 0.6 um (VGA stages) of nmos width, so gm_c stays below 1/R at the highest code and at the fast corner. The transmission gates are 28 to 40 um wide (24 um measured 240 ohm in the same operating point), and the fixed part of each gate resistor is a short rppd of 100 to 200 ohm, so code 0 is close to flat. Each load gate also has a MIM capacitor to vss, which places the load zero below 1.6 GHz, so the boost steps need only rppd segments of 0.2 to 2.7 kohm.

A smaller second fault was found while tuning. With 10 units in the first stage, its step stopped near 7.3 dB at the slow corner however long the segment was made, because the stage could not drive its output node any harder. The first stage now has 14 units. The result is 1.1 dB at code 0 and 17.9 dB at code 7 at tt, and -1.0 dB and 14.2 dB at the slow corner (afe_ac, schematic).
