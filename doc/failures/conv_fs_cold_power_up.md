# Converter decks stopped by the solver at ss_cold

With the new sampler, whose top_gate and vcm float while converting, the converter's decks at ss_cold stopped with "Timestep too small" in three places: conv_fs 40 ns into the supply ramp, the model's comparator deck 35 ns into it, and conv_dc at 86.6 us, in the middle of the last frame (make crossings' conv_cm_high stopped at 25.9 us). The operating point also failed in gmin and source stepping, and a transient operating point stood in for it.

## Cause

The solver, as far as these runs show. Swapping in the previous sampler or the previous drivers each let the comparator deck through, and so did a smaller gmin or a 1 ns step limit, so no one block holds a fault that the runs could point at. At -40 C the kit's models leave the floating nodes with almost no leakage.

## Fix

The converter's decks (conv_dc.deck, which conv_fs, conv_cal and the model's parameter decks share) now ramp the supplies in 5 ns pieces of the same 100 ns ramp, and put 1 Tohm from every node to vss (`.options rshunt=1e12`, about 2 pA at the boosted gates), standing in for the junction leakage the models lack. Each alone was not enough: the shunt with the single ramp stopped conv_fs at 40 ns, and the pieces without the shunt stopped conv_dc at 86.6 us. With both, conv_dc and conv_fs ran through at ss_cold (`signoff sim` at ss_cold on a copy of the tree, extracted array).
