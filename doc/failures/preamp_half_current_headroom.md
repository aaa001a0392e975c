# Preamplifier gain lost at ff, 1.08 V and 105 C after halving its current

The first cut of the switched preamplifier halved the tail current and doubled the loads, with a 2u/2u bias diode, a 20u/2u tail of ten fingers (10:1) and a bias string of twenty load units. Its gain at a 0.58 V input common mode fell at ff with 1.08 V and 105 C. `signoff sim signoff/adc.toml comp_noise --corner ff_hot --samples 0` on the schematic gave:

| Input common mode | Gain before | Gain of the first cut | Noise of the first cut (uV rms) |
|---|---|---|---|
| 0.40 V | 7.26 | 7.48 | 165.5 |
| 0.50 V | 7.13 | 7.34 | 165.7 |
| 0.58 V | 6.79 | 5.81 | 195.9 |

## Cause

The drop across a load is (vdd - Vgs)/2 times how far the mirror runs above its nominal ratio, so it grows when the diode's Vgs falls. The 2u diode carried about 0.23 uA/um against 0.35 uA/um in the old 4u diode, and its Vgs was only 0.161 V at that corner (a scratch .op of the comp_noise deck, not committed). The mirror also ran at 11.7 instead of 10 with 0.42 V on the tail's drain. The outputs sat at 0.543 V instead of 0.581 V, which left the pair 0.121 V across it, under its saturation voltage.

## Fix

The diode went to 1u/2u and the tail to ten fingers of 1u/2u, so the mirror keeps the old current density. At the same corner the diode sits at 0.201 V, the outputs came back to 0.591 V with 0.163 V across the pair, and the gains are 7.21, 7.07 and 6.83 with 178.0 uV of noise at 0.58 V.
