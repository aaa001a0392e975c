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
| rising edge 15 | code updated, valid high for one clock |
| rising edges 17 to 30 | Weights updated and rescaled, one a clock (cal_en frames only) |

Because comp = 1 means the DAC level is above the input, the bit on trial is kept when comp is 0. For example, with comp held at 0 every trial is kept, both passes give D = 511.86 LSB and the code clamps at 1023.

In a step-1 frame c0 is the dither and c1 to c13 are searched. With cal_en high, one frame in four is a step-2 frame, in which c1 is the dither and the search runs c13 down to c2 and ends on c0. The dither capacitor is high in pass A and low in pass B.

## Weights and calibration

The weights are 26-bit unsigned numbers in LSB with 16 fractional bits, reset to the nominal values from rtl/sar_weights.svh. Their sum is full scale, 512 LSB. The code is (D_A + D_B)/2 + 512, rounded to nearest and clamped to 0 to 1023.

| Quantity | Value |
|---|---|
| Error, step 1 | e = D_B − D_A − 2ŵ0, updates c1 to c13 |
| Error, step 2 | e = D_B − D_A − 2ŵ1, updates c0 |
| Update | ŵ_i ← ŵ_i − μ e (b_B,i − b_A,i), μ e rounded to nearest |
| μ | 2^-4 for MU4_FRAMES calibrating frames (100,000), 2^-6 for the next MU6_FRAMES (100,000), then 2^-8 |
| Rescale | ŵ_i ← ŵ_i (1 + (512 − Σŵ)/512), product rounded to nearest, correction clamped to ±8 LSB a frame |

We know the sum after the update without a second pass over the weights, because it is the old sum less μe times the net count of raised bits. This lets the update and the rescale share one multiplier and one pass of fourteen clocks. A weight is only trained by inputs that cross its thresholds, so c12 and c13 learn slowly on a narrow input.

## Co-simulation

rtl/sar_ctrl_cosim.sv wraps the controller with one input and one output vector for ngspice's d_cosim, and its header holds the bit order. `make cosim` builds build/cosim/sar_ctrl_cosim.so with `ngspice vlnggen`. d_cosim and the bridges all default to a 1 ns delay, so every deck sets them (conv_dc gives d_cosim 0.2 ns, about a flop's clock-to-output delay). Reset must be held across a rising and a falling clock edge, because Verilator starts every flop at 0 and only the edges of rst_n or of the clock apply the reset.

## Tests

`make rtl-test` lints with Verilator, runs tests/rtl/cosim_frames.cir (two frames in ngspice with comp held at 0) and then the Icarus testbench tests/rtl/sar_ctrl_tb.sv. The reset test is a testbench of its own, tests/rtl/sar_ctrl_reset_tb.sv, run by `make ctrl-reset` as the ctrl_reset bench of signoff/adc.toml, and it prints the number of samples with an unknown output from the fall of rst_n through four frames. The testbench models the array with real weights and the comparator with 0.15 LSB rms noise from a fixed seed.

| Case | Pass condition |
|---|---|
| Frame timing | samp falls half a clock after samp_top, samp_top is high for 5.5 clocks, samp for 6, 26 strobes, 32-clock frame, first trial c13 with c0 forward |
| DC codes, cal_en low, exact weights | Eight inputs from −600 to +600 LSB give the exact expected code, and the weights stay at their reset values |
| Calibration, cal_en high | Weights with ±5% errors, a −1 dBFS sine of 4007 cycles in 8192 frames, 60,000 frames with μ steps after 20,000 and 40,000. The summed absolute weight error must fall by a factor of 4, and the learnt sum must stay within 0.1 LSB of 512 |

`make rtl-test` in CI gave 17.74 LSB of summed weight error before calibration and 1.80 LSB after. In a run by hand on a scratch copy with the sign of the LMS update inverted, the same case ended at 1009 LSB and failed. That run is not yet a planted fault of signoff/adc.toml.
