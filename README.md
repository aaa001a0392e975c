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
signoff/pending lists every open item with its figure and reason. The figures come from
the .ci/run of commit 3d35d20 on a clean clone (1601 s of wall time, 188 core-minutes, exit 0,
SIGNOFF PASS), except those of the benches that run the controller from reset on transistors and
of the controller's flow, which come from `signoff sim` runs of commit a3e560b, whose controller
holds samp low through reset (doc/datasheet.md, Results).

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| dc_code_error (eight DC inputs, endpoint fit) | 3 LSB | 0.798 | 0.713 | 0.713 | extracted array |
| full_scale_code_error, +-0.97 V at 0.45 to 0.55 V common mode (own row) | 1 LSB | 0.36 | 0.64 | 0.64 | extracted array |
| first_code_after_power_up, frame 0 against frame 1 after a 20 us supply ramp (own row) | 3 LSB | 0 | 0 | 0 | extracted array |
| comp_decision_time at 1 mV | 20 ns | 0.6798 | 1.1507 | 0.4722 | schematic |
| comp_noise, estimate from .noise | 300 uV | 116.19 | 91.81 | 166.27 | schematic |
| power, analog blocks and reference (own budget 12 uW) | 50 uW | 8.639 |  |  | extracted array |
| sndr after 300,000 conversions | 57 dB | 60.37 | 60.48 | 60.35 | model |
| sndr_cm_low, sndr_cm_high (own rows) | 57 dB | 60.38, 60.42 | 60.51, 60.52 | 60.31, 60.36 | model |
| inl after calibration | 0.5 LSB | 0.307 | 0.272 | 0.348 | model |
| dnl after calibration, missing codes | 0.5 LSB, 0 | 0.377, 0 | 0.345, 0 | 0.494, 0 | model |
| model_agreement, eight DC inputs | 1 LSB | 1 | 0 | 1 | model against transistors |
| dc_hold_inl, DC with cal_en high after calibration (own row) | 0.5 LSB | 0.332 | 0.301 | 0.348 | model |
| periodic_inl, after start-up self-calibration (own row) | 0.5 LSB | 0.34 | 0.333 | 0.301 | model |
| selfcal_conversions (own row) | 50,000 | 1000 | 1000 | 1000 | model |
| inl_stretch (stretch row) | 0.3 LSB | 0.307 | 0.272 | 0.348 | model |
| ctrl_setup_slack, ctrl_hold_slack | 0 ns, 0 ns | 103.305, 0.1893 |  |  | stock OpenROAD flow |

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
