# Crossed corners

The sign-off corners hold process, supply, temperature and passives together: tt, ss_cold
(ss, 1.08 V, -40 C, slow passives) and ff_hot (ff, 1.32 V, 105 C, fast passives). The
specification's ranges allow other combinations, so each block's shortest bench also runs,
outside CI, at three crossed corners, and the whole converter runs at the edges of the input
common mode with full-scale inputs. `make -j4 crossings` runs all of it from crossings/adc.toml,
which adds these corners and two converter benches to signoff/adc.toml, and leaves a log a run in
build/crossings/, failures too.

| Corner | Process | vdd | Temperature | Passives |
|---|---|---|---|---|
| ff_hot_low | ff | 1.08 V | 105 C | fast |
| ss_cold_fastpass | ss | 1.08 V | -40 C | fast |
| ff_hot_slowpass | ff | 1.32 V | 105 C | slow |

Because signoff/adc.toml has rows at ff_hot with vdd = 1.08 V, every crossing run also repeats
its bench with vdd at 1.08 V. That gives one more crossing, ff transistors with slow passives at
1.08 V and 105 C (ff_hot_slowpass at 1.08 V below), and repeats the two corners that are at
1.08 V already.

Every figure below is from the schematic of the comparator, sampler and drivers, with the array
from its extracted layout where a bench includes it, and from `make build/crossings/BENCH@CORNER.log`
(the same as `signoff sim crossings/adc.toml BENCH --corner CORNER --samples 0`).

## Comparator

The preamplifier as first drawn failed here. At ff_hot_low its outputs fell to about 0.35 V and
the input pair left saturation at the top of the common-mode range, with a gain of 0.5 and 1316 uV
of noise at 0.58 V. Its bias now comes from vdd, so the outputs follow the supply (see
doc/failures/preamp_low_supply_headroom.md), and the case is kept as the rows
comp_noise_low_supply and comp_decision_time_low_supply of signoff/adc.toml.

| Figure | ff_hot_low | ss_cold_fastpass | ff_hot_slowpass | ff_hot_slowpass at 1.08 V | Limit |
|---|---|---|---|---|---|
| comp t_decide_ns | 0.652 | 1.100 | 0.462 | 0.690 | 20 |
| comp_noise noise_uv_rms, worst of 0.42, 0.5, 0.58 V | 174.9 | 94.6 | 143.6 | 208.3 | 300 |
| common mode of that worst (V) | 0.58 | 0.42 | 0.58 | 0.58 | |

The plan's noise budget of 150 uV is missed at ff_hot_low and ff_hot_slowpass at 1.08 V, and
the gain at 0.58 V falls to 5.0 at ff_hot_slowpass at 1.08 V, under the plan's 6. Both stand on
the pending list.

## Sampler

| Figure | ff_hot_low | ss_cold_fastpass | ff_hot_slowpass | Limit |
|---|---|---|---|---|
| sampler_track track_tau_ns | 9.43 | 9.34 | 10.21 | 20 |
| sampler_track track_error_mv | 0.048 | 0.010 | 0.039 | |
| sampler_track droop_mv | 125.9 | 96.5 | 125.3 | |
| sampler_track top_p_min (V) | −0.041 | −0.112 | −0.152 | |
| sampler_track sampler_vref_ua | 12.27 | 8.80 | 7.39 | |
| sampler_frames max_terminal_v (V) | 1.123 | 1.173 | 1.340 | 1.32 (plan) |
| device of that pair | xs12 of side n | xboot_top.xmpg_hold | xmbottom of side n | |
| sampler_frames max_switch_v (V) | 1.123 | 1.118 | 1.309 | |
| sampler_frames max_top_switch_v (V) | 1.049 | 1.053 | 1.254 | |
| sampler_frames max_input_logic_v (V) | 1.153 | 1.173 | 1.379 | |
| sampler_frames max_bulk_v (V) | 2.05 | 2.05 | 2.31 | |
| sampler_frames top_cm_error_mv | 1.7 | 6.3 | 17.4 | 25 |

The sampler keeps tracking and its common mode at every crossing. The terminal stress at
ff_hot_slowpass has the same cause as at ff_hot, an input 50 mV below vss at a 0.45 V common mode
with a 1.32 V supply, and stands on the pending list with the ff_hot figure. With 1.08 V of supply
every pair is within 1.18 V.

## DAC drivers

| Figure (dacdrv_settle) | ff_hot_low | ss_cold_fastpass | ff_hot_slowpass | Limit |
|---|---|---|---|---|
| settle_ns, c13 to 0.5 mV | 6.38 | 9.27 | 7.15 | 156 (low phase) |
| enable_after_bit_ns, turn-on | 0.70 | 0.66 | 0.56 | above 0 |
| disable_before_bit_ns, turn-off | 0.21 | 0.18 | 0.16 | above 0 |
| wrong_way_on_mv | 0.51 | 0.75 | 1.01 | |
| wrong_way_off_mv | 0.024 | 0.070 | 0.018 | |

The shared enable keeps its order at every crossing, with at least 0.16 ns of margin each way.

## Whole converter at the edges of the input common mode

conv_cm_low and conv_cm_high run conv_dc with the input common mode at 0.45 and 0.55 V, and with
-1.0 and +1.0 V converted after the eight DC inputs. They print the top plates' lowest and highest
voltage while converting (top_min_v, top_max_v), where the first trial of a full-scale input takes a
top plate furthest below vss.

| Figure (ff_hot) | conv_cm_low, 0.45 V | conv_cm_high, 0.55 V |
|---|---|---|
| code_error_lsb, eight DC inputs | 0.713 | 0.713 |
| code of -1.0 V (ideal 0) | 0 | 1 |
| code of +1.0 V (ideal 1023, clamped) | 1023 | 1019 |
| top_min_v, top_max_v (V) | -0.089, 1.051 | -0.173, 0.955 |
| top_cm_strobe_min_v, top_cm_strobe_max_v (V) | 0.507, 0.547 | 0.418, 0.451 |
| top_cm_error_mv, top_cm_settle_frames | 0.16, 0 | 0.15, 0 |
| power_uw | 41.4 | 40.9 |

The eight DC inputs convert as at the 0.5 V common mode. With a 0.55 V common mode the first
trial of a full-scale input takes a top plate to -0.173 V at 105 C, and the full-scale codes come
out short: +1.0 V converts to 1019 and -1.0 V to 1. At 0.45 V the same inputs give 0 and 1023.
The charge is lost through the channel of the off shorting switch, whose source the plate becomes
(Vgs = +0.18 V), and not through its junctions as the second review (V2) supposed. The shorting
switch is now thick oxide and the switches' gate follows a plate below vss (doc/frontend.md). With
that sampler conv_cm_high and conv_cm_low at ff_hot convert -1.0 and +1.0 V to 0 and 1023 and
+0.88 V to 962 (code_error_lsb 0.713), and conv_cm_high at tt gives 0 and 1023 (0.798). conv_cm_high at ss_cold stopped with 'Timestep too small' at 25.9 us, and ran through with 1 Tohm from every node to vss, converting every input as at 0.5 V (code_error_lsb 0.713, 0 and 1023 at full scale). The decks now carry that shunt with a supply ramp in 5 ns pieces (doc/failures/conv_fs_cold_power_up.md), and conv_cm_high was not run again with both. The tables
on this page keep the figures of the earlier design. The 0.55 V run also
puts the top plates' common mode at the strobes down to 0.418 V. The comparator's benches then
stepped down to 0.42 V only, so they were extended to 0.40 V. At 0.40 V the noise estimate is
111.2, 86.4 and 158.9 uV at tt, ss_cold and ff_hot (comp_noise, schematic, `signoff sim` at each
corner), and every decision of the comp bench is right. The comparator figures in the tables of
this page come from the runs at 0.42 to 0.58 V.

With the clocked-inverter DAC drivers, conv_cm_high at ff_hot (`make build/crossings/conv_cm_high@ff_hot.log`, extracted array) gave +1.0 V at 1019, -1.0 V at 1 and +0.88 V at 961, against 963 before, so code_error_lsb rose to 1.584 with top_min_v at -0.182 V. In the +0.88 V and +1.0 V frames top_p stays below vss for about 620 ns, the first two trials, because the top plate's level there is itself below vss. The turn-on dip adds little, so the loss comes mostly from that level. The other corner and conv_cm_low were not run again with these drivers, and the table above keeps the earlier figures.

At ss_cold both common modes convert every input as at 0.5 V, full scale included, so the loss
at 0.55 V shows only hot.

| Figure (ss_cold) | conv_cm_low, 0.45 V | conv_cm_high, 0.55 V |
|---|---|---|
| code_error_lsb, eight DC inputs | 0.888 | 0.888 |
| codes of -1.0 V and +1.0 V | 0, 1023 | 0, 1023 |
| top_min_v, top_max_v (V) | -0.079, 1.062 | -0.163, 0.966 |
| top_cm_strobe_min_v, top_cm_strobe_max_v (V) | 0.534, 0.547 | 0.441, 0.452 |
| top_cm_error_mv, top_cm_settle_frames | 2.73, 0 | 1.31, 0 |
| power_uw | 14.5 | 14.3 |
