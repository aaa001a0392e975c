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
