# Whole converter

The analog top (design/sar_afe.sp) joins the sampler, the two array banks, fourteen drivers and
the comparator. The controller runs beside it in the same ngspice run through d_cosim, built by
`make cosim` from rtl/sar_ctrl_cosim.sv with Verilator. Every analog block is transistors, with
estimated wire loads as explicit capacitors inside each block, except the array, which is
simulated from its extracted layout (doc/layout.md). Only the controller is logic.

## conv_dc

benches/conv_dc.py is a command bench of signoff/adc.toml. At each corner and mismatch sample it
writes one deck from `$SIGNOFF_HEADER` (models, temperature, parameters) and `$SIGNOFF_NETLIST`
(the leaf blocks), adds the two parent subcircuits without their `.include` lines, and runs
ngspice in the run folder.

| Bench item | Value |
|---|---|
| Supply | vdd through 1 ohm, vref (1.0 V) through 10 ohm |
| Clock | 3.2 MHz, 1 ns edges, through 50 ohm |
| Reset | rst_n released 2.75 clocks after start, in the clock's low phase |
| Input | 0.5 V common mode (`--common-mode` sets another), each side through 1 kohm, stepped with 10 ns edges 0.25 clocks after the frame starts |
| Frames | one settling frame at 0 V, then -0.9, -0.6, -0.35, -0.1, 0.15, 0.4, 0.65 and 0.88 V differential, and with `--full-scale` -1.0 and +1.0 V after them |
| Controller | cal_en low, so nominal weights and step-1 frames only |
| Bridges | adc_bridge thresholds at 0.45 and 0.55 vdd, dac_bridge to vdd with 0.3 ns edges, 500 ohm of estimated cell output resistance on every controller output |
| Saved | valid, code[9:0], samp_top, comp_clk, the two top plates and the two supply currents |

After the run the script checks that samp_top fell where the frames were planned (each input step
must land in tracking), reads each code on its valid pulse, and prints the codes.

| Figure | Definition |
|---|---|
| code_error_lsb | Largest distance of the eight codes from the line through the codes of -0.9 V and +0.88 V (measure/endpoint.py) |
| power_uw | Mean of vdd times its current plus vref times its current over the eight measured frames (measure/waveform.py) |
| top_cm_error_mv | Largest distance of the top plates' common mode from vref/2 when samp_top falls, over the eight measured frames |
| top_cm_settle_frames | Frames after reset before every later sample is within 25 mV of vref/2 (0 when the settling frame already is) |
| top_cm_strobe_min_v, top_cm_strobe_max_v | Range of the top plates' common mode at every comparator strobe, which the comparator's benches must cover |
| top_min_v, top_max_v | Lowest and highest voltage of either top plate while converting |

The crossing runs (`make crossings`) use the same script with `--common-mode 0.45` or `0.55` and
`--full-scale`, and report top_min_v there, where the first trial of a full-scale input takes a
top plate furthest below vss.

## Run time

One frame takes about a minute of CPU at tt. The tt run of conv_dc simulates 96 us (9.6 frames
with reset and the last code) in 9 min 35 s with four runs at once on 8 cores (`signoff sim
signoff/adc.toml conv_dc --corner tt`). The whole `signoff run signoff/adc.toml`, with six
converter runs, took 11 min 15 s. The bench has `minutes = 40`.

Two settings keep it there. The transient runs with a 10 ns step, which caps the step at 10 ns
instead of 1 ns. XSPICE drops trtol to 1 in a deck with code models, and `set xtrtol=7` takes it
back to the default. On a one-frame deck at tt the two together cut the run from 189 s to 119 s,
and the code of that frame (628 at 0.227 V) was the same as with trtol 1 and a 1 ns step.

## Results

From `signoff run signoff/adc.toml` on the schematic:

| Figure | tt | ss_cold | ff_hot | Mismatch at tt, three seeds |
|---|---|---|---|---|
| code_error_lsb | 0.713 | 0.713 | 0.663 | 0.539, 0.713, 0.292 |
| power_uw | 16.3 | 7.1 | 30.6 | 15.9 to 16.8 |

Power spreads with the preamplifier's tail current, which follows the rhigh bias resistor. An
ideal converter with exact rounding reads 0.29 LSB on these inputs. At tt the transistor codes
equal the rounded ideal codes except at +0.88 V, where the converter gives 962 for an ideal
962.6, and that endpoint tilts the fit line to give 0.71 LSB.
