# Plate switches overstressed at the start of tracking

When tracking starts, the bottom plates are still where pass B of the last conversion left them. After a −1 V frame the large plates of side n sit at vref and c1 sits at vss. With the next input at +1 V and a 0.45 V common mode, vinn is already at −0.05 V. The plan holds every gate, drain and source pair of the sampler to 1.32 V.

## Cause

All fourteen switches of a side shared the bootstrap's gate node, which rose from vss to about vin + vdd within 0.4 ns. As soon as the big switches conducted, the large plates pulled the input node from −0.05 V to about 0.75 V, and the bootstrap lifted the gate with it to 1.9 V (tt). The long-channel switches of c0 and c1 could not move their plates that fast, so xs1 of side n saw the full gate against a plate still near vss. At tt the gate was at 1.64 V while bp_n1 was at 0.34 V, 7.2 ns after samp rose.

## Attempt 1

The first sampler_frames version ran five frames (−1 V at 0.5 V, +1 V at 0.55 V, −1 V at 0.55 V, +1 V at 0.45 V, −1 V at 0.5 V). `signoff sim signoff/adc.toml sampler_frames --corner C --samples 0` on the schematic gave max_terminal_v of 1.351 V at tt, 1.217 V at ss_cold and 1.515 V at ff_hot, all in xs1 of side n in frame 3 except at ss_cold (xmg_pull). Moving the bottom-plate switches' turn-off ahead of the drivers (see the note on drivers against boosted switches) removed the peak at the falling edge of samp but left this one.

## Attempt 2

The switch gates are now fed from the bootstrap through a 200 kΩ rhigh resistor (xrgate), a time constant of about 7 ns at tt. The bootstrap's own devices (xmcharge_p, xmbottom, xmpg_hold, the guard) stay on the fast node boost. While the gate ramps up, the switches first conduct weakly, the input node rises only to about gate less a threshold, and c0 and c1 follow it because their own Vgs is the largest. The top-plate switches got the same treatment with 100 kΩ (xrtop_gate) for the frame after power-up, where their plates start anywhere. Turn-off is slower too, which is harmless because the top-plate switches open first and the drivers turn on about 150 ns after the bottom-plate switches. As a side effect, the bottom plates are carried down less by their switches' charge before the drivers turn on (bp_p13 at 0.89 V instead of 0.68 V for a 0.95 V input at tt).

sampler_frames now runs three frames (−1 V at 0.55 V, +1 V at 0.45 V, −1 V at 0.55 V), which keep the 1.1 V step of side n in both directions. The plate-switch figures from `signoff sim signoff/adc.toml sampler_frames --corner C --samples 0 --schematic` are below.

| Figure (V) | tt | ss_cold | ff_hot |
|---|---|---|---|
| max_switch_v, attempt 1 | 1.351 | 1.175 | 1.515 |
| max_switch_v, attempt 2 | 1.163 | 1.213 | 1.314 |
| max_boot_v, attempt 2 | 1.219 | 1.127 | 1.339 |
| max_terminal_v, attempt 2 | 1.537 | 1.458 | 1.541 |

The tracking-start case is fixed: no plate switch is over 1.32 V at any corner, and at tt nothing of the sampler's own is over 1.23 V. max_terminal_v is still over the limit at every corner, for two reasons that the gate resistor does not touch.

- The c13 driver drives its plates the wrong way for about 0.5 ns when en and the first bit rise at the same clock edge (falling edge of 5). bp_n13 jumps to 0.75 V before settling at vss, top_n reaches 1.30 V and top_p −0.27 V, and xtop_short sees 1.54 V from drain to source. The old sampler shows the same jump in the same three-frame run (bp_n13 to 0.69 V, top_n 1.24 V at tt), so it is not caused by this change. The five-frame run of attempt 1 did not show it, and we have not found why. It needs a change in the driver or in the controller's timing of en, neither of which is part of the sampler.
- At ff_hot the supply itself is 1.32 V. Every inverter and every bootstrap device that holds the full supply reads 1.320 V, and switching edges add 1 to 10 mV. The limit cannot be met there with any margin. The largest pair of the sampler's own, xmbottom of side n at 1.339 V when tracking ends in frame 1, is the input range again: xmcharge_n lifts the capacitor's bottom plate from the input at −0.05 V to vss while xmtop still holds boost, which rises by the same 50 mV.

The frame after power-up is fixed as well. On a two-frame deck at ff_hot that starts with the five-frame bench's first frame (−1 V at 0.5 V), no top-plate switch pair is over 1.24 V, where attempt 1 gave 1.40 V.

The input-range case (vinn at −0.05 V) is printed apart as max_input_logic_v, 1.273 V at tt and 1.386 V at ff_hot, and is not fixed (see the sampler notes).

## Attempt 3

The DAC driver now enables its final stages only after the new bit has reached both pre-drivers, and disables them before a falling bit does (see the note on DAC drivers pulling the wrong way at the first trial). The sampler is unchanged. `signoff sim signoff/adc.toml sampler_frames --corner C --samples 0 --schematic` gave the figures below.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| max_terminal_v, attempt 2 (V) | 1.537 | 1.458 | 1.541 |
| max_terminal_v, attempt 3 (V) | 1.229 | 1.312 | 1.339 |
| device | xboot_top.xmpg_hold | xtop_short | xmbottom of side n |
| moment | 10.470 us, start of tracking of frame 1 | 12.345 us, falling edge of 5 in frame 1 + 1.7 ns | 12.192 us, end of tracking in frame 1 |
| max_top_switch_v (V) | 1.208 | 1.312 | 1.238 |
| max_switch_v (V) | 1.165 | 1.213 | 1.314 |
| max_boot_v (V) | 1.218 | 1.131 | 1.339 |
| max_top_boot_v (V) | 1.229 | 1.165 | 1.326 |
| max_buffer_v (V) | 1.214 | 1.113 | 1.329 |
| max_input_logic_v (V) | 1.274 | 1.165 | 1.386 |
| input_min_v (V) | −0.064 | −0.069 | −0.056 |
| max_bulk_v (V) | 2.19 | 2.08 | 2.29 |
| top_cm_f0, top_cm_f1, top_cm_f2 (V) | 0.5097, 0.4956, 0.5043 | 0.4641, 0.4813, 0.5091 | 0.4995, 0.5007, 0.5000 |
| top_cm_error_mv | 9.7 | 35.9 | 0.69 |
| bottom_open_ns | 7.53 | 12.4 | 4.55 |

max_terminal_v is within 1.32 V at tt and ss_cold and over it at ff_hot. The driver jump no longer sets it at tt or ff_hot. At ss_cold xtop_short still peaks at the first trial of frame 1, 8 mV below the limit, because side p still pulls the wrong way (bp_p13 dips to 0.11 V and top_p to −0.35 V at tt). At ff_hot the worst pair is xmbottom of side n when tracking ends, the input-range case of attempt 2, which the driver does not touch.

A copy of the tt deck that also saved bp_p13 and bp_n13 (not committed) gave the plate swings in the first 20 ns after each edge. At the falling edge of 31 the old and new drivers give the same plate and top-plate extremes within 10 mV, so the plates move there with the sampler's switches and not with the drivers. The figures for frame 1 at the falling edge of 5 follow.

| Node (V), tt | Before the edge | Attempt 2 driver, extreme | Attempt 3 driver, extreme | 20 ns after |
|---|---|---|---|---|
| bp_n13 | −0.070 | 0.759 | 0.344 | 0.000 |
| top_n | 0.474 | 1.308 | 1.073 | 1.072 |
| bp_p13 | 0.888 | 0.171 | 0.106 | 1.000 |
| top_p | 0.433 | −0.300 | −0.354 | 0.011 |

The enable of attempt 3 was then moved out of the fourteen drivers into one shared dacdrv_enable, with 1 um delay stages, to cut the whole converter's simulation time. The same command then gave max_terminal_v of 1.230 V at tt (xboot_top.xmpg_hold at the start of tracking), 1.174 V at ss_cold (the same device) and 1.342 V at ff_hot (xmbottom of side n, the input-range case), with max_top_switch_v at 1.141, 1.056 and 1.225 V. The first-trial pull no longer sets the figure at any corner. What is left at ff_hot is the input below vss and the 1.32 V supply itself, and the figure stays on the pending list.
