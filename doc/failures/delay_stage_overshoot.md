# Delay stages of the drivers swing past the rails

The first conv_fs run watched every device of the drivers and their shared enable, which no bench had watched before. Its largest pair at every corner was drain to source of a driver's bit-delay NMOS (xdrvN.xbit_delay_n), 1.594 V at tt, 1.452 V at ss_cold and 1.751 V at ff_hot, against the plan's 1.32 V. The enable's delay NMOS (xdrv_enable.xen_delay_n) came next with 1.487, 1.343 and 1.635 V. Every driver shows it on every bit edge, in every frame, at any input.

## Cause

The delay stages are inverters with 1 um gates (w 0.5 and 1 um), and their outputs carry little more than the next inverter's 0.13 um gates. When the input buffer switches in about 0.2 ns, the channel charge of the two long devices is pushed onto that small node faster than the stage can drive it back. At tt the output of xbit_delay rose from 1.20 V to 1.59 V within 0.3 ns as inb rose, and fell back in about 0.1 ns once the NMOS had turned on. A single driver and the enable on ideal sources, with 100 fF on each output and the controller's 0.3 ns edges through 500 ohm (a scratch deck at tt, not kept), gave the same: bit_delay between −0.375 and 1.601 V, en_delay between −0.251 and 1.491 V and enb_delay up to 1.369 V. The kit's transistors use the quasi-static PSP model unless rfmode is set, and the 1 um PMOS needs about as long as the edge to fill its channel, so the real peak may be somewhat lower.

## Fix

A capacitor on the delay node helps only slowly. On the single-driver deck 5, 10 and 20 fF took the peak to 1.502, 1.438 and 1.366 V, and a 100 kohm resistor into the long gates, which slows their edge to a few ns, still left 45 to 52 mV above vdd at tt. The stage's own PMOS is the cause there: as its gate rises, its gate-drain capacitance lifts the output while its long channel is too weak to hold it.

The delay now comes from an RC node. The input buffer drives 50 kohm of rhigh into 20 fF of cap_cmim, and a 0.13 um inverter squares the edge up again, in the driver's bit path and in both stages of the shared enable. The delay nodes stay within 4.2 mV of the rails at every corner (delay_excess_mv in dacdrv_settle, `signoff sim` at tt, ss_cold and ff_hot, schematic), and the margins grew to 1.09 ns at turn-on and 1.04 ns at turn-off at tt (0.66 and 0.50 ns at ff_hot, 1.92 and 2.10 ns at ss_cold). c13 settles to 0.5 mV in 9.25 ns at tt against 8.74 ns before.
