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

The comparator's noise comes from a seeded xorshift generator with a Box-Muller transform, so a seed gives the same record in every run. The top also weighs every frame's decisions with the true weights, scaled to 512 LSB, to give the code that exact calibration would give. The decisions do not depend on the digital weights, so both codes come from the same conversions.

## Parameters from the blocks

model/params.py builds two decks from conv_dc's own netlist and bench elements, with PWL sources through the controller's 500 ohm output resistance in place of the controller. Because ngspice draws mismatch in netlist order and sources draw none, the decks draw the same mismatch as conv_dc in every sample. Both decks hold the clock source at 0 V, because nothing but the controller uses it and its edges cost the solver some sixty time points a clock.

The first deck samples one input a frame and reads the top plates half a clock after the DAC takes that input's code, as the first strobe of a conversion would. The first frame after power-up is not read (doc/failures/model_first_frame.md). The five sampled inputs are -434, -218, -8, 110 and 416 LSB, each after the code of the input before it, and then -434 after 416 and 416 after -434.

| Parameter | How it is measured |
|---|---|
| Weights W_i | After a sampled input, c_i is raised while the lower capacitors that sum to about its weight (its swap) are dropped, from a code that keeps both readings within an LSB of balance. The top-plate steps are added up from c0. Each weight is its top-plate step over the top-plate step per LSB of input |
| Top-plate step per LSB | The linear term of a cubic fit of the sampled level against the five inputs |
| f0 to f3 | The cubic fit, scaled so that f1 = 1 |
| r0, r1 | The change of the sampled level at -434 and 416 LSB after a full-scale step, against the change of the previous input |
| offset | A second deck forces the top plates to vref/2 plus and minus half of a staircase from -6 to +6 mV (0.5 mV steps within ±2 mV, 1 mV steps beyond) and strobes the comparator once a step. The threshold is midway between the highest step read 0 and the lowest read 1 |
| noise | benches/comp_noise.sp on the same models and netlist, worst of the three common modes, estimate from .noise |

The weights are read near balance because that is where the comparator decides. A capacitor raised alone swings the top plates by up to 0.43 V each, and the top plates' nonlinear parasitics then added about 0.25 LSB to c13 (doc/failures/model_weights_large_swing.md).

The model bench uses nominal weights as the controller's reset values and puts uniform ±5% random error on every simulated weight, from seeds 1, 2 and 3. Each seed runs twice, with and without a quiet start, and the worst seed of each is printed.

## Records

| Record | Conversions | Stimulus | Figures |
|---|---|---|---|
| quiet start (quiet runs only) | 300,000 | ±10 LSB sine of 1/2999 cycle a conversion about c13's threshold, 2 W13 + W0 - sum W | informative counts |
| calibration | 300,000 in 30 parts | -1 dBFS sine (456.3 LSB) at 0.48903772 cycles a conversion, about 48.9 kHz | weights every 10,000 conversions |
| sndr | 8192 | the same sine, still calibrating | SNDR with a four-term Blackman-Harris window, since the tone is not coherent |
| ramp | 81,920 | ramp from 1.25 times full scale below to 1.25 times above, cal_en low so the weights are frozen | code histogram: INL against the line through its end transitions, DNL, missing codes |

The sine's phase is carried from one part to the next, so it never repeats within the calibration. measure/converter.py computes SNDR, INL, DNL and missing codes and has its own tests (tests/test_converter.py).

## Agreement with the transistors

conv_dc starts both parameter decks beside its own deck, then converts its settling input and the eight DC inputs through the model with the controller's reset weights and no comparator noise. It prints model_diff_lsb, the largest difference from the transistor codes over the eight inputs, and model_settling_diff_lsb for the 0 V settling frame, which sits on a code edge and so checks the measured offset.

## Speed

Verilator builds the model with only the top level public (model/adc_model.vlt), because cocotb's stock setting makes every signal public, which kept Verilator from optimising the controller and halved the speed. The calibration record runs at about 14,000 to 20,000 conversions a second on one core (C++ at -O2), and the six runs of the three seeds run one after another on one core, because the sign-off gives each bench one core. Each record's run time is printed.

## Calibration residue

The model shows what the calibration leaves. With exact weights INL is 0.22 to 0.39 LSB on every seed at tt, and after calibration 0.30 to 0.45 LSB from a normal start and 0.33 to 0.53 LSB after a quiet start (eight seeds, doc/records/model_seeds_tt.txt). The learnt w0 and w1 both settle near 0.15 LSB, against simulated weights of about 0.17 and 0.22 LSB. In a step-1 frame in which only c1, the last capacitor searched, differs between the passes, the error is 2 w1 - 2 w0 whatever the input, so the loop pulls w1 towards w0, and in step 2 the same happens to w0 and w1 the other way round. The rescale then hands their deficit to the largest weights, and c12 and c13 end 0.05 to 0.18 LSB high, which puts steps into the INL at their thresholds. One seed of eight (seed 3) misses 0.5 LSB after the quiet start, 0.527 LSB at tt.

As a trial, a scratch copy of the controller skipped the update in frames where only the last searched capacitor differs. w1 then settled closer (0.17 to 0.18 LSB), but w0 did not, and INL from a normal start was 0.34, 0.36 and 0.44 LSB on seeds 1 to 3, against 0.30, 0.37 and 0.45 LSB with the controller as it is, so the change was not taken.

The INL figure also depends on the ramp. The same seeds gave 0.52 LSB at tt on seed 3 with an earlier ramp of 65,536 conversions that ended 8 LSB past full scale, and 0.45 LSB with the present one, because the comparator's noise moves each transition of the histogram by a few hits. A margin of under 0.1 LSB is therefore within the spread of the measurement.

## Running it

| Command | What it does |
|---|---|
| `signoff sim signoff/adc.toml model --corner tt` | The model bench at one corner |
| `make model-seeds` | Eight seeds at tt, printout kept in doc/records/model_seeds_tt.txt |
| `make datasheet` | The datasheet's curves from the last sign-off's model run at tt |

## What the model leaves out

The model has no kT/C noise, which the plan budgets at 0.04 mV, no reference or supply noise, and no top-plate common-mode error. The offset is known to half a staircase step, 0.14 LSB within ±2 mV and 0.28 LSB beyond. The tracking residue is linear in the input, from two steps.
