# Conversion and calibration controller

The controller (rtl/sar_ctrl.sv) runs the converter in frames of 32 clocks. It samples once, converts the held charge twice and, during the next frame, turns the two decision vectors into an output code and an LMS step on the digital weights (Rahbar and Farshidi, section 3). The comparator is strobed on the high phase of the clock, and every decision is captured on the following falling edge, which also sets the next trial on the DAC.

The weights learn in two ways. In background calibration (cal_en) the input itself is the stimulus, and a weight only moves on evidence that the input can give. In self-calibration (selfcal) the input switches stay open for a frame and the drivers hold a code on the bottom plates while the top plates sample VCM, so the array converts a level made of its own capacitors, placed where it informs one capacitor at a time.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | input | 3.2 MHz clock |
| rst_n | input | Reset, active low, asserted asynchronously and released on the second rising edge after it rises |
| cal_en | input | Background calibration on (1), or weights held and step-1 frames only (0). Two-flop synchronizer |
| selfcal | input | Self-calibration on: a start-up burst after reset or after selfcal rises, then one frame in 16. Two-flop synchronizer |
| comp | input | Comparator decision, 1 when top_p is above top_n |
| samp | output | Bottom-plate sampling switches closed |
| samp_top | output | Top-plate switches to VCM closed |
| comp_clk | output | Comparator strobe, the clock's high phase in the 26 decision cycles |
| drv_en | output | DAC drivers enabled |
| dac[13:0] | output | Bottom-plate state, 1 puts the p-side plate of c_i on vref |
| code[9:0] | output | Output code, offset binary |
| valid | output | One-clock pulse with each frame's code |
| code_held | output | High with valid when the frame was a self-calibration frame, whose code repeats the last one |

## Frame

Rising edges are numbered 0 to 31 within the frame. After rst_n rises, rising edge 0 of the first frame is the second rising clock edge, the one that releases the reset.
Reset holds samp and samp_top low, so every sampling switch is open and the bootstraps charge however long it lasts. samp's flop is released one clock before the rest, on the first rising edge after rst_n rises, so frame 0 starts tracking on the falling edge before its rising edge 0 and tracks for 5.5 clocks, as if a frame had ended there.

| Edge | Event |
|---|---|
| falling edge of 31 | samp and samp_top rise, drv_en falls, tracking starts |
| rising edge 5 | samp_top falls |
| falling edge of 5 | samp falls, drv_en rises, c13 on trial with the dither capacitor forward |
| falling edges of 6 to 18 | Pass A decisions, the last one also sets c13 on trial with the dither reversed |
| falling edges of 19 to 31 | Pass B decisions |
| rising edges 1 to 14 | Weights of the last frame's decisions summed, one capacitor a clock |
| rising edge 15 | code updated, valid high for one clock, step size chosen, the frame's LMS step decided |
| rising edge 16 | Informative counts updated, and at the end of a dither block the dither weights |
| rising edges 17 to 30 | c2 to c13 updated and rescaled, one a clock (calibrating frames only) |

Because comp = 1 means the DAC level is above the input, the bit on trial is kept when comp is 0. For example, with comp held at 0 every trial is kept, both passes give D = 511.86 LSB and the code clamps at 1023.

In a step-1 frame c0 is the dither and c1 to c13 are searched. With cal_en high, three frames in four are step-2 frames, in which c1 is the dither and the search runs c13 down to c2 and ends on c0. The step-1 frames are chosen at random by two bits of a 16-bit LFSR, because on a fixed pattern of one frame in four a tone repeating every 100 frames put c0's frames on only 25 of its positions. The dither capacitor is high in pass A and low in pass B.

A self-calibration frame differs only in its tracking phase. At the falling edge of 31 samp stays low and drv_en stays high, and the drivers put the frame's code on the bottom plates while samp_top rises and falls exactly as in any frame. The conversion that follows is a step-2 frame. In an inverted frame every DAC bit and the comparator's reading are complemented from the code's tracking phase to the frame's last decision, so the search sees the negated level against the negated offset.

## Weights and calibration

The weights are 26-bit unsigned numbers in LSB with 16 fractional bits. They reset to rtl/sar_reset_weights.svh, the extracted array's input-referred weights at tt scaled to 512 LSB, which `make reset-weights` writes from a model parameter run. The code is (D_A + D_B)/2 + 512, rounded to nearest and clamped to 0 to 1023, with D = Σ (2b_i − 1) ŵ_i over the searched capacitors.

| Quantity | Rule |
|---|---|
| Error | e = D_B − D_A − 2ŵ_d, with the dither d = 0 in step 1 and d = 1 in step 2 |
| Informed capacitor | k, the most significant of c2 to c13 with b_A,k ≠ b_B,k, in a step-2 frame |
| LMS step, frames that step | ŵ_i ← ŵ_i − μ e (b_B,i − b_A,i) for every differing i of c2 to c13, μ e rounded to nearest |
| Dither weights | Σ_block (D_B − D_A)/2 − ŵ_d over each block of 256 background frames, added to ŵ_d with a gain of 2^-10 if every quarter of the block spanned 16 codes or more, and kept within 1/16 of the reset weight |
| Rescale of c2 to c13 | ŵ_i ← ŵ_i (1 + (512 − Σ_0^13 ŵ)/512) after the step, only when |512 − Σ ŵ| exceeds 1/64 LSB, product rounded, correction clamped to ±8 LSB a frame |
| Frames left out | No weight changes when pass B is all ones or pass A all zeros |

A self-calibration frame always steps when it is informative. A background step-2 frame steps only when all of these hold.

| Condition | Reason |
|---|---|
| The output codes of the last 64 background frames spanned 16 LSB or more | At DC the error carries the quantisation residue of one position, and a DC level at the edge of a window informs k only now and then, so counting does not stop it |
| For k of 11 to 13: k was informed in no background step-2 frame of its last epoch nor earlier in this one. The epochs are 256 background step-2 frames for c12 and c13 and 128 for c11 | A periodic input informs k at the same positions period after period. c11 to c13 have one to four decision levels, and a busy input informs them about once in 4000, 1600 and 750 frames. These epochs cover periods up to about 340 and 170 frames, and longer ones kept μ of one seed in three at 2^-6 after 300,000 conversions |
| For k of 2 to 10: the decisions above k differ from those of k's last 2 (c10), 4 (c9) or 8 (c2 to c8) steps, compared as a 6-bit tag | These capacitors have 8 to 2048 levels, and a busy input informs them every few frames at different levels, where a periodic input comes back to the same few |
| Once μ is 2^-8, k is 6 or above, and c2 to c5 then take no step in background frames | c2 to c5 have hundreds of levels, more than the memory above, and a busy input has informed each of them thousands of times by then |

The dither's weight is the mean pass difference over an input spread across many steps. At DC that difference is a fixed number, often 0, and with a step in every frame c0 and c1 fell to about 0.001 LSB within 10,000 conversions. The block rule applies the summed error only when the whole block was spread, so a block in which the input stops is dropped. A periodic input is spread but visits few positions, and a −1 dBFS tone repeating every 100 frames still moved c0 by 0.04 LSB, a fifth of its weight, so each dither weight is kept within 1/16 of its reset value, several times the mismatch of its single plate. Self-calibration frames hold an exact sum of the array's own capacitors, whose pass difference is not twice the dither's weight, so they never feed the blocks.

The sum after the update is known without a second pass over the weights, because it is the old sum less μe times the net count of raised bits. This lets the update and the rescale share one multiplier and one pass of fourteen clocks. The rescale holds all fourteen weights, the learnt c0 and c1 included, at 512 LSB, but scales only c2 to c13. Sum errors of 1/64 LSB or less are left alone, because a correction of a few tens of ulp in every frame gave c7 to c9 shares near one ulp that rounded the same way each time and walked them by 0.2 LSB in 300,000 frames (doc/failures/rescale_rounding_walk.md).

### Step size

The step size follows training, counted in informative frames that stepped. One saturating count each for c11, c12 and c13 rises by 4 for a background frame and by 1 for a self-calibration frame, which informs them far more often. μ falls from 2^-4 to 2^-6 when the smallest count reaches 4 MU6_INFORMED and to 2^-8 at 4 MU8_INFORMED, where it stays until reset.

| Parameter | Default | Function |
|---|---|---|
| MU6_INFORMED | 15 | Background informative frames of each of c11 to c13 for μ = 2^-6 (60 self-calibration frames) |
| MU8_INFORMED | 30 | The same for μ = 2^-8 (120 self-calibration frames) |
| SELFCAL_FRAMES | 4096 | Length of the start-up self-calibration burst |
| SERVICE_PERIOD | 16 | One frame in this many is a self-calibration frame after the burst while selfcal is high |

Counting frames, or plain updates, is not enough. After a quiet start, 300,000 frames of a small input near c13's decision level (about −36 LSB), the step would already be small when a sine arrives, and a −1 dBFS sine informs c13 only a few tens of times in 300,000 conversions. The step size of a frame is chosen on rising edge 15 from the counts before that frame.

## Self-calibration

A self-calibration frame targets one capacitor k, from c13 down to c2 and round again, and holds the code S = {c13} ∪ {c_k} ∪ L on the bottom plates (S = {c13} ∪ L for k = 13), with L a choice of c0 to c5. The search keeps c13, drops every capacitor between c13 and k, and reaches c_k's trial with the rest low, where the held level lies exactly 2 Σ_L w above pass B's decision level, whatever the weights. c_k is then informed when the comparator offset o satisfies o < 2 Σ_L w < o + 2w1. The controller keeps an estimate of o in 1/16 LSB, which rises when both passes dropped c_k and falls when both kept it, in the frames of c6 and up, and chooses L greedily on the reset weights of those of c0 to c5 below k so that 2 Σ_L w = |o| − 1/4 LSB + j, with a jitter j of 0 to 15/16 LSB from a 16-bit LFSR. The jitter spreads the frames evenly across the window between the two passes' levels, which the LMS step needs. c2 to c5 are targets too, although fewer capacitors lie below them to place the level, because in the other frames they only toggle together with the informed capacitor. With c6 to c13 alone, c4 and c5 ended 0.13 to 0.26 LSB off on the eight extra draws of ctrl_bench. The code can only sit above a decision level, so a negative estimate inverts the frame, which presents the negated level to a comparator whose offset is then −o.

In the model about a third of the self-calibration frames inform their target, and the frozen figures meet every limit after a few thousand conversions of self-calibration from the reset weights (Real-number model, Self-calibration). Each target is used in two frames in a row during the burst, because the next code is chosen before the last frame's result is in. The start-up burst is 4096 frames, 41 ms at 100 kS/s, during which valid pulses with code_held high and the code stays at its last value, and the first in-service self-calibration frame follows it at once. In service one frame in 16 is a self-calibration frame, whose code is flagged the same way.

| Register | Contents |
|---|---|
| result_a, result_b | Decisions of the last frame's passes A and B, dither masked |
| result_step2, result_cal, result_selfcal | The last frame was a step-2 frame, calibrating, self-calibration |
| weight[0:13] | Weights, 10.16 fixed point |
| informed[0:2] | Informative counts of c11, c12 and c13, four a background frame |
| mu_shift | Step size of the frame being updated, 4, 6 or 8 for 2^-4, 2^-6 or 2^-8 |
| lms_on, update_mask | The frame steps, and on which capacitors |
| offset_estimate, selfcal_target, selfcal_code | Self-calibration placement |
## Co-simulation

rtl/sar_ctrl_cosim.sv wraps the controller with one input and one output vector for ngspice's d_cosim, and its header holds the bit order (5 inputs, clk first, and 30 outputs). `make cosim` builds build/cosim/sar_ctrl_cosim.so with `ngspice vlnggen`, and conv_dc and conv_cal refuse a library older than the RTL. d_cosim and the bridges all default to a 1 ns delay, so every deck sets them (conv_dc gives d_cosim 0.2 ns, about a flop's clock-to-output delay). Reset must be held across a rising and a falling clock edge, because Verilator starts every flop at 0 and only the edges of rst_n or of the clock apply the reset. After rst_n rises, rising edge n of frame k comes at 4 + n + 32k clock periods from the start of a conv_dc deck.

## Tests

`make rtl-test` lints with Verilator, runs tests/rtl/cosim_frames.cir (two frames in ngspice with comp held at 0, code_held low) and then the Icarus testbench tests/rtl/sar_ctrl_tb.sv, which models the array with real weights and the comparator with 0.15 LSB rms noise from a fixed seed. The reset test is a testbench of its own, tests/rtl/sar_ctrl_reset_tb.sv, run by `make ctrl-reset` as the ctrl_reset bench of signoff/adc.toml. It toggles cal_en and selfcal in the middle of frames, away from the clock edges, over eight frames, and prints the number of samples with an unknown output from the fall of rst_n on.

| Case | Pass condition |
|---|---|
| Frame timing | samp and samp_top low at the end of reset, frame 0 tracking for 5.5 clocks from the falling edge before its rising edge 0, samp_top falls 6.44 clocks after rst_n rises, samp half a clock after samp_top, samp_top high for 5.5 clocks, samp for 6, 26 strobes, 32-clock frame, first trial c13 with c0 forward |
| Self-calibration frame | samp stays low and drv_en high through tracking, the held code does not move, samp_top high for 5.5 clocks, 26 strobes, step-2 first trial, and the result comes with code_held high and the previous code |
| DC codes, cal_en low, exact weights | Eight inputs from −600 to +600 LSB give the exact expected code, and the weights stay at their reset values |
| Calibration, cal_en high | Weights with ±5% errors, 60,000 frames of a −1 dBFS sine of 4007 cycles in 8192 frames. The summed absolute weight error must fall by a factor of 4 |
| Whole sum | After every frame the sum of all fourteen weights equals the rescale's own result within 6 ulp, and ends within 1030 ulp (deadband and rounding) of 512 LSB |

`make rtl-test` gave 6 passed, 0 failed, with 17.74 LSB of summed weight error before calibration and 0.38 LSB after, and `make ctrl-reset` gave unknown_outputs = 0 with 4 held codes in its 8 frames.

## ctrl_bench

model/ctrl_bench.sv puts the controller RTL between the real-number sampler, array and comparator of model/, built with Verilator by `make -s ctrl-bench`, the ctrl_bench bench of signoff/adc.toml. The sampler is ideal. The array has the reset weights with uniform errors of up to ±5% from a fixed seed, and the comparator has 0.0568 LSB rms of noise from another fixed seed and no offset. Each check prints a PASS or FAIL line, and the last lines are `listed_misses = N`, `failures = N` and the run time. A listed check failed when it was first run and stays in as a known miss: it prints MISS, counts in listed_misses instead of failures, and is carried in signoff/pending. The bench exits 0 with failing checks and non-zero when it cannot build or run, or when valid stops coming.

Every frame of every sequence is checked as follows.

| Check | Pass condition |
|---|---|
| Weights against a float LMS loop | After each frame the RTL's weights lie within 1 ulp of a loop that starts from the RTL's weights before the update, takes the same decisions and applies the rules of this note in whole ulp: the evidence rules with their own epochs and level memories, the step of a self-calibration frame, the dither blocks with their span, gain and window, and the rescale with its deadband and clamp |
| Codes | Each code equals (D_A + D_B)/2 + 512 recomputed in fixed point from the weights before the update and the decisions, rounded and clamped, or repeats the last code with code_held high in a self-calibration frame |
| Step size | mu_shift in every frame equals the step that the bench's own counts give |
| Frame structure | 32 clocks, 26 strobes, samp_top high for 5.5 clocks, samp, drv_en and the held code right for the frame's kind, and modes changing only at frame boundaries |

These are checked in particular sequences.

| Check | Pass condition |
|---|---|
| Clamping | ±700 and ±(array sum + 8) LSB give codes 0 and 1023, from reset and after calibration |
| cal_en low | No weight changes and no step-2 frame in 2000 frames of the −1 dBFS sine, from reset and after calibration |
| Self-calibration from reset, cal_en low | c6 to c13 within 0.15 LSB of the true weights and c0 to c5 within 0.05 LSB after the 4096-frame burst, the step size through the burst against its counts, code_held high exactly in self-calibration frames with the previous code, the burst exactly 4096 frames and then one in 16 |
| Quiet start | μ reaches 2^-8 only after c11 to c13 each took 30 background steps, and c11 to c13 end within 0.15 LSB of the true weights. An upper weight's error leaves twice its size as DNL at its threshold |
| DC hold | Four levels of 100,000 frames with cal_en high after calibration (c13's step-2 window, the lower edge of c12's window, 0.37 and −301.3 LSB): every weight within 0.01 LSB |
| +2 dBFS sine | c0 and c1 end within 0.04 LSB of the true weights, through frames that reach the ends of the range |
| Mode toggles | 2000 random toggles of cal_en and selfcal: frame structure intact, modes change only at frame boundaries, code_held right |
| Periodic tone, listed | 200,000 frames of a −1 dBFS tone of 37 cycles in 100 frames after calibration: c6 to c13 within 0.01 LSB |
| Eight more draws, listed | Self-calibration from reset on eight more weight draws, the tolerances of the first |

`signoff sim signoff/adc.toml ctrl_bench` on commit a3e560b gave `failures = 0` and `listed_misses = 2` in 37 s of simulation on one core, plus about 20 s to build. The float loop stayed within 0.50 ulp over 1,265,423 frames, with 122,792 LMS steps and 2001 of 4736 dither blocks applied. The controller before samp's reset changed gave 122,793 steps. The bench moves its input on at each rise of samp_top, which that controller raised as reset began, so frame 0 took one more sample of the stimulus before the reset, where it now takes the first sample of the new sequence's own. The self-calibration burst left c12 0.044 LSB and c2 0.049 LSB from the true weights. The four DC levels moved no weight by more than 0.001 LSB, with one LMS step in 400,000 frames. The two listed misses are these. The periodic tone moved c13 by −0.015 LSB through the rescale, because its few positions still pulled c0 by +0.015 LSB within its window. One of the eight extra draws left c4 0.054 LSB off after the burst. All these figures come from the RTL with the real-number blocks, not from transistors.

The planted fault tests/faults/lms_sign_inverted.patch inverts the sign of the LMS step, and ctrl_bench then fails its float-loop check (tests/test_ctrl_bench.py checks this on a copy). The planted fault tests/faults/dither_every_frame.patch restores the dither's step in every calibrating frame and is caught by the model's row dc_hold_short_drift, where one seed at tt moved a weight by 0.2353 LSB over its DC levels against a limit of 0.05 LSB (the fault run of the .ci/run of commit 1556840), and 0.0000 LSB without the patch. Its INL stayed at 0.38 LSB in `signoff sim signoff/adc.toml model_hold --corner tt` on a patched copy, so the drift, not the linearity, is what shows it.
