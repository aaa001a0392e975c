# Bootstrap devices between vdd logic and an input below vss

At a 0.45 V input common mode and full scale, vinn sits about 0.05 V below vss while the input side tracks. Every thin-oxide device of the input bootstraps that holds vdd on one terminal and the input (or the capacitor's bottom plate, which follows it) on another then sees vdd plus 0.05 V: 1.386 V at ff_hot against the plan's 1.32 V (sampler_frames max_input_logic_v, schematic, in xmpg_start). Three devices hold samp at their gate (xmbottom_start, xmpg_start, the PMOS xmpg_off), and one holds the guard node, which rests at vdd while tracking, on its drain (xmg_pull).

## Attempts (sampler_frames at tt, ss_cold and ff_hot by `signoff sim`, schematic)

1. Thick oxide for the three samp-gated devices in the shared bootstrap subcircuit (sg13_hv_nmos 2u/0.45u for xmbottom_start, 1u/0.45u for xmpg_start, sg13_hv_pmos 2u/0.45u for xmpg_off). The input-logic figure of the thin devices fell to 1.269, 1.161 and 1.379 V, now in xmg_pull, but the slower thick xmpg_off let the top-plate bootstrap's pgate overshoot: the thin-oxide worst pair became xboot_top.xmpg_hold at 1.444, 1.355 and 1.495 V (1.230, 1.170 and 1.344 V before), and the input bootstraps' own worst rose from 1.344 to 1.421 V at ff_hot. Not kept.
2. As 1, with xmpg_off thin again and cascoded by a thin PMOS whose gate sits at vss (each 2u/0.13u). The thin-oxide worst fell to 1.320 V at tt, but at ss_cold the top-plate bootstrap, whose input is VCM (0.5 V), no longer started with a thick xmpg_start at 1.08 V of supply: the top plates sampled at 0.595 V in frame 2 and xtop_n saw 1.633 V. xmg_pull still gave 1.376 V at ff_hot. Not kept.

## Where it stands

The circuit is as before the attempts, and the item stays open in signoff/pending with 1.386 V at ff_hot. What the attempts show: the top-plate bootstrap needs its thin start devices, so a fix has to give the input bootstraps a subcircuit of their own, and xmg_pull needs its drain kept off vdd while tracking (a cascode with its gate at vdd, at the price of a slower gate discharge at the sampling instant). Neither was tried.
