# bias: vcm replica ratio

## Cause

The first vcm replica was a self-biased inverter with P/N 2. The AFE gm inverters use P/N 1.5, so the replica's trip point sat above the AFE output common mode by 24.6 mV at tt, 27.5 mV at slow and 24.1 mV at fast (`vcm_offset_mv`, bias_dc, schematic). The samplers are calibrated with their inputs shorted to vcm, so their offsets were trimmed at a common mode they never see in operation.

## Fix

The replica now uses the AFE unit (1u nmos, 1.5u pmos, L = 0.13 um), which brings the difference to 6.3 mV at tt, 7.4 mV at slow and 5.6 mV at fast (bias_dc, schematic). If the AFE inverter ratio or length changes, the replica must follow it, and bias_dc shows the result in `vcm_offset_mv`.
