# DAC drivers pulling the wrong way at the first trial

At the falling edge of 5 the controller raises en and dac13 on the same edge. In frame 1 of sampler_frames (+1 V at a 0.45 V common mode) side n sits near −0.05 V and side p near 0.9 V when the drivers turn on. The other thirteen drivers then pull the plates of side n up to vref and those of side p down to vss, while the c13 driver pulls its own plates the other way. With the first driver, bp_n13 jumped from −0.07 V to 0.76 V before settling at vss, top_n overshot to 1.31 V and top_p fell to −0.30 V, and xtop_short saw 1.537 V from drain to source (tt).

## Cause

The first driver took en straight into the nand of each PMOS gate, while each NMOS gate saw en only through an inverter and the nor. Every PMOS therefore turned on about 0.1 ns before every NMOS (tt), and in the c13 driver the outn PMOS turned on with the old bit while not(in) was still high. On side n the plates of c12 to c0 started rising before the c13 driver held its plate, and c13, half of the bank, followed the top plate up. At the falling edge of 31 the same gates let a bit that falls with en reach the pre-drivers before they were disabled (4.6 mV of wrong-way pull on the c13 plate at ff_hot in dacdrv_settle).

The race inside one driver is the smaller part. Alone on its array, the old c13 driver pulls less than 1 mV the wrong way when en and the bit rise together (wrong_way_on_mv in dacdrv_settle). On a short deck of the fourteen drivers and the array alone (not committed), bp_n13 still reached 0.87 V at tt when dac13 led en by 5 ns, and doubling the c13 fingers did not help. What sets the jump is the order in which the pull-ups and pull-downs of all fourteen drivers turn on.

## Fix

The driver now squares up en and the bit with two equal inverters, delays the bit by three more stages, and builds its own enable, en_int = and(en, en_late), where en_late trails en by two long-channel stages. At turn-on en_int rises 0.11 ns after the bit has reached both pre-drivers, and at turn-off it falls 30 ps before the bit changes them (enable_after_bit_ns and disable_before_bit_ns in dacdrv_settle, tt). The NMOS enable leads the PMOS enable by one gate.

In sampler_frames at tt, bp_n13 now peaks at 0.34 V, top_n no longer overshoots its final 1.07 V, and xtop_short is at 1.208 V. Side p is not fixed. The other drivers' NMOS now turn on first, bp_p13 dips from 0.89 V to 0.11 V and top_p to −0.35 V (−0.30 V before), and at ss_cold xtop_short still reaches 1.312 V at this edge. An enable that turns the PMOS and NMOS of all drivers on at the same moment, or a slower turn-on of every final stage, would be the next step.

The order was first built inside every driver (42 transistors a driver). That made the whole converter 84% drivers by transistor count, and a conv_dc run took over 32 minutes in a CI run, against about 20 before. The enable is now one block for all fourteen drivers (design/dacdrv_enable.sp), sized for their load, and each driver keeps only its bit delay. The margins grew with it, 0.58 ns at turn-on and 0.17 ns at turn-off (dacdrv_settle, tt), because the delay stages are now 1 um long.
