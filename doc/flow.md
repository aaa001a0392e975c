# Controller through the stock OpenROAD flow

The controller (rtl/sar_ctrl.sv) is taken from RTL to a routed database with the stock OpenROAD flow on the ihp-sg13g2 platform, at the converter's 3.2 MHz clock. `make ctrl-flow` runs flow/ctrl_flow.py, which is also the ctrl_flow bench of signoff/adc.toml. The script runs the flow in a fresh build/ctrl_flow/orfs on two threads, times the routed database with OpenSTA at the slow and fast corners, estimates power from a simulation of the routed netlist, and prints four figures.

| Figure | Meaning |
|---|---|
| route_violations | Violations the detailed router leaves, from its log and checked against its DRC report |
| setup_slack_ns | Worst setup or recovery slack over the slow and fast corners |
| hold_slack_ns | Worst hold or removal slack over the slow and fast corners |
| power_uw | Total power at the typical library (1.2 V, 25 C) with simulated activity |

The RTL is read as it stands when the script runs, so a change to the controller needs no change here. The script asks the flow for 6_final.v rather than `finish`, so it stops at the final database, netlist and parasitics and never writes the GDS. The flow's own `make lvs` fails as installed and is not run.

## Settings

The settings are in flow/config.mk, the constraints in flow/ctrl.sdc.

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | The RTL is SystemVerilog with casts and an included function |
| SYNTH_OPERATIONS_ARGS | -booth, flow/lcu_ripple.v | Booth multipliers and ripple carries in place of the flow's Kogge-Stone adders, because only area counts at this clock. Yosys's generic abc pass then takes seconds, where it took ten minutes before, so -noabc is no longer passed |
| ABC_AREA | 1 | The period leaves 90 ns of slack or more, so cells are mapped for area |
| CORNERS | slow fast | sg13g2_stdcell_slow_1p08V_125C and sg13g2_stdcell_fast_1p32V_m40C, so the flow repairs both |
| HOLD_SLACK_MARGIN | 0.2 ns | Hold is repaired with some room at the fast corner |
| CORE_UTILIZATION, PLACE_DENSITY | 40%, 0.45 | Cells spread evenly over the core |
| GPL_TIMING_DRIVEN | 0 | The period leaves ample slack, and timing-driven placement took two thirds of the placement time |
| CELL_PAD_IN_SITES_* | 1 | A free site beside each cell eases pin access on Metal2 |
| CTS_CLUSTER_SIZE | 8 | Liberty limits every driver to a fanout of 8, clock buffers included |
| CTS_BUF_DISTANCE | 100 um | The tree's root needs it on this platform |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | The SDC is read again with the built tree before timing repair |
| MAKE_TRACKS | 0.48 um in x, 0.42 um in y, Metal1 to Metal5 | The platform's own tracks miss the cells' grid |
| FASTROUTE_TCL | adjustment 0.8 on Metal2, 0.5 on Metal3, 0.3 on Metal4 and Metal5 | Metal2 is left mostly to pin access (see below) |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | No decap cells in the fill |
| SKIP_REPORT_METRICS | 1 | The stage reports are not used by the figures |
| PWR_NETS_VOLTAGES, GND_NETS_VOLTAGES | empty | Skips the final IR drop analysis, which no figure uses |

The flow unsets SDC_FILE before the clock tree step, so post_cts.tcl finds the constraints under CTRL_SDC.

## Constraints

| Port | Constraint | Reason |
|---|---|---|
| clk | 312.5 ns period | 3.2 MHz |
| comp | input delay 40 ns max, 0 min | The comparator settles 40 ns after the rising edge at worst, and may move right after it |
| rst_n, cal_en, selfcal | input delay 62.5 ns max (20% of the period), 0 min | Quasi-static, and each passes two synchronizer flops |
| all outputs | output delay 50 ns max, 0 min, 10 fF load | The DAC drivers and plates settle in about 10 ns, and the margin covers the wiring to the array |
| every input | driven by sg13g2_buf_4 | |

A 5% derate is set in the SDC (set_timing_derate -early 0.95 and -late 1.05), so the flow repairs against it too. comp_clk (clk and drv_en) and samp_top (samp and top_track) are gated outputs, not clocks of any flop in the controller, so they get output delays like the other outputs. Every decision is captured on the falling edge, so comp has 116 ns (half a period less its 40 ns) to reach its flops.

## Timing and power

flow/ctrl_sta.tcl reads 6_final.odb, the Liberty files of both corners and the parasitics that the flow's final step extracts (6_final.spef), with the clock propagated. It prints the worst slack of each corner and check type, and the full worst paths go to build/ctrl_flow/timing.log.

For power, flow/ctrl_activity_tb.sv runs the controller with cal_en high for 64 frames against a behavioural array and comparator. The array has a few percent of mismatch on each weight, the input is a slow sine of 450 LSB, and the comparator answers 40 ns after each strobe with 0.15 LSB rms of noise from a fixed seed. We simulate the routed netlist (6_final.v with the kit's cell models) rather than the RTL, because a VCD of the RTL matched only the 33 port pins of the netlist, and OpenSTA then guessed the activity of the other 39,000 pins and reported 1.9 mW. With the netlist's own VCD all but a handful of pins are annotated, and the script fails below 95%. Power is taken with the typical library, at 1.2 V and 25 C.

## Results

The figures below come from `signoff sim signoff/adc.toml ctrl_flow` on commit a3e560b, on the routed layout with the flow's own extraction, for the controller with self-calibration, the evidence rules of background calibration and samp held low through reset. The bench has no analog corner, so the corner named is only the one signoff files the figures under.

| Figure | Value | Worst path |
|---|---|---|
| route_violations | 0 | |
| setup_slack_ns | 103.31 | slow corner, frame_invert to the output dac[7], whose inversion follows it through an XOR |
| hold_slack_ns | 0.1893 | fast corner, bits_a[9] back to itself |
| power_uw | 439.7 | 224 uW in the flops, 161 uW in the clock tree, 55 uW in the logic |

Synthesis gives 13,303 cells and 0.183 mm2, with 1240 flops, against 9,250 cells, 0.118 mm2 and 623 flops before self-calibration and the evidence rules. Of the new flops, 432 hold the levels of the last background steps of c2 to c10, and the rest the self-calibration state, the dither blocks, the epochs and the synchronizers. The flow inserted 812 buffers at placement, 348 hold buffers and 224 clock buffers. The activity annotates all 46,505 pins. The activity stimulus (flow/ctrl_activity_tb.sv) starts with 16 self-calibration frames and then calibrates in the background. Every flop is still clocked on every edge, so the controller draws about 50 times the 8.6 uW of the analog blocks at tt, and clock gating of the weights and of the level memories would remove most of it (signoff/pending, controller_power). The controller before samp's reset changed gave 533.6 uW, 102.81 ns and 0.1869 ns in the same flow (`signoff sim` on commit 36fa887), with 262 uW in its clock tree: the flow grouped the same 1240 clock sinks into 255 clusters where it now makes 160, and placed 690 delay cells for hold where it now places 362. The figures of the earlier controller, 0 violations, 91.25 ns of setup slack, 0.1905 ns of hold slack and 305.4 uW, came from the .ci/run of commit ae5e191.

## Run time

The run above took 16 minutes of wall time (976 s) on two threads, on a machine whose eight cores were all busy with other jobs. The stages before routing took 2.6 minutes, the detailed router 11.9 and the final report, timing, activity and power about 1.8. The router's first pass took about 2.7 minutes by itself, so the six minutes we aim for is not reached with this flow on two threads.

Most of the saving came from the netlist and from the router's layers. With the old adjustment of 0.3 on every layer, the new netlist was routed almost entirely on Metal2 and Metal3 (about 147 mm on each and 9 mm on Metal4 and Metal5), and the router's faults were Metal2 shorts and spacing next to the cells' pins. With Metal2 held back in the global router, Metal4 carries about 98 mm and the first pass leaves 1247 faults instead of 2090. After routing, the flow's antenna check found one net over its ratio, inserted a diode and routed again, which cost about three more minutes. A trial with SKIP_ANTENNA_REPAIR_POST_DRT = 1 took 11.9 minutes for the flow itself, against about 14.5 here, but left that net in violation, so the repair is kept.

A 30% utilization (PLACE_DENSITY 0.40) gave 1863 faults after the first pass against 2090 at 40% with the old layer adjustment, and took as long per pass, so the floorplan is unchanged.

## Not done

- A run within six minutes on two threads under load. The run described above took 16 minutes with every core busy; in the .ci/run of commit ae5e191, with the machine otherwise idle, the flow took 5.3 minutes.
- LVS and DRC of the GDS, because the flow's `make lvs` fails as installed. The routed database's only check is the detailed router's own.
- Timing at the typical library, and power at the slow and fast corners.
- Timing with signoff's own extraction and SDC checks. The controller has no configuration of kind block, so these figures come from the flow's extraction and OpenSTA alone.
