# rasdithersar: 10-bit 100 kS/s calibrated SAR ADC on IHP SG13G2

rasdithersar is a fully differential successive-approximation ADC for a sensor channel, with 10 bits at 100 kS/s from a 3.2 MHz clock. It runs from 1.08 V to 1.32 V and from -40 °C to 105 °C with a 1.0 V reference. Its capacitor array is sub-binary (radix about 1.87), so mismatch leaves overlaps in the transfer curve instead of gaps, and the controller learns the weight of every capacitor. Each sample is converted twice, with the smallest capacitor switched forward and then reverse, and the difference of the two results trains the weights (Rahbar and Farshidi, "A New Calibration Method for SAR Analog-to-Digital Converters Based on All Digital Dithering", section 3). The weights learn in the background from a busy input, or from the array's own charge in self-calibration frames, which work whatever the input does.

## Block diagram

```
 vinp, vinn ──► sampler ──────────────► bottom plates bp_p[13:0], bp_n[13:0]
               (bootstrapped NMOS,        ▲                 │
                top plates to VCM)        │ dacdrv x14      │ cdac: 2 x 14 cap_cmim banks
                                          │ (tri-state,     │
                                          │  vref final)    ▼ top_p, top_n
                                          │            preamp ─► latch (StrongARM + SR)
                                          │                             │ comp
 clk, rst_n, cal_en, selfcal ──► sar_ctrl (SAR, dither, LMS, ◄─────────┘
                                   rescale, self-calibration)
                                   │
                                   └──► code[9:0], valid, code_held
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vinp, vinn | input | Differential input, common mode 0.5 V ± 50 mV, full scale ±1.0 V differential, driven through at most 1 kohm a side |
| vref_drivers, vref_vcm | input | 1.0 V reference, for the DAC levels and for the VCM divider. Tie them together |
| vdd_sampler, vdd_drivers, vdd_preamp, vdd_latch | supply | 1.08 V to 1.32 V for the analog blocks, on pins of their own so that each block's current can be metered. Tie them together |
| vdd, vss | supply | 1.08 V to 1.32 V, controller, and the common ground |
| clk | input | 3.2 MHz, 50% duty |
| rst_n | input | Reset, active low, asserted asynchronously, released on the second rising clock edge after it rises. Hold it across one rising and one falling clock edge |
| cal_en | input | Background calibration (see Modes). Synchronized with two flip-flops |
| selfcal | input | Self-calibration (see Modes). Synchronized with two flip-flops |
| code[9:0] | output | Output code, offset binary, clamped at 0 and 1023 |
| valid | output | One-clock pulse with each frame's code |
| code_held | output | High with valid when the frame was a self-calibration frame. code then repeats the last conversion's code |

## Modes

The two mode pins may change at any time. Each takes effect at the next frame boundary after its two synchronizer flops.

| cal_en | selfcal | Mode |
|---|---|---|
| 0 | 0 | Weights held. Every frame converts the input with c0 as the dither |
| 1 | 0 | Background calibration. The weights learn from the input where it gives evidence, and hold otherwise |
| 0 | 1 | Self-calibration. A burst of 4096 self-calibration frames after reset or after selfcal rises, then one frame in 16, whose code is held and flagged with code_held. The weights learn from those frames alone |
| 1 | 1 | Both. This is the mode for a channel whose input is not known to be busy |

Background calibration learns on inputs that are spread over many codes and do not repeat, such as the specification's -1 dBFS sine near Nyquist, noise-like signals or speech-like signals. It holds the weights, without harm, on DC at any level, on small or slow inputs (the codes of 64 conversions must span 16 LSB or more before a frame can step), and on periodic inputs whose period is under about 170 conversions for c11 and 340 for c12 and c13. On such inputs the weights of c11 to c13 would not train anyway, so a channel that sits at DC or moves slowly needs self-calibration to reach the specification from reset.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vdd | 1.08 | 1.2 | 1.32 | V |
| vref | | 1.0 | | V |
| Temperature | -40 | 25 | 105 | °C |
| Clock | | 3.2 | | MHz |
| Conversion rate | | 100 | | kS/s |
| Input common mode | 0.45 | 0.5 | 0.55 | V |
| Input, differential | -1.0 | | 1.0 | V |

## Operation

A conversion takes 32 clocks. The inputs are tracked for 5.5 clocks, from the falling edge of clock 31 to the rising edge of clock 5, and then held on the bottom plates. The controller searches thirteen capacitors twice, once with the dither capacitor forward and once reversed, and outputs the mean of the two results as the code. The code of a sample is valid from rising edge 15 of the next frame, one clock long, so the latency is 42 clocks (13.1 us) from the sampling instant.

With cal_en high three frames in four use c1 as the dither and may take an LMS step on c2 to c13, and the fourth uses c0 as a normal conversion does. A frame informs a capacitor when it is the most significant one whose decisions differ between the two conversions, and a background frame steps only on fresh evidence (doc/controller.md). The dither capacitor's weight follows the mean difference of the two conversions over blocks of 256 frames in which the input kept moving, and c2 to c13 are rescaled so that all fourteen weights sum to full scale. Frames with a conversion at an end of the range change no weight. The step size starts at 2^-4 and falls to 2^-6 and 2^-8 once each of the three largest capacitors has been informed 15 and then 30 times in background frames, or 60 and 120 times in self-calibration frames.

A self-calibration frame leaves the input switches open. The drivers hold a code on the bottom plates while the top plates track VCM as usual, and the frame converts that held level twice like any other. The code places the level just above one capacitor's decision level, c13 down to c6 in turn, offset by the comparator's offset, which the controller tracks. About a third of these frames inform their capacitor, against 70 frames of c13 in 300,000 conversions of the specification's sine.

## Start-up after reset

rst_n loads the reset weights (the extracted array's input-referred weights at tt), the step size 2^-4 and zero informative counts. While rst_n is low, samp and samp_top are low, so every sampling switch is open and the bootstrap capacitors charge. Rising edge 0 of the first frame is the second rising clock edge after rst_n rises, so frame 0 samples on the seventh. Frame 0 starts tracking on the falling edge before its rising edge 0 and tracks for 5.5 clocks, as every frame does, so its code is as accurate as any later one, whatever the supply ramp and however long rst_n was held. The first code is valid about 48 clocks (15 us) after rst_n rises.

The row first_code_after_power_up checks this at every corner. With vdd and vref ramped from 0 V in 20 us, the controller in reset from the first instant, rst_n released one clock after the ramp and 0.3 V at the input, frame 0 gave the same code as frame 1 at tt, ss_cold and ff_hot (conv_start, extracted array, in the runs named under Results). Runs of a copy of the same bench, not kept, gave the same with a 70 ns ramp and rst_n released one clock after it (ss_cold), with rst_n held 60 us after a 70 ns ramp (ss_cold and ff_hot), at input common modes of 0.45 and 0.55 V (ss_cold), and started from the operating point with every control low, as after a long reset (ss_cold at 0.45, 0.5 and 0.55 V, tt and ff_hot at 0.5 V). The VCM divider is off during reset, so frame 0 brings VCM and the top plates from wherever reset left them in its one tracking phase. After a supply ramp the bottom plates rise from near 0 V to the input as frame 0 starts tracking and kick the top plates most of the way, and frame 0 sampled them at most 11.6 mV below vref/2 in these runs (ss_cold at 0.45 V). From the operating point, where the bench's 1 Tohm shunts leave VCM and the top plates near 0 V as a long reset might, frame 0 sampled them 5.4 mV low at tt, 4.2 mV at ff_hot and 33.9 to 42.6 mV at ss_cold, over the plan's 25 mV, though its code was right. Frame 1 was within 6.9 mV in every one of these runs.

With selfcal high at reset, the first frame converts the input and the next 4096 frames, 41 ms at 100 kS/s, are the start-up self-calibration, during which every code is flagged with code_held. The model meets every limit of the specification after 2000 conversions of it (selfcal_conversions below), so the burst has a margin of two. In background calibration the weights learn over the following conversions, and the learning curve below shows that the largest weights settle within the 300,000 conversions of the calibration record on a -1 dBFS sine. An input that crosses few capacitor thresholds, such as a DC level, trains no weight and leaves them at their reset values, so such a channel should start with self-calibration.

## Results

Every row at every corner comes from `signoff run signoff/adc.toml` and `signoff run signoff/cdac.toml` in the .ci/run of commit 3d35d20 on a clean clone (1601 s of wall time, 188 core-minutes, exit 0, SIGNOFF PASS for both), except the rows of the benches that run the controller from reset on transistors (conv_dc with its mismatch samples, conv_dc_low_supply, conv_cal, conv_fs and conv_start) and of the controller's own benches (ctrl_flow, ctrl_bench and ctrl_reset). Those come from `signoff sim signoff/adc.toml BENCH --corner C` runs of commit a3e560b, whose controller holds samp low through reset. Runs of the model and model_hold on the same commit gave every model figure of the CI run again. Corners are tt (1.2 V, 25 °C), ss_cold (1.08 V, -40 °C, slow passives) and ff_hot (1.32 V, 105 °C, fast passives). The array is simulated from its extracted layout, the sampler, drivers and comparator from their schematics with estimated wire loads. Model rows take every parameter from block simulations at the same corner, on the worst of three weight-mismatch seeds.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| dc_code_error, eight DC inputs, endpoint fit, nominal weights | 3 LSB | 0.798 | 0.713 | 0.713 | transistors, extracted array |
| dc_code_error_low_supply, ff_hot at 1.08 V | 3 LSB |  |  | 0.713 | transistors, extracted array |
| full_scale_code_error, +-0.97 V at 0.45, 0.5 and 0.55 V common mode (own row) | 1 LSB | 0.36 | 0.64 | 0.64 | transistors, extracted array |
| comp_decision_time at 1 mV | 20 ns | 0.6798 | 1.1507 | 0.4722 | schematic with wire loads |
| comp_noise, worst of 0.40 to 0.58 V common mode | 300 uV | 116.19 | 91.81 | 166.27 | estimate from .noise, schematic |
| power, analog blocks and reference | 50 uW | 8.639 |  |  | transistors, extracted array |
| power_target (own row) | 12 uW | 8.639 |  |  | transistors, extracted array |
| top_plate_common_mode, worst sampled frame (plan limit) | 25 mV | 2.92 | 3.29 | 1.91 | transistors, extracted array |
| first_code_after_power_up, frame 0 against frame 1 after a 20 us supply ramp (own row) | 3 LSB | 0 | 0 | 0 | transistors, extracted array |
| top_switch_off_vgs, off top-plate switches with a plate below vss (own row) | 5 mV | -4.7 uV | -2.9 uV | -5.9 uV | schematic |
| sndr, -1 dBFS at 48.9 kHz after 300,000 conversions | at least 57 dB | 60.37 | 60.48 | 60.35 | model |
| sndr_cm_low, sndr_cm_high, parameters at 0.45 and 0.55 V common mode (own rows) | at least 57 dB | 60.38, 60.42 | 60.51, 60.52 | 60.31, 60.36 | model |
| inl after calibration | 0.5 LSB | 0.307 | 0.272 | 0.348 | model |
| dnl after calibration | 0.5 LSB | 0.377 | 0.345 | 0.494 | model |
| missing_codes | 0 | 0 | 0 | 0 | model |
| model_agreement, eight DC inputs | 1 LSB | 1 | 0 | 1 | model against transistors |
| quiet_start_sndr, _inl | 57 dB, 0.5 LSB | 60.37, 0.37 | 60.41, 0.336 | 60.32, 0.375 | model |
| dc_hold_sndr, _inl, _dnl: DC held 300,000 conversions with cal_en high after the calibration, three levels | 57 dB, 0.5 LSB, 0.5 LSB | 60.4, 0.332, 0.408 | 60.45, 0.301, 0.367 | 60.23, 0.348, 0.446 | model |
| dc_hold_drift, largest weight change over a DC level | 0.05 LSB | 0.0004 | 0.0004 | 0.0005 | model |
| tone_hold_sndr, _inl, _dnl: a -1 dBFS tone repeating every 100 conversions with cal_en high after the calibration | 57 dB, 0.5 LSB, 0.5 LSB | 60.36, 0.378, 0.351 | 60.41, 0.29, 0.351 | 60.28, 0.317, 0.446 | model |
| periodic_sndr, _inl, _dnl: from reset, the start-up self-calibration, then the same tone with cal_en and selfcal high | 57 dB, 0.5 LSB, 0.5 LSB | 60.33, 0.34, 0.392 | 60.38, 0.333, 0.392 | 60.26, 0.301, 0.392 | model |
| small_slow_sndr, _inl, _dnl: as periodic, with a -20 dBFS 470 Hz sine | 57 dB, 0.5 LSB, 0.5 LSB | 60.32, 0.34, 0.408 | 60.41, 0.333, 0.408 | 60.26, 0.302, 0.415 | model |
| selfcal_conversions, from reset until the frozen figures meet every limit | 50,000 | 1000 | 1000 | 1000 | model |
| selfcal_top_plate_common_mode, first self-calibration frame (plan limit) | 25 mV | 2.69 | 2.84 | 1.82 | transistors, extracted array |
| cal_model_agreement, (D_A + D_B)/2 of a step-2 and a self-calibration frame | 1 LSB | 0 | 0 | 0 | model against transistors |
| sndr_stretch, inl_stretch (stretch rows) | 60 dB, 0.3 LSB | 60.37, 0.307 | 60.48, 0.272 | 60.35, 0.348 | model |
| ctrl_bench failures (listed misses: 2) | 0 | 0 |  |  | RTL with real-number blocks |
| ctrl_reset unknown outputs | 0 | 0 |  |  | RTL in Icarus |
| ctrl_route, routing violations | 0 | 0 |  |  | stock OpenROAD flow |
| ctrl_setup_slack, slow and fast libraries, 5% derate | at least 0 ns | 103.305 |  |  | stock OpenROAD flow |
| ctrl_hold_slack, slow and fast libraries, 5% derate | at least 0 ns | 0.1893 |  |  | stock OpenROAD flow |

The power rows hold at tt only, and the other corners' figures come from the same runs for reference. The model's figures are the worst of weight-mismatch seeds 1, 2 and 3. dc_hold, tone_hold and the start of periodic and small_slow are the channel's own inputs, listed with their reasons in tests/cases/sensor_inputs.toml. The selfcal_conversions row checks at 500, 1000, 2000, 4000 and 8000 conversions. Eight seeds at tt (`make model-seeds`, doc/records/model_seeds_tt.txt) were recorded with the previous preamplifier, sampler and drivers and were not run again, and gave SNDR 60.40 to 60.85 dB and INL 0.23 to 0.33 LSB from a normal start. full_scale_code_error, top_switch_off_vgs, power_target and the two common-mode edges of the model are new in this revision.

## Curves

The first three come from the model run at tt of the sign-off above (.ci/run of commit 1556840), made by `make datasheet MODEL_RESULTS=...` (doc/plots.py) from its model_results.json, for the seed with the lowest SNDR. The spectrum and the INL and DNL are from a normal start, the learning curve from the quiet start of the same seed. The array picture is layout/cdac.png, made by `make layout` from the drawn GDS.

![Output spectrum after calibration](datasheet/spectrum.png)

![INL and DNL after calibration, weights frozen](datasheet/linearity.png)

![Upper weights learning after a quiet start](datasheet/learning.png)

![The drawn array, both banks](../layout/cdac.png)

## Power

The analog blocks and the reference draw 8.639 uW at tt while converting (conv_dc, mean over the eight measured frames), within the project's own budget of 12 uW (row power_target) and the specification's 50 uW. Every block has its own supply pin, and the converter's testbench feeds each through a 0 V meter from the one supply and the one reference, so the same run splits the total by block.

| Block | tt | ss_cold | ff_hot |
|---|---|---|---|
| Sampler (bootstraps, switch control) | 0.056 | 0.040 | 0.298 | |
| VCM divider, from vref | 1.324 | 1.214 | 1.450 | |
| DAC drivers and their shared enable, vdd and vref | 3.816 | 3.915 | 4.807 | |
| Preamplifier | 3.117 | 1.447 | 6.790 | |
| Latch | 0.326 | 0.250 | 0.527 | |
| Analog total | 8.639 | 6.865 | 13.872 | |
| Static part, 30 to 5 ns before each strobe | 4.720 | 2.162 | 11.719 | |

All figures are in uW, from conv_dc on the extracted array with the other blocks' schematics, in the runs named under Results. Most of what is left is the charge that the drivers move on the array, which the conversion needs. The preamplifier's tail conducts only while the latch is in reset or undecided (the latch's active output), so it draws about 3.9 uA for about half of each decision clock and its 0.45 uA bias branch the rest of the time (doc/comparator.md). The VCM divider conducts only while the top plates track, 17% of the frame. Before both changes the total was 22.3 uW at tt, 82% of it static. The static part at ff_hot is mostly the preamplifier's bias and the leakage of the hot corner.

The controller is logic and is not part of the analog figure. The stock flow reports 439.749 uW for it at the typical library and 3.2 MHz (ctrl_flow, in the runs named under Results), about fifty times the analog blocks. The same flow gave 533.614 uW for the controller before samp's reset changed, because it grouped the clock sinks differently (255 clusters against 160) and placed twice the hold buffers, not because the logic toggles less. It clocks all of its 1240 flip-flops in every cycle, including the 364 that hold the weights and change in only 14 clocks of a calibrating frame and the 432 that remember the levels of recent background steps, so clock gating would remove most of its power.

## Area

The drawn array (both banks, with their dummy rings) measures 354.1 x 122.3 um, 43,318 um2 (doc/layout.md). The sampler, drivers and comparator are not drawn yet.

## Planted faults

The sign-off runs each of these on a copy of the project and must see the named row fail.

| Fault | Kind | Caught by |
|---|---|---|
| preamp_load_tenth: the preamplifier's load resistors at a tenth of their value | circuit | comp_noise |
| bootstrap_cap_tenth: the bootstrap capacitor of each sampler side ten times too small | circuit, carried by the model | sndr_low_overdrive, the model's SNDR at ss_cold on one seed (model_hold) |
| c11_unit_on_c10: one unit of c11 wired to c10 in the layout script | layout | LVS of signoff/cdac.toml |
| lms_sign_inverted: the sign of the LMS update inverted | logic | ctrl_bench |
| dither_every_frame: the dither's weight stepping towards the pass difference in every frame again | logic, carried by the model | dc_hold_short_drift, one seed at tt |
| top_gate_vss: the top-plate switches' gate tied back to the bootstrap's resistor, so it sits at vss while converting | circuit | top_switch_off_vgs, sampler_track at every corner |

The full-scale row full_scale_code_error does not catch top_gate_vss, because the thick-oxide shorting switch alone keeps the codes near full scale (conv_cm_high at ff_hot on a patched copy: -1.0 V at 0, +1.0 V at 1023 and +0.88 V at 962, as without the patch), so the fault aims at the row that states what the off gate is for. With the patch top_off_vgs_v was +28.9, +31.1 and +25.4 mV at tt, ss_cold and ff_hot against -4.7, -2.8 and -5.8 uV without it (the fault's rerun in the .ci/run of commit 3d35d20, sampler_track, schematic).

The bootstrap fault leaves about 0.57 vdd of boost, which still tracks the input at tt and ff_hot (the model's sampler fit moved by under 0.1 LSB there). At ss_cold, with 1.08 V and cold thresholds, the sampler's third-order term grows to 42 LSB at full scale, and the model's SNDR there is the row that catches it.

## Limits not met

signoff/pending lists every item that is not met, with its figure and reason. For a user of the IP the ones that matter are these.

| Item | Figure | Limit |
|---|---|---|
| Top plates' common mode in frame 0 after a long reset, at ss_cold (plan limit, a copy of conv_start started from the operating point, extracted array; sampler_frames gives 34.8 mV) | 42.6 mV below vref/2, with the right code | 25 mV |
| Thin-oxide stress in the sampler with the input 50 mV below vss (plan limit, sampler_frames, schematic) | 1.344 V at ff_hot (conv_fs: 1.374 V in a bootstrap's xmpg_start) | 1.32 V |
| Comparator noise budget of the plan at the hot corners (estimate from .noise, schematic) | 166.27 uV at ff_hot | 150 uV (the specification's 300 uV is met) |
| Thin-oxide stress in a DAC driver's output NMOS while a plate floats through the drivers' handover (conv_fs, extracted array) | 1.4445 V at tt, 1.5824 V at ff_hot, in every frame | 1.32 V |
| The same in a self-calibration frame, when c13 drops and c12 rises (conv_cal, extracted array) | 1.5276 V at tt, 1.5919 V at ff_hot | 1.32 V |
| Self-calibration with a comparator offset of +1.7 LSB (model, scratch runs) | INL 0.514 LSB on one seed of three | 0.5 LSB |
| INL stretch row (model) | 0.307 LSB at tt, 0.272 at ss_cold, 0.348 at ff_hot | 0.3 LSB |
