# rasdithersar

rasdithersar is a 10-bit, 100 kS/s fully differential SAR ADC for the sensor channel of a
wearable patch, on IHP SG13G2. It runs from 1.08 V to 1.32 V and from -40 C to 105 C, with a
1.0 V reference and a 3.2 MHz clock from the bench. The array is sub-binary (radix 1.87), so
mismatch turns into overlaps of the transfer curve instead of gaps. Each sample is converted
twice against the same held charge, with the array's lowest capacitor switched forward and
then reverse as a dither, and the controller learns the digital weights of every capacitor from
the difference of the two results (Rahbar and Farshidi, "A New Calibration Method for SAR
Analog-to-Digital Converters Based on All Digital Dithering", section 3). It learns in the
background from a busy input, and holds the weights on DC, slow and periodic inputs. For a
channel whose input is rarely busy, self-calibration frames convert a code that the drivers hold
on the array instead of the input, a burst of 4096 after reset and one in 16 in service.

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

| Block | File | Function |
|---|---|---|
| sampler | design/sampler.sp | Bootstrapped bottom-plate switches, top plates to VCM = vref/2 from a 65 kohm divider |
| cdac | design/cdac.sp, layout/cdac.py | Two banks of c0 to c13, 7.79 pF each, every unit its own cap_cmim (generated), drawn in common centroid with dummies |
| dacdrv, dacdrv_enable | design/dacdrv.sp, design/dacdrv_enable.sp | Clocked inverters between vref and vss, one for each bank, and one shared enable that orders en against the bits |
| preamp | design/preamp.sp | NMOS pair with rhigh loads, tail mirrored from a vdd branch of the same rhigh |
| latch | design/latch.sp | StrongARM latch with clock buffer and NOR SR latch |
| comparator, sar_afe | design/comparator.sp, design/sar_afe.sp | Parent subcircuits that benches include |
| sar_ctrl | rtl/sar_ctrl.sv | 32-clock frame, two passes of 13 decisions, LMS in 10.16 fixed point on evidence the input gives, self-calibration frames, reset weights from the extracted array (rtl/sar_reset_weights.svh) |

## Results

doc/datasheet.md holds every row at every corner with its source and the run that made it, and
the curves. The table below agrees with it. Transistor rows come from the converter on
transistors with the array extracted from its layout, model rows from the real-number model
with parameters from block simulations at the same corner, worst of three weight-mismatch seeds.
signoff/pending lists every open item with its figure and reason. The figures come from the
.ci/run of commit 1556840 on a clean clone, which exited 0 in 1301 s and 131 core-minutes
(signoff/adc.toml and signoff/cdac.toml both SIGNOFF PASS).

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| dc_code_error (eight DC inputs, endpoint fit) | 3 LSB | 0.713 | 0.713 | 0.663 | extracted array | met |
| dc_code_error_mismatch, three fixed seeds at tt | 3 LSB | 0.713, 0.539, 0.539 | | | extracted array | met |
| comp_decision_time at 1 mV | 20 ns | 0.653 | 1.110 | 0.454 | schematic | met |
| comp_noise, estimate from .noise | 300 uV | 111.2 | 86.4 | 161.9 | schematic | met |
| power, analog blocks and reference | 50 uW | 22.3 | | | extracted array | met |
| sndr after 300,000 conversions | 57 dB | 60.47 | 60.50 | 60.35 | model | met |
| inl after calibration | 0.5 LSB | 0.277 | 0.341 | 0.333 | model | met |
| dnl after calibration, missing codes | 0.5 LSB, 0 | 0.399, 0 | 0.392, 0 | 0.494, 0 | model | met |
| model_agreement, eight DC inputs | 1 LSB | 1 | 1 | 1 | model against transistors | met |
| quiet_start_inl (own row) | 0.5 LSB | 0.261 | 0.312 | 0.316 | model | met |
| dc_hold_inl, DC with cal_en high after calibration (own row) | 0.5 LSB | 0.315 | 0.315 | 0.334 | model | met |
| tone_hold_inl, a tone repeating every 100 conversions (own row) | 0.5 LSB | 0.277 | 0.297 | 0.333 | model | met |
| periodic_inl, after start-up self-calibration (own row) | 0.5 LSB | 0.298 | 0.321 | 0.358 | model | met |
| small_slow_inl, -20 dBFS 470 Hz after self-calibration (own row) | 0.5 LSB | 0.298 | 0.291 | 0.307 | model | met |
| selfcal_conversions (own row) | 50,000 | 1000 | 1000 | 1000 | model | met |
| cal_model_agreement, step-2 and self-calibration frames (own row) | 1 LSB | 0.180 | 0.180 | 0.334 | model against transistors | met |
| inl_stretch (stretch row) | 0.3 LSB | 0.277 | 0.341 | 0.333 | model | missed at two corners |
| ctrl_bench, ctrl_reset | 0 | 0, 0 | | | RTL | met |
| ctrl_route, ctrl_setup_slack, ctrl_hold_slack | 0, 0 ns, 0 ns | 0, 103.22, 0.1877 | | | stock OpenROAD flow | met |

## Using it

The project needs the sign-off command `signoff`, which is installed on the build machines.
It runs the benches at the corners and holds each figure to the specification. Only a run
whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on
the list of open items in signoff/pending, which CI prints.

| Command | What it does |
|---|---|
| `make` | Installs the pinned Python packages (requirements.txt), builds the sizing tables, checks the generated array netlist, weights and sampler stress deck, builds the controller's d_cosim library and draws the array |
| `make convert` | Runs the whole converter on transistors at typical, nominal devices only, on a 0 V settling frame and the eight DC inputs, and prints each input with its ideal code and its code (about 10 minutes of one core) |
| `make -j4 test` | Runs the project's own tests and `signoff run` on every configuration in signoff/ |
| `make layout` | Draws the array into build/layout/cdac.gds and renders layout/cdac.png |
| `make crossings` | Runs each block's shortest bench at the crossed corners and the whole converter at the edges of the input common mode, outside CI (doc/crossings.md) |
| `make ctrl-bench` | Runs the controller's self-checking testbench around the real-number blocks (doc/controller.md) |
| `make ctrl-flow` | Runs the controller through the kit's stock OpenROAD flow and prints routing violations, slacks and power (doc/flow.md) |
| `make model-seeds` | Runs the model on eight weight-mismatch seeds at tt, outside CI, and keeps the printout in doc/records/ (doc/model.md) |
| `make datasheet` | Draws the datasheet's curves from the last sign-off's model run at tt (doc/datasheet.md) |
| `make reset-weights` | Measures the extracted array's weights at tt and writes the controller's reset weights, rtl/sar_reset_weights.svh, which is committed |

`make convert CORNER=ss_cold` runs another corner. The controller's ports, modes and start-up are in
doc/datasheet.md (Pins, Modes) and its rules in doc/controller.md. `.ci/run` installs what the tests need
and calls `make -j4 test`. signoff/adc.toml holds the converter's rows and signoff/cdac.toml the
drawn array's own (DRC, LVS, extraction and array_code_error).

## Layout of the repository

| Folder | Contents |
|---|---|
| design/ | One SPICE subcircuit a block, and the two parent subcircuits |
| rtl/ | The controller, its d_cosim wrapper, and the generated nominal weights (drawn plates) and reset weights (extracted array) |
| model/ | The real-number model (SystemVerilog blocks, cocotb records, parameter decks), the controller's testbench and the eight-seed configuration |
| flow/ | The controller's stock OpenROAD flow: configuration, constraints, timing and power scripts |
| benches/ | ngspice decks and the whole-converter bench |
| measure/ | Figure extraction used by the benches |
| sizing/ | gm/ID, switch and delay tables, and the array check |
| layout/ | The array's gdstk script, its plate check against the kit and its picture |
| crossings/ | The crossed corners and the make target that runs them |
| signoff/ | Sign-off configuration, the locked limits and the list of open items |
| tests/ | Unit tests, the controller testbench and test inputs |
| doc/ | Design notes, the review table and notes on design failures |
