# Sizing tables

`make tables` runs `gmid.sp` and `inv_delay.sp` in ngspice at tt, slow and fast and writes the tables below. The run folders are under `build/sizing/<corner>/`, with the decks' logs.

| File | Contents |
|---|---|
| `tables/gmid_nmos_<corner>.csv` | `sg13_lv_nmos` at VDS = 0.6 V, L = 0.13, 0.2 and 0.5 um, VGS in 10 mV steps: gm/ID (1/V), VGS (V), ID/W (A/um), intrinsic gain gm/gds and fT (GHz) |
| `tables/gmid_pmos_<corner>.csv` | the same for `sg13_lv_pmos`, with VGS and VDS as magnitudes |
| `tables/inv_delay_<corner>.csv` | inverter of 1 um nmos (L = 0.13 um) at P/N 1.5, 2 and 3: FO1 and FO4 rise and fall delay (ps, 50% to 50%), and the input capacitance per um of nmos width (fF/um) |

To read gm/ID, pick the row of your length whose `gm_id_per_v` is nearest the inversion level you want, then divide the target gm by gm/ID to get ID and divide ID by `id_per_w_a_um` to get W. For example, 4 mS at gm/ID 12 with L = 0.13 um at tt needs 333 uA, and the row there gives about 11 uA/um, so W is about 30 um.

The fT column uses the whole gate capacitance (cgg + cgsol + cgdol from the PSP operating point), because the model's `cgg` leaves out the overlap charge. The input capacitance of the inverter is the gate charge of one full input swing divided by vdd, measured with its FO1 or FO4 load in place, so it includes the Miller charge. Rows below 1 nA/um are dropped.
