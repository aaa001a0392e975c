# Preamplifier pair in triode at ff, 1.08 V and 105 C

The first preamplifier lost its gain when fast, hot transistors met the lowest supply. `signoff sim signoff/adc.toml comp_noise --corner ff_hot --at vdd=1.08 --samples 0` on the schematic gave:

| Input common mode | Preamp gain | Latch input common mode | Noise (uV rms) |
|---|---|---|---|
| 0.42 V | 6.61 | 0.40 V | 145.1 |
| 0.50 V | 3.14 | 0.37 V | 252.4 |
| 0.58 V | 0.50 | 0.35 V | 1316.1 |

## Cause

The load drop was set by a tail mirrored 5:1 from a branch of vref through rhigh into a diode NMOS, so it came to about 1.09 x (vref - Vgs) and did not follow vdd. Operating points of the preamplifier alone (schematic, a scratch .op and .ac deck with 10 fF loads that is not committed) showed three things adding up at ff and 105 C:

- The bias diode sat at 0.19 V against 0.26 V at tt, so the drop grew by 9%.
- The tail (L = 1 um) had 0.29 V across it against 0.19 V on the diode, and the mirror gave 5.4 instead of 4.9, another 10%.
- The drop of 0.71 V then left the outputs at 0.37 V with a 1.08 V supply, while the tail sat at 0.29 V (0.5 V in) to 0.32 V (0.58 V in). The pair had 83 mV and then 29 mV across it, under its 0.15 V saturation voltage.

At 1.32 V the same drop left 0.6 V at the outputs, so none of the three sign-off corners showed it. The L = 0.5 um pair also had an intrinsic gain of only 21 at tt and 14 to 18 at ff_hot, which cut the gain by almost half against the loads alone.

## Fix

The bias branch now runs from vdd through five units of the load resistor into a diode NMOS, and the loads are single units. The drop is then (vdd - Vgs)/2 at every resistor corner, and the outputs follow the supply at about 0.5 V/V instead of 1 V/V. The mirror and the pair went to L = 2 um, which keeps the mirror between 4.6 and 5.6 over the corners and lifts the pair's intrinsic gain to 18.6 at 0.58 V in, ff, 1.08 V and 105 C. The pair is 64 um wide to stay in weak inversion, and the band-limit capacitors shrank to 6 um squares to keep the pole at ss_cold near 10 MHz with the larger drains. The bias needs no start-up circuit, and the preamplifier no longer draws current from vref.

With the fix, the same run gives gains of 7.23, 7.13 and 6.79 and a noise of 174.9 uV at 0.58 V. The outputs sit at 0.581 V there (latch_input_cm_v in the run folder), and in the scratch deck the pair has 0.155 V across it against a saturation voltage of 0.140 V. Both results are now rows of the project's own configuration (comp_noise_low_supply and comp_decision_time_low_supply).
