# Conversion and calibration controller

The controller (rtl/sar_ctrl.sv) runs the converter in frames of 32 clocks. It samples once, converts the held charge twice and, during the next frame, turns the two decision vectors into an output code and an LMS step on the digital weights (Rahbar and Farshidi, section 3). The comparator is strobed on the high phase of the clock, and every decision is captured on the following falling edge, which also sets the next trial on the DAC.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | input | 3.2 MHz clock |
| rst_n | input | Asynchronous reset, active low |
| cal_en | input | Background calibration on (1), or nominal weights and step-1 frames only (0) |
| comp | input | Comparator decision, 1 when top_p is above top_n |
| samp | output | Bottom-plate sampling switches closed |
| samp_top | output | Top-plate switches to VCM closed |
| comp_clk | output | Comparator strobe, the clock's high phase in the 26 decision cycles |
| drv_en | output | DAC drivers enabled |
| dac[13:0] | output | Bottom-plate state, 1 puts the p-side plate of c_i on vref |
| code[9:0] | output | Output code, offset binary |
| valid | output | One-clock pulse with each new code |

## Frame

Rising edges are numbered 0 to 31 within the frame.

| Edge | Event |
|---|---|
| falling edge of 31 | samp and samp_top rise, drv_en falls, tracking starts |
| rising edge 5 | samp_top falls |
| falling edge of 5 | samp falls, drv_en rises, c13 on trial with the dither capacitor forward |
| falling edges of 6 to 18 | Pass A decisions, the last one also sets c13 on trial with the dither reversed |
| falling edges of 19 to 31 | Pass B decisions |
| rising edges 1 to 14 | Weights of the last frame's decisions summed, one capacitor a clock |
| rising edge 15 | code updated, valid high for one clock, step size chosen and informative counts updated |
| rising edges 17 to 30 | Weights updated and rescaled, one a clock (cal_en frames only) |

Because comp = 1 means the DAC level is above the input, the bit on trial is kept when comp is 0. For example, with comp held at 0 every trial is kept, both passes give D = 511.86 LSB and the code clamps at 1023.

In a step-1 frame c0 is the dither and c1 to c13 are searched. With cal_en high, three frames in four are step-2 frames, in which c1 is the dither and the search runs c13 down to c2 and ends on c0. The dither capacitor is high in pass A and low in pass B.

## Weights and calibration

The weights are 26-bit unsigned numbers in LSB with 16 fractional bits, reset to the nominal values from rtl/sar_weights.svh, whose sum is full scale, 512 LSB. The code is (D_A + D_B)/2 + 512, rounded to nearest and clamped to 0 to 1023.

| Quantity | Value |
|---|---|
| Error, step 1 | e = D_B − D_A − 2ŵ0 |
| Error, step 2 | e = D_B − D_A − 2ŵ1 |
| Update of c2 to c13, step-2 frames | ŵ_i ← ŵ_i − μ e (b_B,i − b_A,i), μ e rounded to nearest |
| Update of the dither, every calibrating frame | ŵ0 ← ŵ0 + μ e in step 1, ŵ1 ← ŵ1 + μ e in step 2 |
| μ | 2^-4, then 2^-6 once the smallest informative count of c11 to c13 reaches MU6_INFORMED, then 2^-8 once it reaches MU8_INFORMED |
| Rescale of c2 to c13 | ŵ_i ← ŵ_i (1 + (512 − ŵ0,nom − ŵ1,nom − Σ ŵ2..13)/512), product rounded to nearest, correction clamped to ±8 LSB a frame |
| Frames left out | No weight changes when pass B is all ones or pass A all zeros |

The dither's update is the LMS step of a capacitor that is high in pass A only. It drives the mean error over all frames to zero, frames in which nothing differs included, and for an input spread over many steps that mean is free of the quantisation residue. An LMS step on c0 or c1 would not be. In a step-1 frame in which only c1 differs, e = 2ŵ1 − 2ŵ0 whatever the input, and the controller that stepped c0 and c1 learnt both near 0.15 LSB against true weights of about 0.17 and 0.22 LSB (Real-number model, Calibration residue). c2 to c13 step in step-2 frames only, where the dither moves the input by more than the last capacitor searched and the model's INL came out lower.

c0 and c1 stay out of the rescale, and c2 to c13 are held at 512 LSB less the nominal c0 and c1. The dither's weight moves in every frame, and through the rescale it would shake the large weights with it. Full scale then differs from 512 LSB by the learnt c0 and c1 less their nominal values, a few hundredths of an LSB.

A pass at an end of the range cuts the difference short, so in a frame with pass B at all ones or pass A at all zeros the weights are left alone. Otherwise an input beyond full scale would pull the dither's weight down.

We know the sum after the update without a second pass over the weights, because it is the old sum of c2 to c13 less μe times the net count of raised bits. This lets the update and the rescale share one multiplier and one pass of fourteen clocks. A weight is only trained by inputs that cross its thresholds, so c12 and c13 learn slowly on a narrow input. Early on, at 2^-4, a step can push a small weight below zero. It is then clamped at zero, and for that frame the rescale works from the unclamped sum.

### Step size

The step size follows training, counted in informative frames. A calibrating step-2 frame informs capacitor k when k is the most significant of c2 to c13 whose decisions differ between the two passes. Every capacitor below k toggles too in such a frame, but the error then measures ŵk against the sum of the toggled weights, so it trains none of them on its own. Counting frames, or plain updates, is not enough. After a quiet start, 300,000 frames of a small input near c13's threshold (2(w13 + w0) − 512, about −36 LSB), the step would already be small when a sine arrives, and a −1 dBFS sine informs c13 only a few tens of times in 300,000 conversions.

The controller keeps one saturating count for each of c11, c12 and c13 and one step size for every weight.

| Parameter | Default | Function |
|---|---|---|
| MU6_INFORMED | 15 | Smallest count of c11 to c13 at which μ falls from 2^-4 to 2^-6 |
| MU8_INFORMED | 30 | Smallest count at which μ falls to 2^-8, where it stays until reset. The counts saturate here |

The step size of a frame is chosen on rising edge 15 from the counts before that frame, so the frame that brings the smallest count to 15 is still updated at 2^-4 and the next calibrating frame at 2^-6. The dither's update uses the same step. Step-1 frames take no LMS step and never count. For example, in the quiet start of ctrl_bench c13 collected 2779 informative frames, c11 one and c12 none, so μ was still 2^-4 when the sine began. It fell to 2^-8 when c12, the last of the three, reached 30.

The testbenches read these registers by hierarchical name, so their names are kept.

| Register | Contents |
|---|---|
| result_a, result_b | Decisions of the last frame's passes A and B, dither masked |
| result_step2, result_cal | The last frame was a step-2 frame, was converted with cal_en high |
| weight[0:13] | Weights, 10.16 fixed point |
| informed[0:2] | Informative counts of c11, c12 and c13 |
| mu_shift | Step size of the frame being updated, 4, 6 or 8 for 2^-4, 2^-6 or 2^-8 |

## Co-simulation

rtl/sar_ctrl_cosim.sv wraps the controller with one input and one output vector for ngspice's d_cosim, and its header holds the bit order. `make cosim` builds build/cosim/sar_ctrl_cosim.so with `ngspice vlnggen`. d_cosim and the bridges all default to a 1 ns delay, so every deck sets them (conv_dc gives d_cosim 0.2 ns, about a flop's clock-to-output delay). Reset must be held across a rising and a falling clock edge, because Verilator starts every flop at 0 and only the edges of rst_n or of the clock apply the reset.

## Tests

`make rtl-test` lints with Verilator, runs tests/rtl/cosim_frames.cir (two frames in ngspice with comp held at 0) and then the Icarus testbench tests/rtl/sar_ctrl_tb.sv. The reset test is a testbench of its own, tests/rtl/sar_ctrl_reset_tb.sv, run by `make ctrl-reset` as the ctrl_reset bench of signoff/adc.toml, and it prints the number of samples with an unknown output from the fall of rst_n through four frames. The testbench models the array with real weights and the comparator with 0.15 LSB rms noise from a fixed seed.

| Case | Pass condition |
|---|---|
| Frame timing | samp falls half a clock after samp_top, samp_top is high for 5.5 clocks, samp for 6, 26 strobes, 32-clock frame, first trial c13 with c0 forward |
| DC codes, cal_en low, exact weights | Eight inputs from −600 to +600 LSB give the exact expected code, and the weights stay at their reset values |
| Calibration, cal_en high | Weights with ±5% errors, 60,000 frames of a −1 dBFS sine of 4007 cycles in 8192 frames. The summed absolute weight error must fall by a factor of 4, and the learnt sum must stay within 0.1 LSB of 512 |

`make rtl-test` run by hand gave 17.74 LSB of summed weight error before calibration and 0.43 LSB after, with a learnt sum of 512.097 LSB. This tone is coherent with 8192 frames, so c13 is informed only 12 times in the 60,000 frames and μ stays at 2^-4 to the end (counts 30, 21 and 12). At 2^-4 and with this bench's 0.15 LSB of noise the dither's weights wander by a few hundredths of an LSB (c0 and c1 ended 0.040 and 0.059 LSB high), which leaves the learnt sum close to its 0.1 LSB limit.

## ctrl_bench

model/ctrl_bench.sv puts the controller RTL between the real-number sampler, array and comparator of model/, built with Verilator by `make -s ctrl-bench`, the ctrl_bench bench of signoff/adc.toml. The sampler is ideal. The array has the nominal weights with uniform errors of up to ±5% from a fixed seed, and the comparator has 0.0568 LSB rms of noise (110.9 µV, comp_noise at tt when its lowest common mode was 0.42 V, over 1.953 mV an LSB) from another fixed seed. Each check prints a PASS or FAIL line, and the last lines are `failures = N` and the run time. The bench exits 0 with failing checks and non-zero when it cannot build or run, or when valid stops coming.

The bench runs five sequences: cal_en low from reset, then a step-size case with inputs spread over ±0.4 LSB about the informative windows of c11, c12 and c13 (3000 frames), then the quiet start, 300,000 frames of a ±10 LSB sine of 29,989 frames a cycle about c13's threshold followed by 300,000 frames of a 456 LSB sine at 0.48906180339887 cycles a frame, then cal_en low with the learnt weights, and last 20,000 calibrating frames of a +2 dBFS sine (644.6 LSB). Every frame of every sequence is checked as follows.

| Check | Pass condition |
|---|---|
| Weights against a float LMS loop | After each frame the RTL's weights lie within 8 ulp (2^-13 LSB) of a loop in SV reals that starts from the RTL's weights before the update and takes the same decisions, the step size from the bench's own counts and the same first-order rescale. One frame's rounding is at most half an ulp in the step, half an ulp in the rescaling product and the rescale of a sum that carries up to 12 rounded steps, 6 ulp for a weight of 512 LSB. The loop restarts each frame, so the tolerance does not grow with the run |
| Codes | Each code equals (D_A + D_B)/2 + 512 recomputed in fixed point from the weights before the update and result_a and result_b, rounded and clamped |
| Step size | mu_shift in every frame equals the step that the bench's own informative counts give, and the step-size case reaches both 2^-6 and 2^-8 |

These are checked in particular sequences.

| Check | Pass condition |
|---|---|
| Clamping | −700 and −520 LSB give code 0, +520 and +700 LSB give 1023, from reset and after calibration |
| cal_en low | No weight changes and no step-2 frame in 2000 frames of the −1 dBFS sine, from reset and after calibration |
| Quiet start, schedule | μ reaches 2^-8 only after c11, c12 and c13 have each been informed 30 times |
| Quiet start, weights | c11 to c13 end within 0.15 LSB of the true weights scaled to 512 LSB. An upper weight's error leaves twice its size as DNL at its threshold, so this holds that DNL to the 0.3 LSB aimed at after calibration |
| +2 dBFS sine | c0 and c1 end within 0.04 LSB of the true weights. A third of these frames have a pass at an end of the range, and a scratch copy that used them left c1 0.082 LSB low |

`signoff sim signoff/adc.toml ctrl_bench --corner tt` gave `failures = 0` in 10 s of simulation on one core, plus about 10 s to build. The float loop stayed within 2.36 ulp over 627,092 compared frames, and no code was off. In the step-size case μ fell to 2^-6 at calibrating frame 146 and to 2^-8 at frame 274. In the quiet start the informative counts of c11, c12 and c13 were 1, 0 and 2779 after the quiet part (μ still 2^-4) and 320, 136 and 2838 at the end. μ fell to 2^-8 at calibrating frame 366,506, with counts of 66, 30 and 2793. The learnt c11, c12 and c13 ended 0.001, 0.007 and 0.036 LSB from the true weights, and c0 and c1 ended 0.002 LSB from theirs after the +2 dBFS sine. All these figures come from the RTL with the real-number blocks, not from transistors.

The planted fault tests/faults/lms_sign_inverted.patch inverts the sign of the LMS update and of the dither's update. On a scratch copy ctrl_bench then reported `failures = 5` (float loop, codes, clamping after calibration, quiet-start weights and the +2 dBFS sine), and tests/test_ctrl_bench.py checks that the patched controller lints and fails the bench. A scratch copy with the step and the rescaling product truncated instead of rounded still passed the float-loop check, because each frame stays within one frame's rounding, but failed the quiet-start weights with c13 1.05 LSB off.
