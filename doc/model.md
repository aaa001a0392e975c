# Real-number model

The model runs the controller RTL (rtl/sar_ctrl.sv) against behavioural blocks in SystemVerilog under Verilator, so that the 300,000 calibrating conversions and the linearity records that transistors cannot reach take about a minute. Its parameters are measured at each corner on the transistor netlist that the sign-off simulates, with the array extracted from its layout. cocotb sets the parameters, starts each record and reads the codes back.

## Blocks

Every quantity is in LSB of the differential input, 2 vref / 1024 (1.953 mV at vref = 1.0 V), and the input x is written u = x / 512 in the fits.

| Module | File | Equation |
|---|---|---|
| sampler_model | model/sampler_model.sv | held = 512 (f0 + f1 u + f2 u^2 + f3 u^3) + (r0 + r1 u)(x_prev - x), taken when samp_top falls |
| array_model | model/array_model.sv | level = sum over the 14 capacitors of (2 d_i - 1) W_i, from the controller's dac[13:0] |
| comparator_model | model/comparator_model.sv | comp = level + offset + n > held on each rising edge of comp_clk, n Gaussian with the comparator's rms noise |
| adc_model | model/adc_model.sv | The top: clock, controller, blocks, stimulus (DC, list, sine or ramp), records and counts |

The comparator's noise comes from a seeded xorshift generator with a Box-Muller transform. It restarts from the record's own seed at the record's first sample, so a seed gives the same codes in every run and whatever record came before, and two seeds give different ones (tests/test_model_seed.py, doc/failures/model_reseed_alignment.md). The sampler holds the DAC's level instead of the input in a self-calibration frame, where samp stays low through tracking, because the bottom plates then held the controller's code. The input moves on once a frame in either case, as it would in time. The top also weighs every frame's decisions with the true weights, scaled to 512 LSB, to give the code that exact calibration would give. The decisions do not depend on the digital weights, so both codes come from the same conversions.

## Parameters from the blocks

model/params.py builds two decks from conv_dc's own netlist and bench elements, with PWL sources through the controller's 500 ohm output resistance in place of the controller. Because ngspice draws mismatch in netlist order and sources draw none, the decks draw the same mismatch as conv_dc in every sample. Both decks hold the clock source at 0 V, because nothing but the controller uses it and its edges cost the solver some sixty time points a clock.

The first deck samples one input a frame and reads the top plates half a clock after the DAC takes that input's code, as the first strobe of a conversion would. The first frame after power-up is not read (doc/failures/model_first_frame.md). The five sampled inputs are -434, -218, -8, 110 and 416 LSB, each after the code of the input before it, then -434 after 416 and 416 after -434, and last +496.64 after 416 and -496.64 after +496.64 (+-0.97 V), which only the sampler's fit uses, so that the fit reaches the ends of full scale.

| Parameter | How it is measured |
|---|---|
| Weights W_i | After a sampled input, c_i is raised while the lower capacitors that sum to about its weight (its swap) are dropped, from a code that keeps both readings within an LSB of balance. The top-plate steps are added up from c0. Each weight is its top-plate step over the top-plate step per LSB of input |
| Top-plate step per LSB | The linear term of a cubic fit of the sampled level against the seven held inputs |
| f0 to f3 | The cubic fit, scaled so that f1 = 1 |
| r0, r1 | The change of the sampled level at -434 and 416 LSB after a full-scale step, against the change of the previous input |
| offset | A second deck forces the top plates to vref/2 plus and minus half of a staircase from -6 to +6 mV (0.5 mV steps within ±2 mV, 1 mV steps beyond) and strobes the comparator once a step. The threshold is midway between the highest step read 0 and the lowest read 1 |
| noise | benches/comp_noise.sp on the same models and netlist, worst of the three common modes, estimate from .noise |

The model bench runs both decks at the nominal input common mode of 0.5 V, and the first deck again at 0.45 and 0.55 V, all four at once. The edges take the comparator's threshold in volts from the nominal deck: that deck forces the top plates about vref/2 while the drivers hold the bottom plates, so the input's common mode never reaches the comparator, and when each edge had a comparator deck of its own its offset equalled the nominal one to 0.001 LSB at every corner (the .ci/run of commit 7a63dfa). Each edge's parameters get their own normal calibration and frozen records on the same three seeds, which give the rows sndr_cm_low and sndr_cm_high. The figures did not move with the change (model, `signoff sim signoff/adc.toml model --corner tt` on the schematic blocks and extracted array: sndr_cm_low 60.38 dB, sndr_cm_high 60.42 dB, offsets -0.134 LSB at all three common modes, as in that run).

The weights are read near balance because that is where the comparator decides. A capacitor raised alone swings the top plates by up to 0.43 V each, and the top plates' nonlinear parasitics then added about 0.25 LSB to c13 (doc/failures/model_weights_large_swing.md).

The controller's reset weights are the extracted array's weights at tt (rtl/sar_reset_weights.svh, written by `make reset-weights` from this deck's results). The model bench puts uniform ±5% random error on every simulated weight, from seeds 1, 2 and 3, and runs each seed five times: from a normal start, after a quiet start, from the self-calibration on a periodic and on a small slow input, and through self-calibration checkpoints. Every record of a run gets its own noise seed, the run's seed times 1000 plus the record's place.

## Records

| Record | Conversions | Stimulus | Figures |
|---|---|---|---|
| quiet start (quiet runs only) | 300,000 | ±10 LSB sine of 1/2999 cycle a conversion about c13's threshold, 2 W13 + W0 - sum W | informative counts |
| calibration | 300,000 in 30 parts | -1 dBFS sine (456.3 LSB) at 0.48903772 cycles a conversion, about 48.9 kHz | weights every 10,000 conversions |
| sndr | 8192 | the same sine, still calibrating | SNDR with a four-term Blackman-Harris window, since the tone is not coherent |
| ramp | 81,920 | ramp from 1.25 times full scale below to 1.25 times above, cal_en low so the weights are frozen | code histogram: INL against the line through its end transitions, DNL, missing codes |
| DC hold (normal start) | 300,000 a level | DC at 0 V, +123.4 LSB and 0.1 LSB above c13's decision level, one after another with cal_en high, each followed by a frozen sndr and ramp | dc_hold figures, and the largest change of any weight over each level |
| tone hold (normal start) | 300,000 | −1 dBFS tone of 0.01 cycle a conversion (1 kHz, repeating every 100 conversions), cal_en high, then frozen | tone_hold figures |
| periodic, small slow | 4096 + 300,000 | From reset with selfcal and cal_en high: the start-up burst, then the same tone, or a −20 dBFS sine of 0.0047 cycle a conversion (470 Hz), then frozen | periodic and small_slow figures |
| self-calibration checkpoints | 500 to 8000 | From reset with selfcal high and cal_en low, the frozen figures after 500, 1000, 2000, 4000 and 8000 conversions | selfcal_conversions, the first checkpoint at which SNDR, INL, DNL and missing codes all meet the specification |

The sine's phase is carried from one part to the next, so it never repeats within the calibration. The frozen figures of the later records take the specification's sine and ramp with cal_en and selfcal low, so they measure the weights that the input left. The levels, tones and checkpoints are kept with their reasons in tests/cases/sensor_inputs.toml. A short bench, model_hold, runs the normal start and the DC hold alone for one seed with 50,000 conversions a level, for the planted faults of the dither's every-frame step (row dc_hold_short_drift at tt) and of the small bootstrap capacitor (row sndr_low_overdrive at ss_cold; the sndr row holds all three seeds at ss_cold in the model bench). `signoff sim signoff/adc.toml model_hold --corner ss_cold` gave 60.48 dB (model), and the fault's earlier run of the whole model at ss_cold gave 39.57, 39.60 and 39.57 dB on seeds 1 to 3 (.ci/run of commit 7a63dfa), so one seed shows it. measure/converter.py computes SNDR, INL, DNL and missing codes and has its own tests (tests/test_converter.py).

## Agreement with the transistors

conv_dc runs both parameter decks after its own deck (at the corners; a mismatch sample leaves them out, since only the code error is read there), then converts its settling input and the eight DC inputs through the model with the controller's reset weights and no comparator noise. It prints model_diff_lsb, the largest difference from the transistor codes over the eight inputs, and model_settling_diff_lsb for the 0 V settling frame, which sits on a code edge and so checks the measured offset.

## Speed

Verilator builds the model with only the top level public (model/adc_model.vlt), because cocotb's stock setting makes every signal public, which kept Verilator from optimising the controller and halved the speed. The calibration record runs at about 14,000 to 20,000 conversions a second on one core (C++ at -O2), and the model bench runs three of its records at once (`--workers 3` in signoff/adc.toml), model_hold one. Each record's run time is printed. At tt the whole model bench took 233 s of wall time and 723 s of CPU time on an otherwise idle machine (`signoff sim signoff/adc.toml model --corner tt`, with the edges' parameter decks beside the nominal ones).

## Update rule

The controller's rules, with D = Σ (2b_i − 1) ŵ_i over the searched capacitors, d the dither (c0 in step 1, c1 in step 2) and k the most significant of c2 to c13 whose decisions differ between the passes of a step-2 frame:

- code = round((D_A + D_B)/2) + 512, clamped to 0 to 1023, held in a self-calibration frame;
- e = D_B − D_A − 2ŵ_d;
- in a frame that steps, ŵ_i ← ŵ_i − μ e (b_B,i − b_A,i) for every differing i of c2 to c13, except c2 to c5 in a background frame once μ = 2^-8;
- a self-calibration frame steps whenever it is informative, a background step-2 frame only if the codes of the last 64 background frames spanned at least 16 LSB and k is fresh: for k ≥ 11, not informed in this epoch or the last (256 background step-2 frames for c12 and c13, 128 for c11), and for k ≤ 10, the decisions above k differ from those of k's last 2 (c10), 4 (c9) or 8 (c2 to c8) steps;
- ŵ_d ← ŵ_d + 2^-10 Σ_block ((D_B − D_A)/2 − ŵ_d) at the end of each block of 256 background frames, if the codes of each of its four quarters spanned at least 16 LSB;
- after each frame, c2 to c13 are scaled by 1 + (512 − Σ_0^13 ŵ)/512 if |512 − Σ ŵ| > 1/64 LSB;
- μ = 2^-4, 2^-6 from the smallest count of c11 to c13 reaching 60, 2^-8 from 120, counting 4 for a background frame that stepped on k and 1 for a self-calibration frame.

doc/controller.md gives the reasons beside each rule.

## The channel's own inputs

A weight learns only from frames that inform it, and the error of such a frame carries the quantisation residue at the input's position within the window between the two passes' decision levels. Over a busy input the positions are spread and the residue averages out. A DC input gives one position, and a periodic one the same few, period after period, so a loop that steps on them pulls the weight to wherever the residue at those positions balances. With the controller before these rules, 300,000 conversions of DC at +123.4 LSB after a normal calibration left INL at 1.18 to 2.00 LSB, and a −1 dBFS tone repeating every 100 conversions drifted c13 by +0.67 LSB.

The table follows the attempts, each measured with a script around model/simulate.py on the tt parameters of the extracted array (the make reset-weights run, 0.0613 LSB of noise) and seeds 1 to 3, attempts 6 to 8 also with `signoff sim signoff/adc.toml model --corner tt`, and the last one in the .ci/run of commit 1556840 at tt, ss_cold and ff_hot. INL is the worst of the three seeds after the hold, with the weights frozen.

| Attempt | Rule | DC hold, INL | Tone after a normal calibration, INL | Normal start, INL |
|---|---|---|---|---|
| 1 | The dither from blocks of 256 frames spanning 16 codes, gain 2^-8. c2 to c13 step only if k was informed in no frame of its last epoch (1024 to 1 step-2 frames, by k) | 0.53 at 0 V, 1.42 at +123.4 LSB | not run | 0.296 |
| 2 | As 1, and the span checked in each quarter of the block, dither gain 2^-10, sum errors of 16 ulp left alone | c13 still walked +0.035 LSB every 50,000 conversions at +123.4 LSB (seeds 1 and 2 only) | not run | 0.273 (seed 1 only) |
| 3 | As 2, and no background step unless the last 64 codes spanned 16 LSB | weights within 0.003 LSB, INL unchanged (0.227 to 0.296) | 0.64 to 1.82 | 0.296 |
| 4 | As 3, and for c2 to c10 the level (decisions above k) must differ from k's last 2, then last 8 | unchanged | 0.49 to 2.06, then 0.38 to 0.92 | 0.322 |
| 5 | As 4, and sum errors of 1/64 LSB left alone (doc/failures/rescale_rounding_walk.md) | unchanged | 0.27 to 0.63 | 0.27 |
| 6 | As 5, and c2 to c5 take no background step once μ = 2^-8 | unchanged | 0.24 to 0.30 in the script; 0.726 on seed 2 in the bench, whose μ was still 2^-6 after 300,000 conversions | 0.316 |
| 7 | As 6 with c2 to c5 held once μ leaves 2^-4 | 0.347 | 0.388, DNL 0.462 | 0.344, quiet start DNL 0.478 |
| 8 | As 6 with epochs of 256 step-2 frames for c12 and c13 and 128 for c11, so that μ reaches 2^-8 | 0.304 | 0.316 | 0.285 |
| 9, taken | As 8, with step-1 frames chosen at random, each dither weight kept within 1/16 of its reset value, and self-calibration targets down to c2 | 0.315, 0.315, 0.334 | 0.277, 0.297, 0.333 | 0.277, 0.341, 0.333 |

Attempt 1 stopped DC in the middle of a window but not at its edge, where the noise informs k only now and then and every such frame looks fresh (doc/failures/dc_window_edge.md). The span of the codes is what tells DC from a moving input. For a periodic input the lower capacitors are the hard case, because they have hundreds of decision levels and a busy input informs them every few frames. They are left to the self-calibration once the step size is at its smallest.

## Self-calibration

In a self-calibration frame the held level is an exact sum of the array's capacitors, placed 2 Σ_L w above c_k's decision level, with k cycling from c13 to c6 and L chosen from the comparator offset the controller tracks (doc/controller.md, Self-calibration). About a third of these frames inform their target, against 70 frames of c13 in 300,000 conversions of the specification's sine. From the reset weights, with cal_en low, the frozen figures met every limit on all three seeds at every corner from the checkpoint of 1000 conversions on, and none did at 500 (.ci/run of commit 1556840, selfcal_conversions = 1000). The start-up burst is 4096 frames. Targets c6 to c13 alone needed 1000 to 2000 conversions, and ctrl_bench then found c4 and c5 up to 0.26 LSB off on other weight draws, because they only toggle with the informed capacitor in those frames, so c2 to c5 are targets too.

Scratch runs with the comparator offset forced (seeds 1 to 3 at tt, targets down to c2) show where it is weak. With an offset of −1.2 LSB, whose frames are all inverted, the figures met the limits from 1000 conversions on. With +1.7 LSB, seed 1 ended at an INL of 0.514 LSB after 4000 and 8000 conversions (0.388 after 2000) and seed 3 at 0.410 LSB, because L then comes from a coarse part of the lattice of c0 to c5 and the informative frames fall on a few positions of the window. The rows use each corner's measured offset (+0.138, +0.137 and −0.140 LSB), and the converter's offset with mismatch is about 1 LSB rms, so this is an open item (signoff/pending, selfcal_offset_range).

## Calibration residue

The model shows what the calibration leaves. With exact weights INL is 0.24 to 0.37 LSB on seeds 1 to 3 at the three corners, from the comparator's noise in the ramp and the array's own overlaps. With the controller before the evidence rules, INL after calibration was 0.22 to 0.30 LSB from a normal start and 0.23 to 0.29 LSB after a quiet start (eight seeds at tt). With the present one it is 0.23 to 0.34 LSB on seeds 1 to 3 at the three corners (.ci/run of commit 1556840), and on eight seeds at tt (`make model-seeds`, doc/records/model_seeds_tt.txt) 0.23 to 0.33 LSB from a normal start and 0.23 to 0.38 LSB after a quiet start. The same eight seeds met every limit after the DC hold (INL up to 0.337 LSB, no weight moving more than 0.0011 LSB), the tone hold (0.382 LSB), the periodic and small slow inputs after self-calibration (0.434 LSB, seed 8 on both) and self-calibration from reset, which every seed passed by 2000 conversions and six of the eight by 1000. The learnt c13 still ends 0.02 to 0.11 LSB above its true weight scaled to 512 LSB and c12 up to 0.06 LSB above. Part of this is gain, because the learnt full scale differs from 512 LSB by the learnt c0 and c1 less their nominal values.

### The dither's weight

The first controller took an LMS step on c1 to c13 in step-1 frames and on c0 in step-2 frames (one frame in four), and rescaled all fourteen weights to 512 LSB. Its learnt w0 and w1 both settled near 0.15 LSB, against simulated weights of about 0.17 and 0.22 LSB. In a step-1 frame in which only c1, the last capacitor searched, differs between the passes, the error is 2 w1 - 2 w0 whatever the input, so the loop pulled w1 towards w0, and in step 2 the same happened to w0 and w1 the other way round. The rescale handed their deficit to the largest weights, and c12 and c13 ended 0.05 to 0.18 LSB high, which put steps into the INL at their thresholds. Seed 3 missed the quiet-start row with 0.527 LSB at tt.

A trial on a scratch copy of that controller skipped the update in frames where only the last searched capacitor differs. w1 then settled closer (0.17 to 0.18 LSB), but w0 did not, and INL from a normal start was 0.34, 0.36 and 0.44 LSB on seeds 1 to 3, against 0.30, 0.37 and 0.45 LSB, so the change was not taken.

The error of any frame in which a capacitor differs carries the quantisation residue, and choosing frames by which capacitor differs does not average it out. The mean pass difference over all frames, those in which nothing differs included, does equal twice the dither's weight for an input spread over many steps. The controller now learns the dither's weight from that mean and takes no LMS step on c0 and c1.

### Attempts

Three attempts were measured with `make model-seeds` (eight seeds at tt, quiet and normal start) and `signoff sim signoff/adc.toml model --corner tt` (seeds 1 to 3). The first two are commits 6165018 and 9d45759, and the third is the present controller.

| Attempt | Change | Quiet start INL, worst of 8 | Normal start INL, worst of 8 | DNL, worst of 16 | SNDR, lowest of 16 |
|---|---|---|---|---|---|
| None | The first controller | 0.527 (seed 3) | 0.448 | 0.462 | 60.06 dB |
| 1 | The dither capacitor steps in every calibrating frame towards the mean pass difference. c0 and c1 take no LMS step and stay out of the rescale, and c2 to c13 are held at 512 LSB less the nominal c0 and c1 | 0.327 (seed 3) | 0.387 | 0.408 | 60.29 dB |
| 2 | As 1, and frames with pass B at all ones or pass A at all zeros change no weight | 0.327 (seed 3) | 0.387 | 0.408 | 60.29 dB |
| 3, taken | As 2, and c2 to c13 step in step-2 frames only, which are now three frames in four | 0.287 (seed 6) | 0.302 | 0.392 | 60.39 dB |

The signoff runs at tt on seeds 1 to 3 gave the following.

| Attempt | sndr | inl | dnl | quiet_start_sndr | quiet_start_inl | quiet_start_dnl | missing codes |
|---|---|---|---|---|---|---|---|
| 1 and 2 | 60.35 dB | 0.387 | 0.408 | 60.36 dB | 0.327 | 0.361 | 0 |
| 3 | 60.49 dB | 0.302 | 0.392 | 60.49 dB | 0.264 | 0.383 | 0 |

Attempt 2 gave exactly the figures of attempt 1, because no frame of these records reaches an end of the range. It guards against an input beyond full scale, whose frames cut the pass difference short and would pull the dither's weight down. ctrl_bench calibrates through a +2 dBFS sine for this, and a scratch copy without the guard left c1 0.082 LSB low there.

Attempt 3 moved the LMS step to step-2 frames, where the dither (c1) moves the input by more than the last capacitor searched (c0). The error of a frame that crosses a threshold then depends less on where the input falls within the last step, and c13 came out closer in 14 of the 16 runs. Step-1 frames still run one in four to learn w0. At the other corners attempt 3 gave the following (`signoff sim signoff/adc.toml model --corner ss_cold` and `--corner ff_hot`, seeds 1 to 3).

| Corner | sndr | inl | dnl | quiet_start_sndr | quiet_start_inl | quiet_start_dnl | missing codes |
|---|---|---|---|---|---|---|---|
| ss_cold | 60.49 dB | 0.276 | 0.383 | 60.47 dB | 0.271 | 0.361 | 0 |
| ff_hot | 60.41 dB | 0.275 | 0.377 | 60.34 dB | 0.298 | 0.377 | 0 |

The INL figure also depends on the ramp. With the first controller the same seeds gave 0.52 LSB at tt on seed 3 with an earlier ramp of 65,536 conversions that ended 8 LSB past full scale, and 0.45 LSB with the present one, because the comparator's noise moves each transition of the histogram by a few hits. A margin of under 0.1 LSB is therefore within the spread of the measurement.

## Running it

| Command | What it does |
|---|---|
| `signoff sim signoff/adc.toml model --corner tt` | The model bench at one corner |
| `make model-seeds` | Eight seeds at tt, printout kept in doc/records/model_seeds_tt.txt |
| `make datasheet` | The datasheet's curves from the last sign-off's model run at tt |

## What the model leaves out

The model has no kT/C noise, which the plan budgets at 0.04 mV, no reference or supply noise, and no top-plate common-mode error. The offset is known to half a staircase step, 0.14 LSB within ±2 mV and 0.28 LSB beyond. The tracking residue is linear in the input, from two steps.
