# Weaker lower drivers and the start of pass B

With the clocked-inverter drivers in place, we tried to take the dip of the top plates at the first trial out by making the lower drivers weaker. On a short deck of the fourteen drivers, the enable and the schematic array, with the plates released at a +1 V sample and a 0.55 V input common mode (not committed), top_p fell to -0.49 V at tt with the old drivers against a final level of -0.085 V. With c12 to c10 at l=0.5u and c9 to c0 at l=1u it fell no lower than its final level at tt and ff, and to -0.132 V at ss.

In conv_dc at tt (`signoff sim signoff/adc.toml conv_dc --corner tt --samples 0`, extracted array) the codes stayed the same, but top_n fell to -0.252 V in frame 1, where the old drivers gave -0.020 V.

## Cause

The array floats, so when drivers switch together the plates move first as one, to the level where the drivers' currents cancel, and only then share charge. That first move is weighted by the drivers' conductances and the final one by the capacitors. The weak lower drivers held the first trial, where c13 moves little and the rest move far. At the first trial of pass B, c13 flips alone and its eight strong fingers dragged the weakly held plates and the top plate with them, 0.23 V past the final level.

Matching every driver's conductance to its plate (c9 at l=0.2u down to c5 to c0 at 2u) should hold both cases in theory. On the short deck it left a 0.18 V dip of top_p at tt. The PMOS stack is about half as strong as the NMOS stack a finger (build/sizing/driver_delay_tt.csv, 24 ns against 13 ns to settle 1 pF), and wider PMOS stacks moved the error to an overshoot of top_n. The order of the two enables also changes with the corner.

## Fix

We kept one channel length for every driver, as before. In conv_dc at tt the top plates now reach -0.133 V and -0.059 V, against -0.120 V and -0.020 V with the old drivers. The dip at the first trial remains open under top_plate_junction_full_scale.
