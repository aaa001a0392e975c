# Latch held its old decision at ff_hot

## What failed

In the first cut the StrongARM outputs (sn, sp) drove a NAND SR latch directly. The comp bench at ff_hot gave outp high on all three strobes, including the two at −1 mV. At tt and ss_cold the same netlist decided correctly.

## Cause

The load on sn and sp depended on the SR latch's state. The NAND input whose series partner is on has its channel inverted, so its gate looks much larger than the gate of the other NAND, whose partner is off. The lighter node falls first, and that is the one that keeps the old state. With about 7 mV at the latch input after the preamplifier, this imbalance won at ff_hot.

## Fix

An inverter now buffers each of sn and sp, so both see the same load whatever the SR state. The SR latch became a NOR pair, since the buffered inputs are active high and both sit low during reset. After the change, comp decides correctly at tt, ss_cold and ff_hot. The bench alternates −1, +1 and −1 mV, so a latch that remembers its last decision fails it.
