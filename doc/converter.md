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
ngspice in the run folder. At the corners it then runs the model's two parameter decks for the
agreement rows; a mismatch sample leaves them out and prints a comment line saying so, because its
one row reads the code error alone.

| Bench item | Value |
|---|---|
| Supply | vdd through 1 ohm, vref (1.0 V) through 10 ohm |
| Clock | 3.2 MHz, 1 ns edges, through 50 ohm |
| Reset | rst_n released 2.75 clocks after start, in the clock's low phase |
| Input | 0.5 V common mode (`--common-mode` sets another), each side through 1 kohm, stepped with 10 ns edges 0.25 clocks after the frame starts |
| Frames | one settling frame at 0 V, then -0.9, -0.6, -0.35, -0.1, 0.15, 0.4, 0.65 and 0.88 V differential, and with `--full-scale` -1.0 and +1.0 V after them |
| Controller | cal_en and selfcal low, so the reset weights (the extracted array's at tt) and step-1 frames only. rst_n is released through two flops, so rising edge 0 of frame 0 is the clock's rising edge at 4 periods, and frame 0 tracks from the falling edge at 3.5 periods |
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
| model_diff_lsb | Largest difference between the model's codes and the transistor codes over the eight inputs, with the model's parameters from decks of this same netlist (doc/model.md) |
| model_settling_diff_lsb | The same for the 0 V settling frame, which sits on a code edge and so checks the model's comparator offset |

After its own deck, conv_dc runs the model's two parameter decks (model/params.py) on the same header and netlist, with PWL sources in place of the controller, and then converts its settling input and the eight inputs through the model. The sign-off gives each bench one core, so the decks run after the converter's deck and not beside it. The row dc_code_error_low_supply at ff, 1.08 V and 105 C reads the bench conv_dc_low_supply, the same script with `--no-model`, because no model row needs that run.

## conv_cal

benches/conv_cal.py runs the converter from power-up with cal_en and selfcal both high and +0.4 V at the input, for two frames. Frame 0 is a step-2 frame, and frame 1 is the first frame of the self-calibration burst, whose held code is c13 alone (c13's decision level, not inverted). It reads both passes' decision vectors from the DAC word at each strobe and the comparator's output, replaying the controller's search so that a word read a clock off fails. Frame 0's half sum on the reset weights must reproduce the controller's own code. model/frames.py runs the model on the same reset, modes and input and decodes its DAC and comparator the same way.

| Figure | Definition |
|---|---|
| selfcal_cm_error_mv | Distance of the top plates' common mode from vref/2 when samp_top falls in the self-calibration frame |
| selfcal_stress_v | Largest voltage between drain, gate and source of any device of the sampler and of the drivers' output stacks over the self-calibration frame, with the device, pair and moment printed beside it |
| selfcal_bulk_stress_v | The same for pairs with the bulk, printed apart, because a bootstrapped switch holds vin + vdd from gate to substrate over an inverted channel by design |
| cal_model_diff_lsb | Largest difference of (D_A + D_B)/2 on the reset weights between transistors and model over the two frames |

In the .ci/run of commit 1556840 the top plates sampled within 0.20, 0.79 and 0.13 mV of vref/2 at tt, ss_cold and ff_hot in the self-calibration frame, and the model agreed within 0.180, 0.180 and 0.334 LSB. At tt the half sums were +204.684 and +204.504 LSB in frame 0 and −36.401 and −36.509 LSB in frame 1 (transistors and model, from the same run). At its sampling instant (12.81 us at tt) every bottom plate sits on the rail its bit selects (the vref side 0.08 mV low), the top-plate switches' gate is 1.04 V above the plates and VCM, and the input plate switches' gates are at 0 V, 0.70 and 0.30 V below the two inputs, so the input is off.

The stress figure is 1.498, 1.344 and 1.617 V at tt, ss_cold and ff_hot, over the plan's 1.32 V (open in signoff/pending as selfcal_terminal_stress). The worst device is a driver's output NMOS (xdrv12.xop_ne, drain to gate). When c13 drops on the same edge that raises c12, the c12 plate floats through its driver's handover and follows the top plate to −0.30 V. Frame 0, an ordinary conversion, gives 1.358, 1.193 and 1.515 V there, so this is not particular to self-calibration, and no bench watched the drivers before. Particular to self-calibration is the sampler's sampb nand (xsb_n1), whose middle node floats to −0.12 V while samp is low and top_late falls, for 1.323, 1.244 and 1.379 V. A trial with top_late's transistor on top of the stack moved the excess into every ordinary frame (sampler_frames gave 1.337 V at tt) and was not kept.

The crossing runs (`make crossings`) use the same script with `--common-mode 0.45` or `0.55` and
`--full-scale`, and report top_min_v there, where the first trial of a full-scale input takes a
top plate furthest below vss.

## conv_start

benches/conv_start.py converts a constant 0.3 V at 0.5 V common mode for two frames after a slow power-up, and compares frame 0's code with frame 1's (row first_code_after_power_up, at most 3 LSB at every corner). It uses conv_dc's deck and controller with three changes. vdd and vref ramp from 0 V in 20 us, 64 clocks, in 50 ns pieces. The clock starts high and falls in its first ns, so the controller's falling-edge flops, which hold samp and drv_en, take the reset at once and the rising-edge flops half a clock later. rst_n rises one clock after the ramp, in the clock's low phase, so rising edge 0 of frame 0 comes at 66.5 periods.

Besides the two codes it prints, for each frame at the instant samp_top falls, the lowest gate voltage of the input switches above their input, the top-plate switches' gate above VCM and the top plates' common mode against vref/2. A frame sampled with uncharged bootstraps shows there first, as a gate near or below its source.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| first_frame_diff_lsb | 0 | 0 | 0 |
| code_frame0, code_frame1 | 666, 666 | 665, 665 | 666, 666 |
| input_gate_drive_frame0_v, frame1 | 1.115, 1.112 | 1.010, 1.007 | 1.188, 1.184 |
| top_gate_drive_frame0_v, frame1 | 1.019, 0.999 | 0.933, 0.905 | 1.044, 1.034 |
| top_cm_error_frame0_mv, frame1 | −6.09, −2.95 | −7.23, −3.48 | −3.82, −1.92 |

These come from `signoff sim signoff/adc.toml conv_start --corner C` on commit a3e560b, with the extracted array and schematic blocks, at 3.3 to 3.8 minutes of one core a corner. Before the controller held samp low through reset, the same bench gave frame 0 codes 654, 513 and 666 (doc/failures/bootstraps_uncharged_in_reset.md).

## conv_fs

benches/conv_fs.py converts inputs 3% inside both ends of full scale at the low end, the middle and the high end of the input common-mode range, and watches the terminal voltages of every device of the sampler and the drivers over the same run. It uses conv_dc's deck, controller, timing and reset weights with cal_en low, so the codes come from nominal weights and step-1 frames. The array is the extracted one and the other blocks are schematics.

| Frame | Input | Common mode | vinp, vinn | Ideal code |
|---|---|---|---|---|
| 0 | 0 V | 0.50 V | 0.500, 0.500 V | 512 (settling, not counted) |
| 1 | −0.97 V | 0.50 V | 0.015, 0.985 V | 15.36 |
| 2 | +0.97 V | 0.50 V | 0.985, 0.015 V | 1008.64 |
| 3 | −0.97 V | 0.45 V | −0.035, 0.935 V | 15.36 |
| 4 | +0.97 V | 0.45 V | 0.935, −0.035 V | 1008.64 |
| 5 | −0.97 V | 0.55 V | 0.065, 1.035 V | 15.36 |
| 6 | +0.97 V | 0.55 V | 1.035, 0.065 V | 1008.64 |

The ideal code is vin/(2 vref) × 1024 + 512. We stay 0.03 V inside full scale because ±1.0 V clips at codes 0 and 1023 and would hide an error towards the rail, while ±0.97 V leaves about 15 codes either way. Near full scale the first trials take a top plate furthest from VCM, below vss at a 0.55 V common mode, where the off top-plate switches leak. At 0.45 V the low side of the input sits 35 mV below vss. The signs alternate, so every step after frame 1 is 1.94 V, down into each −0.97 V frame and up into each +0.97 V frame, and between frames 4 and 5 each side moves by 1.07 V as the common mode goes from 0.45 to 0.55 V. The step lands in tracking as in conv_dc. The seven frames took 6 to 9 minutes of one core at each corner, on a machine shared with other simulations.

Only the nodes the figures need are saved: the codes, samp_top, the top plates and every terminal of the watched devices (about 220 vectors, 140 MB of text at tt). Each device is split into families for the breakdown:

| Family | Devices |
|---|---|
| boot, top_boot | the plate switches' bootstraps and the top-plate bootstrap |
| switch | the 28 bottom-plate switches |
| top_switch, top_off, vcm_switch | the top-plate switches, their off gate and the VCM divider's switches |
| buffer | the sampler's other logic |
| driver enable | the shared enable (dacdrv_enable) |
| driver output | the four devices of each driver's two output stacks |
| driver logic | the rest of each driver (input buffer, bit delay, data gate drivers) |
| thick oxide | any sg13_hv device, printed apart and left out of stress_max_v because its rating is far above the plan's 1.32 V |

| Figure | Definition |
|---|---|
| full_scale_error_lsb | Largest \|code − ideal\| over frames 1 to 6 (row full_scale_code_error, at most 1 LSB at every corner) |
| stress_max_v | Largest voltage between drain, gate and source of any thin-oxide device watched, from the start of frame 1's tracking to the last code |
| stress_bulk_max_v | The same for pairs with the bulk, printed apart as in conv_cal |
| stress_FAMILY_v | The largest pair within one family (spaces become underscores) |

Each frame gets a line with its code, ideal code, error and the top plates' common mode when samp_top falls. Each stress figure has a comment line with the device, the terminal pair, the moment and the frame, and each frame gets the worst pair of the sampler and of the drivers. The power-up and the settling frame are printed but kept out of the stress figures, because the plates start anywhere there. The stress figures have no row. The plan's 1.32 V stands in signoff/pending for the sampler and the self-calibration frame.

The figures below come from the conv_fs runs of the .ci/run of commit 3d35d20 on a clean clone (1601 s of wall time, 188 core-minutes, exit 0: SIGNOFF PASS for signoff/adc.toml with 52 of 52 rows and 5 of 5 planted faults, and for signoff/cdac.toml; every row's figure equal to that of the earlier .ci/run of commit 7a63dfa but for top_switch_off_vgs, within 0.06 uV, once sampler_track took the 1 Tohm shunt), with the extracted array and schematic blocks.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| full_scale_error_lsb | 0.360 | 0.640 | 0.640 |
| stress_max_v | 1.4445 | 1.3063 | 1.5824 |
| stress_driver_output_v | 1.4445 | 1.3063 | 1.5824 |
| stress_driver_enable_v | 1.3727 | 1.2682 | 1.4577 |
| stress_driver_logic_v | 1.2132 | 1.1219 | 1.3284 |
| stress_boot_v | 1.2593 | 1.1502 | 1.3734 |
| stress_switch_v | 1.2675 | 1.2156 | 1.2955 |
| stress_top_boot_v | 1.2493 | 1.1767 | 1.3344 |
| stress_top_switch_v | 1.1692 | 1.1350 | 1.2191 |
| stress_top_off_v | 1.2103 | 1.0980 | 1.3267 |
| stress_buffer_v | 1.2210 | 1.1368 | 1.3305 |
| stress_vcm_switch_v | 1.2210 | 1.1368 | 1.3305 |
| stress_thick_oxide_v | 1.4566 | 1.3840 | 1.4634 |
| stress_bulk_max_v | 2.1741 | 2.0635 | 2.2700 |

Every code at +-0.97 V lands within 0.64 LSB of its ideal at every corner and common mode. The largest thin-oxide pair is in a driver's output stack, xop_ne from drain to gate at the start of a pass, where the plate floats through the drivers' handover and follows its top plate below vss (signoff/pending, driver_output_stress). The drivers' delay stages, 1.45 to 1.75 V in the first runs of this bench, stay within a few mV of the rails since they became RC stages (doc/failures/delay_stage_overshoot.md). Of the sampler's own devices only ff_hot is over 1.32 V, where vdd is 1.32 V itself: a plate bootstrap's xmpg_start sees about 1.37 V from pgate to samp_buf as tracking starts after a full-scale step.

## Run time

A conv_dc run simulates 96 us (9.6 frames with reset and the last code). In the .ci/run of commit
ae5e191 on a clean clone (eight cores, no other jobs) the six conv_dc runs took 7.2 to 7.5 minutes
each for the converter's own deck, side by side, and the model's two parameter decks about one
more. The whole run took 949 s, of which the converter's sign-off took 781 s for its rows and 150 s
for its planted faults, inside the 25 minutes that the plan aims at.

The drivers set most of it. On a two-frame cut of the tt deck with the pre-driver drivers, the
solver spent 86% of its time evaluating devices (`rusage all`), almost all of them PSP transistors. With the nand and nor
pre-drivers the drivers held 392 of about 520 transistors and the deck took 9.4 minutes at tt; the
clocked-inverter drivers hold 224 and it takes 6.1 (`signoff sim signoff/adc.toml conv_dc --corner
tt`, with up to six runs at once). An earlier .ci/run with the pre-driver drivers took 2712 s, in
which every conv_dc run took 30 to 32 minutes of wall time; a `make test` of the same drivers on
an otherwise idle machine took 1223 s, so that run shared the machine with other work. The bench
has `minutes = 70`.

Two settings keep it there. The transient runs with a 10 ns output step and a 50 ns largest step
(the first run capped it at 1 ns, and a 10 ns cap took about 12% longer on a short deck; with the
50 ns cap every code and figure of the CI run stayed as it was with 10 ns, to 0.01 mV and 0.01 uW). XSPICE drops trtol to 1 in a deck with code models, and `set xtrtol=7` takes it
back to the default. On a one-frame deck at tt the two together cut the run from 189 s to 119 s,
and the code of that frame (628 at 0.227 V) was the same as with trtol 1 and a 1 ns step.

vdd and vref ramp up from zero in 100 ns at the start of the run, as at power-up, because one
mismatch sample lost its operating point with them up (see the failure note on the operating point
lost in a mismatch sample).

## Results

From the CI run of `signoff run signoff/adc.toml` (commit ae5e191), with the array from its
extracted layout and the other blocks as schematics. The ff_hot column at 1.08 V comes from the
bench conv_dc_low_supply, the same script without the model:

| Figure | tt | ss_cold | ff_hot | ff_hot, 1.08 V | Mismatch at tt, three seeds |
|---|---|---|---|---|---|
| code_error_lsb | 0.888 | 0.888 | 0.713 | 0.713 | 0.708, 0.713, 1.067 |
| power_uw | 22.3 | 14.3 | 40.5 | 32.1 | 22.0 to 22.3 |
| top_cm_error_mv | 0.47 | 1.83 | 0.16 | 0.19 | 3.60, 5.93, 7.48 |
| top_cm_settle_frames | 0 | 0 | 0 | 0 | 0 |
| top_cm_strobe_min_v, top_cm_strobe_max_v | 0.480, 0.499 | 0.489, 0.498 | 0.466, 0.499 | 0.465, 0.499 | 0.474 to 0.506 |
| top_min_v, top_max_v | -0.133, 0.952 | -0.115, 0.955 | -0.084, 0.946 | 0.003, 0.946 | -0.136 to 0.960 |
| model_diff_lsb, model_settling_diff_lsb | 0, 0 | 0, 0 | 1, 0 | not run | 0, 1, 1 and 0, 0, 1 |

The mismatch samples draw other values than with the pre-driver drivers (0.292, 0.539 and 0.888
LSB then), because ngspice draws mismatch in the order of the netlist's devices.

The comparator's benches step their input common mode over 0.40 to 0.58 V, which covers the range
at the strobes above and the 50 mV either way that the input common mode adds (down to 0.418 V at
ff_hot with a 0.55 V input common mode, in the crossing runs).

In that run the tt codes of -0.9 to +0.88 V are 51, 204, 333, 460, 589, 717, 845 and 963, for
ideal codes of 51.2, 204.8, 332.8, 460.8, 588.8, 716.8, 844.8 and 962.6. An ideal converter with
exact rounding reads 0.29 LSB on these inputs.
