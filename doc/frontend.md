# Sampler and DAC drivers

## Sampler

The sampler (design/sampler.sp) samples on the bottom plates. While samp and samp_top are high, one bootstrapped NMOS per plate ties every bottom plate of a bank to its input, and the top plates sit at VCM. samp_top falls first and fixes the charge on the floating top plates. The bottom-plate switches follow samp and a copy of samp_top delayed by about 5 ns (a 260 kohm rhigh resistor into 25 fF between two inverters), so they open just after the top-plate switches and about 150 ns before samp falls and the DAC drivers take over. The charge they inject therefore never reaches the top plates, and the drivers never pull a plate through a switch whose gate is still boosted. At the start of tracking the same delay lets the drivers release the plates before the switches close.

Each side has one bootstrap circuit (subcircuit `bootstrap`). While samp is low its 0.8 pF capacitor is charged to vdd and the switch gate is held at vss. While samp is high the capacitor is placed between the input and the gate, so every plate switch sees Vgs close to vdd whatever the input. The capacitor is sized against about 60 fF of gate, junction and wiring load on the gate node, and the gate drive falls directly with it. By charge sharing, a capacitor ten times smaller would leave about 0.7 V of drive at tt and a strongly input-dependent on-resistance (an estimate, not simulated).

The plate switches do not sit on the bootstrap's own node (boost) but behind a 200 kΩ rhigh resistor, so their gate moves with a time constant of about 7 ns (tt) where it rose within 0.4 ns. When tracking starts, the plates are still where pass B left them, for example the large plates of side n at vref and c1 at vss with vinn at −0.05 V. With a slow gate, the switches conduct weakly at first, the input node follows the gate less a threshold, and the small plates keep up with it. On a fast gate, the large plates pulled the input node and the gate up by 0.8 V within a fraction of a ns and left xs1 with 1.52 V across it (ff_hot). The bootstrap's own devices (xmcharge_p, xmbottom, xmpg_hold and the guard) stay on boost, so the bootstrap itself still switches at once. The top-plate switches' gate has 100 kΩ for the same reason, because their plates start anywhere in the first frame after power-up. The slower turn-off does no harm. In sampler_frames at tt the top-plate gate falls below VCM plus a threshold about 2 ns after samp_top falls, the plate-switch gate of side n at −0.05 V about 15 ns after, and the drivers turn on 156 ns after.

The plate switches are scaled with their plates so that every plate has about the same switch time constant (0.7 ns at tt from the sizing table). c13 gets 4u, c12 to c8 scale their width down, and below the minimum width c7 to c0 grow their length instead, up to 0.5u.

The top plates are shorted together by a 4u NMOS, which carries the differential tracking current, and tied to VCM by two 1u NMOS, which only set the common mode. Their gate is boosted to VCM + vdd by a second bootstrap referenced to VCM, because a plain vdd gate leaves only 0.58 V of drive at ss_cold.

VCM comes from two 65 kΩ rhigh resistors on vref (7.7 µA at tt) with a 2 pF cap_cmim decoupler. The top plates meet VCM only while tracking, 1.72 µs a frame, and must then sit within 25 mV of vref/2. With 33 kΩ against the 15.8 pF of top plates and the decoupler, the time constant is 0.58 µs at tt, so an error of 0.2 V (a top plate left anywhere by power-up, or a 50 mV step of the input common mode carried onto the plates) is below 5 mV at the end of the same tracking phase. The first divider of 2.6 MΩ halves needed about 14 frames for this, and the top plates followed the input's common mode and their own leakage (see the failure note on top plates sampled away from VCM). A bigger decoupler would only slow the recovery, and 7.7 µW fits the 50 µW of the analog blocks.

| Port | Direction | Function |
|---|---|---|
| vinp, vinn | input | Input, 0 to 1.0 V a side |
| top_p, top_n | inout | Top plates of the two banks |
| bp_p0..13, bp_n0..13 | inout | Bottom plates |
| samp | input | Bottom-plate switches on while high and samp_top, delayed by about 5 ns, is high (vdd logic) |
| samp_top | input | Top-plate switches on while high (vdd logic) |
| vref | supply | VCM divider |
| vdd, vss | supply | |

## DAC driver

One dacdrv drives a capacitor pair with two clocked inverters on vref, one for each bank. Each is a stack of two PMOS from vref and two NMOS to vss. The outer devices take the bit (bitb for outp, bit for outn) and the inner ones, next to the plate, take the shared enable (enb_int for the PMOS, en_int for the NMOS). While the enable is low both stacks are off and the plates float for the sampler, and while it is high outp follows in and outn its complement. A disabled stack keeps its inner nodes at the rails, so it shares no charge with the plate when it turns on. The PMOS have their bulk on vref, and a gate high level of vdd only turns them harder off. The parameter `fingers` sets the stacks, one finger being two 1u NMOS and two 2u PMOS in series, as strong as one 0.5u NMOS and 1u PMOS inverter. The array uses 8 fingers for c13, 4 for c12, 2 for c11 and 1 for c10 to c0. A driver has sixteen transistors.

The controller changes en and a bit on the same clock edge, at the first trial (en and dac13 rise) and at the end of the conversion (en and every bit fall), so the drivers order them themselves. One dacdrv_enable (design/dacdrv_enable.sp) serves all fourteen drivers. It forms off = nand(en, en_late), where en_late trails en by two 1 um stages, and drives en_int from off and enb_int from its complement. The enable lines turn the stacks off through wide devices (12u NMOS on en_int, 24u PMOS on enb_int) and on through narrow ones (2u and 4u). At turn-on the two cross mid-supply within 30 ps of each other at every corner, enb_int first (dacdrv_settle, t_on_en and t_on_enb). Each driver passes its bit through an inverter and a 1 um stage before the data gates. At turn-on the enable therefore rises after the new bit has reached the data gates (0.37 ns at tt), and at turn-off it falls before the falling bit arrives (0.15 ns).

The first driver had no such order and let every PMOS turn on about 0.1 ns before every NMOS, which pulled the c13 plate of side n up to 0.76 V at the first trial (see the failure note on DAC drivers pulling the wrong way at the first trial). The next one built the order from nand and nor pre-drivers, 28 transistors a driver, and those made up three quarters of the converter's transistors. The clocked inverters need no pre-drivers, and a conv_dc run at tt took 6.1 minutes for the converter's deck against 9.4 with the pre-drivers, with the same codes (`signoff sim signoff/adc.toml conv_dc --corner tt`, extracted array). Making the lower drivers weaker, so that the floating array moves less at the first trial, was tried and not kept (see the failure note on weaker lower drivers).

| Port | Direction | Function |
|---|---|---|
| in | input | Bit, vdd logic |
| en_int, enb_int | input | Shared enable and its complement, from dacdrv_enable |
| outp, outn | output | Bottom plates of the p and n banks |
| vref | supply | Final stage rail |
| vdd, vss | supply | |

dacdrv_enable has the ports en (the controller's drv_en), en_int, enb_int, vdd and vss.

## Results

These figures are from the schematic with estimated wire loads, from `signoff sim
signoff/adc.toml sampler_track --corner C --samples 0 --schematic` and the same for dacdrv_settle,
at each corner. sampler_track steps the input by 100 mV differential to full scale (1.0 V and 0 V)
during tracking, through 1 kohm a side, and then runs one full-scale frame with fourteen drivers,
the project's array (design/cdac.sp) and the comparator as the load. dacdrv_settle loads the c13
driver with the array, whose other bottom plates are held low as their drivers would hold them.
The sampler_track columns "no resistor" are the same bench on the sampler without the gate
resistors, run on the same day with the pre-driver DAC drivers. The first three columns are from
the clocked-inverter drivers.

| Figure | tt | ss_cold | ff_hot | tt no resistor | ss_cold no resistor | ff_hot no resistor | Limit |
|---|---|---|---|---|---|---|---|
| track_tau_ns (across c13) | 9.39 | 10.27 | 8.96 | 9.32 | 10.80 | 8.44 | 20 |
| track_error_mv | 0.009 | 0.027 | 0.091 | 0.001 | 0.003 | 0.048 | |
| droop_mv, vdd less the switch Vgs at the end of tracking | 96 | 80 | 148 | 74 | 62 | 122 | |
| max_terminal_v, the pairs that sampler_track watches (V) | 1.209 | 1.130 | 1.325 | 1.570 | 1.486 | 1.578 | 1.32 (plan) |
| max_bulk_v, switch gate or boost to vss (V) | 2.14 | 2.03 | 2.24 | 2.13 | 2.02 | 2.22 | |
| top_p_min in the frame (V) | -0.190 | -0.172 | -0.140 | -0.366 | -0.284 | -0.405 | |
| sampler static current from vref (uA) | 7.65 | 5.30 | 12.27 | 7.65 | 5.29 | 12.27 | |
| sampler static current from vdd (uA) | 0.0008 | 0.00003 | 0.088 | 0.0007 | 0.00004 | 0.082 | |
| settle_ns, c13 driver to 0.5 mV | 8.74 | 11.13 | 6.63 | 8.29 (pre-driver version) | 10.61 (pre-driver version) | 6.26 (pre-driver version) | 100 |
| static current from vdd (nA), c13 driver with the shared enable and thirteen load drivers | 11.2 | 0.88 | 709 | 14.9 (pre-driver version) | 1.12 (pre-driver version) | 1145 (pre-driver version) | |
| static current from vref (nA), the same | 3.06 | 1.69 | 86.6 | 0.35 (pre-driver version) | 0.013 (pre-driver version) | 32.1 (pre-driver version) | |
| wrong_way_on_mv, one c13 driver, en and bit rising together | 1.07 | 0.79 | 2.05 | 0.78 (pre-driver version) | 0.64 (pre-driver version) | 1.19 (pre-driver version) | |
| wrong_way_off_mv, en and bit falling together | 1.59 | 1.46 | 1.81 | 0.036 (pre-driver version) | 0.060 (pre-driver version) | 0.021 (pre-driver version) | |
| enable_after_bit_ns, turn-on | 0.372 | 0.400 | 0.368 | 0.581 (pre-driver version) | 0.658 (pre-driver version) | 0.555 (pre-driver version) | |
| disable_before_bit_ns, turn-off | 0.146 | 0.136 | 0.153 | 0.169 (pre-driver version) | 0.179 (pre-driver version) | 0.165 (pre-driver version) | |

The gate resistor adds its own capacitance to the switch gates (about 17 fF by the droop), so the
drive at the end of tracking is about 22 mV lower at tt and 26 mV lower at ff_hot. track_tau_ns
did not grow with it. With the pre-driver DAC drivers, max_terminal_v of sampler_track came from the top plates at the
first trial (1.546 V at tt) and top_p fell to -0.342 V there. The clocked-inverter drivers turn
on more gently, so the top plates stay within 1.131 V at tt (max_top) and top_p within -0.190 V,
and the worst pair is now the bootstrap's own guard. Static power at tt is about 7.7 uW for the sampler, almost
all of it the VCM divider, and the resistors add none.

The dacdrv_settle rows are from the clocked-inverter drivers with their shared enable (`signoff sim signoff/adc.toml dacdrv_settle --corner C --samples 0`, schematic drivers on the extracted array), with the pre-driver version's figures in the columns after them. The "no resistor" headings belong to the sampler rows only. The bench hangs the c13 driver and thirteen load drivers, with the fingers of the array, on one dacdrv_enable, so its static current is that of the whole set. It also runs a second c13 driver whose en and bit rise together at 100 ns and fall together at 400 ns, from released plates at 0.5 V, and prints the wrong-way move of its plates at each edge and the order of the internal enable against the bit. At turn-off the plate now moves by 1.5 to 1.8 mV. That is the gate charge of the enable devices next to the plate, which turn off while the bit still holds, and the sampler tracks the plate again right after, so no code sees it.

### Terminal stress and top-plate common mode

sampler_frames (benches/sampler_frames.sp, written by benches/sampler_frames.py from
design/sampler.sp) runs the sampler with the drivers, the array and a strobed comparator over
three frames, with every control from a source as the controller drives it after reset. The inputs
are −1 V at a 0.55 V common mode, +1 V at 0.45 V and −1 V at 0.55 V, each changed during the
previous frame's pass B, so every start of tracking finds the plates where pass B left them (one bank
at vss, the other at vref) and the input already on the other side. Side n steps by 1.1 V down and
then up, side p by 0.9 V up and then down, so both directions of a full-scale step are covered with
the common mode swinging across its whole range. At the falling edge of 31 every dac bit drops with
en, as in the controller. The run starts from the operating point with every control low, so frame 0
sees the top plates wherever power-up left them. The last frame only tracks and samples.

The deck watches every MOS device of the sampler (78) through B-sources that hold its largest
gate-drain, gate-source and drain-source voltage and its gate-to-bulk voltage. It prints the largest
pair (max_terminal_v) with its device, its moment and its frame, the largest of each family (plate
switches, their bootstraps, the top-plate bootstrap, the top-plate switches and the buffers), and
max_bulk_v. The input range lets vinn reach −0.05 V (full scale at a 0.45 V common mode), and four
devices of each bootstrap then hold vdd logic against the input while tracking (xmbottom_start,
xmpg_start, xmpg_off, xmg_pull). Their pair is vdd less the input whatever the circuit does, so the
deck leaves the input's own excursion below vss out of their share in max_terminal_v and prints their
raw worst apart as max_input_logic_v, with input_min_v. The top plates' common mode is read 0.2 ns
before the bottom-plate switches start to open, which is after the top-plate switches have opened,
and printed for each frame with the worst error against vref/2 (top_cm_error_mv). After a change to
design/sampler.sp, run `python3 benches/sampler_frames.py` and commit the deck; a test fails on a
stale deck.

One run takes 3.9 to 4.3 minutes a corner (two runs at once on this machine), against 8.5 minutes for
the five frames it replaces. The frames at a 0.5 V common mode and the +1 V frame at 0.55 V were
dropped, because every step size, input level and pass-B plate state they gave is matched or
exceeded on one side by the three frames, and the two sides are the same circuit. The step limit
went from 5 ns to 20 ns. On a two-frame deck at tt the figures moved by less than 1 mV with it.

`signoff sim signoff/adc.toml sampler_frames --corner C --samples 0 --schematic` gave the following
with the current sampler and the clocked-inverter drivers.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| max_terminal_v (V) | 1.228 | 1.174 | 1.342 | 1.32 (plan) |
| device of max_terminal_v | xboot_top.xmpg_hold | xboot_top.xmpg_hold | xmbottom of side n | |
| moment (us) | 20.470, start of tracking, frame 2 | 10.470, start of tracking, frame 1 | 12.192, end of tracking, frame 1 | |
| max_switch_v, plate switches (V) | 1.154 | 1.163 | 1.313 | |
| max_boot_v, their bootstraps (V) | 1.217 | 1.132 | 1.342 | |
| max_top_boot_v (V) | 1.228 | 1.174 | 1.326 | |
| max_top_switch_v (V) | 1.141 | 1.056 | 1.225 | |
| max_buffer_v, control logic (V) | 1.215 | 1.118 | 1.329 | |
| max_input_logic_v, vdd logic against the input (V) | 1.273 | 1.174 | 1.386 | |
| input_min_v (V) | −0.063 | −0.069 | −0.056 | |
| max_bulk_v, gate to bulk (V) | 2.19 | 2.08 | 2.29 | |
| bottom_open_ns, bottom after top switches | 7.53 | 12.4 | 4.55 | |

The three attempts at this figure are recorded in the failure note on plate switches overstressed
at the start of tracking. With the five frames and no gate resistors, max_terminal_v was 1.351 V at
tt, 1.217 V at ss_cold and 1.515 V at ff_hot, in xs1 of side n at the start of tracking. The gate
resistors brought every plate switch within 1.32 V, and the top-plate shorting switch became the
worst pair (1.537, 1.458 and 1.541 V) at the first trial, where all fourteen drivers turned their
PMOS on about 0.1 ns before their NMOS and the c13 plates followed the top plates the wrong way.
The pre-driver drivers then enabled their NMOS first and their PMOS one gate later, from one
enable shared by all fourteen (see the failure note on DAC drivers pulling the wrong way at the
first trial), which brought the top-plate switches to 1.225 V or less at every corner. With the
clocked-inverter drivers they are at 1.141, 1.056 and 1.225 V (max_top_switch_v above). At
ff_hot, vdd is itself 1.32 V, and every device that holds the full supply reads 1.320 V plus 1 to
10 mV at its switching edges.

The top plates sample within 1 mV of vref/2 in every frame at ff_hot and within 10 mV at tt. At
ss_cold the divider is slower (about 93 kohm a half at −40 C), and the first frame after power-up
samples 36 mV low. From the second frame on it is within 19 mV, so the datasheet should say that
the first conversion after power-up is not valid at −40 C.

The whole converter (`make cosim`, then `signoff sim signoff/adc.toml conv_dc --corner ff_hot
--at vdd=1.08`, schematic, before the gate resistors) converts −0.9 V to code 51 (ideal 51.2), and all eight inputs within
one code of ideal, with code_error_lsb 0.663 and 0.539 to 0.713 over its three mismatch samples.
With the first divider the same run gave 67. At tt (`signoff sim signoff/adc.toml conv_dc --corner
tt --samples 0`) code_error_lsb is 0.713, as before, and power is 23.0 uW against 16.3 uW with the
first divider (limit 50 uW). With the gate resistors, `signoff sim signoff/adc.toml conv_dc --corner tt
--samples 0 --schematic` gives the same codes, code_error_lsb 0.713, power 22.9 uW and top_cm_error_mv
8.4. conv_dc has not been run with them at the other corners or with mismatch.

## Open points

max_terminal_v in sampler_frames is within the plan's 1.32 V at tt and ss_cold and over it at ff_hot, so the stress figure is not a row of the sign-off yet. Two cases are left, none of them in the plate switches at the start of tracking or in the top-plate switches at the first trial any more.

The first is the input range. With the input common mode at 0.45 V, vinn reaches −0.05 V at full scale, and the four bootstrap devices that hold vdd logic against the input see vdd less the input, 1.386 V at ff_hot and 1.273 V at tt (max_input_logic_v). This is inherent in a bootstrap run from vdd logic with an input that may go below vss. Stacking every such device and limiting the gate drive of those that turn on against the input would remove it, at the cost of four more devices a bootstrap and new transients to check. It is not done.

The second is the supply. At ff_hot vdd is 1.32 V, and every inverter and every bootstrap device that holds the full supply reads 1.320 V plus 1 to 10 mV at its switching edges (max_buffer_v 1.329 V). The limit leaves no room for these edges at the top of the supply range. The largest of the sampler's own pairs at ff_hot, xmbottom of side n at 1.339 V, comes from the input range too. boost now carries only the bootstrap's own gates, so it sits 1.31 V above the input while tracking at ff_hot. When tracking ends in frame 1, xmcharge_n pulls the capacitor's bottom plate from the input at −0.05 V up to vss while xmtop still connects the capacitor to boost, and boost rises by the same 50 mV for about 0.5 ns. With the input at or above vss this edge can only lower boost.

The frame after power-up no longer stresses the top-plate switches. On a two-frame deck at ff_hot that starts with the five-frame bench's first frame (−1 V at 0.5 V), no top-plate switch pair is over 1.24 V, where the five-frame run gave 1.40 V.

The pairs with the bulk are not held to 1.32 V. A bootstrapped NMOS in the shared p-substrate has its gate at vin + vdd (2.2 V at ff_hot) while on, across an inverted channel, and the guard NMOS drain junction sees the same voltage. Holding those pairs too would need an isolated p-well, which is outside the device set used here.

The off current of the top-plate switches is the main leakage risk at ff_hot, about 2 nA/µm with Vgs at 0 and 19 nA/µm while a top plate is 85 mV below vss, so they are kept at 4u and 1u. A top plate dips to −0.38 V at ff_hot (top_p_min in sampler_track) for about a ns when the drivers first turn on, in the driver jump described above.
