# Sampler and DAC drivers

## Sampler

The sampler (design/sampler.sp) samples on the bottom plates. While samp and samp_top are high, one bootstrapped NMOS per plate ties every bottom plate of a bank to its input, and the top plates sit at VCM. samp_top falls first and fixes the charge on the floating top plates. The bottom-plate switches follow samp and a copy of samp_top delayed by about 5 ns (a 260 kohm rhigh resistor into 25 fF between two inverters), so they open just after the top-plate switches and about 150 ns before samp falls and the DAC drivers take over. The charge they inject therefore never reaches the top plates, and the drivers never pull a plate through a switch whose gate is still boosted. At the start of tracking the same delay lets the drivers release the plates before the switches close.

Each side has one bootstrap circuit (subcircuit `bootstrap`). While samp is low its 0.8 pF capacitor is charged to vdd and the switch gate is held at vss. While samp is high the capacitor is placed between the input and the gate, so every plate switch sees Vgs close to vdd whatever the input. The capacitor is sized against about 60 fF of gate, junction and wiring load on the gate node, and the gate drive falls directly with it. By charge sharing, a capacitor ten times smaller would leave about 0.7 V of drive at tt and a strongly input-dependent on-resistance (an estimate, not simulated).

The plate switches do not sit on the bootstrap's own node (boost) but behind a 200 kΩ rhigh resistor, so their gate moves with a time constant of about 7 ns (tt) where it rose within 0.4 ns. When tracking starts, the plates are still where pass B left them, for example the large plates of side n at vref and c1 at vss with vinn at −0.05 V. With a slow gate, the switches conduct weakly at first, the input node follows the gate less a threshold, and the small plates keep up with it. On a fast gate, the large plates pulled the input node and the gate up by 0.8 V within a fraction of a ns and left xs1 with 1.52 V across it (ff_hot). The bootstrap's own devices (xmcharge_p, xmbottom, xmpg_hold and the guard) stay on boost, so the bootstrap itself still switches at once. The top-plate switches' gate has 100 kΩ for the same reason, because their plates start anywhere in the first frame after power-up. The slower turn-off does no harm. In sampler_frames at tt the top-plate gate falls below VCM plus a threshold about 2 ns after samp_top falls, the plate-switch gate of side n at −0.05 V about 15 ns after, and the drivers turn on 156 ns after.

The plate switches are scaled with their plates so that every plate has about the same switch time constant (0.7 ns at tt from the sizing table). c13 gets 4u, c12 to c8 scale their width down, and below the minimum width c7 to c0 grow their length instead, up to 0.5u.

The top plates are shorted together by an 8u/0.45u thick-oxide NMOS (sg13_hv_nmos), which carries the differential tracking current, and tied to VCM by two 1u thin-oxide NMOS, which only set the common mode. Their gate (top_gate) is boosted to VCM + vdd by a second bootstrap referenced to VCM, because a plain vdd gate leaves only 0.58 V of drive at ss_cold.

### Top-plate switches while converting

Near full scale, the first trial of each pass pushes one top plate below vss. At ff_hot with a 0.55 V input common mode it reaches −0.21 V at the edge and sits near −0.06 V for the rest of the trial, while the other plate is near 1 V. A switch whose gate sits at vss then has the plate as its source and a positive Vgs. The first sampler, with a 4u/0.13u thin-oxide shorting switch, lost 57 fC there (3.8 LSB at +0.97 V), almost all of it through the shorting switch's channel. Two measures now keep that charge, and the failure note on a top plate below vss records the attempts.

- The shorting switch is thick oxide. At Vgs = 0 it leaks about 30 times less than the thin-oxide switch, and 68 times less with its source 0.18 V below vss. This alone brought the codes back.
- top_gate follows the lower plate while that plate is below vss, so no top-plate switch sees a positive Vgs at all.

The gate is driven by these devices.

| Device | Size | Gate | Function |
|---|---|---|---|
| xrtop_gate | rhigh, 100 kΩ | | slows the boosted gate (top_boost to top_drive) to about 3 ns |
| xtop_iso | lv PMOS 1u, well on top_gate | VCM | passes top_drive to top_gate while tracking |
| xtop_off_hv, xtop_off | hv NMOS 0.5u/0.45u over lv NMOS 1u | top_late, topb | pull top_gate to vss for about 5 ns after samp_top falls |
| xtop_follow_p | hv NMOS 0.3u/0.45u, top_gate to top_p | top_n | ties top_gate to top_p when top_n is a threshold above it |
| xtop_follow_n | hv NMOS 0.3u/0.45u, top_gate to top_n | top_p | ties top_gate to top_n when top_p is a threshold above it |

When samp_top falls, the bootstrap pulls top_boost to vss and top_gate follows through the resistor and xtop_iso down to about VCM plus a PMOS threshold. The off stack then takes it to vss before top_late falls, and top_gate floats from there on. The bootstrap keeps top_drive at vss while converting, and xtop_iso, whose source is then top_drive and whose gate is VCM, stays off however low top_gate goes, so nothing pulls the gate back up. When the drivers push top_p below vss, top_n rises by about as much, and xtop_follow_p (gate on top_n) ties top_gate to top_p within a few ns. xtop_follow_n has its gate on the low plate and stays off, so the high plate is never connected to top_gate and no channel runs between the plates. The same holds with the roles swapped. The off stack's gate side is thick oxide, because its source may be top_gate at a plate below vss once top_late is low.

While both plates sit near VCM the followers are nearly off, but at ff_hot they still lift top_gate to about 0.28 V over a conversion, about 0.2 V below the plates (a copy of sampler_track's deck that also saved top_gate). This is harmless for the thick-oxide switch. Before the switch was thick oxide, it was not: the followers also tied the gate to a plate sitting just above vss in the trials after the dip, which left the thin-oxide switch at Vgs = 0, and only two of the four lost codes came back.

sampler_track prints top_off_vgs_v, the Vgs of the off top-plate switches while a plate sits below vss (see Results).

VCM comes from two 65 kΩ rppd resistors on vref with a 2 pF cap_cmim decoupler. The top plates meet VCM only while tracking, 1.72 µs a frame, and must then sit within 25 mV of vref/2. With 33 kΩ against the 15.8 pF of top plates and the decoupler, the time constant is 0.58 µs at tt, so an error of 0.2 V (a top plate left anywhere by power-up, or a 50 mV step of the input common mode carried onto the plates) is below 5 mV at the end of the same tracking phase. The first divider of 2.6 MΩ halves needed about 14 frames for this, and the top plates followed the input's common mode and their own leakage (see the failure note on top plates sampled away from VCM). A bigger decoupler would only slow the recovery.

The divider runs only while top_on is high, through a 2u PMOS from vref (gate topb) and a 1u NMOS to vss (gate top_on), and the decoupler holds VCM in between. It draws 7.7 µA while on and 1.32 µW on average at tt (power_vcm_uw of conv_dc's deck), against 7.65 µW when it ran all the time. While converting, VCM droops by about 30 mV at ff_hot through the off devices on it, and the next tracking phase restores it. The halves were rhigh, which rises by about 45% from tt to ss_cold and left the first frame after power-up 36 mV low there. rppd moves by about 10% over the corners.

| Port | Direction | Function |
|---|---|---|
| vinp, vinn | input | Input, 0 to 1.0 V a side |
| top_p, top_n | inout | Top plates of the two banks |
| bp_p0..13, bp_n0..13 | inout | Bottom plates |
| samp | input | Bottom-plate switches on while high and samp_top, delayed by about 5 ns, is high (vdd logic) |
| samp_top | input | Top-plate switches and the VCM divider on while high (vdd logic) |
| vref | supply | VCM divider |
| vdd, vss | supply | |

## DAC driver

One dacdrv drives a capacitor pair with two clocked inverters on vref, one for each bank. Each is a stack of two PMOS from vref and two NMOS to vss. The outer devices take the bit (bitb for outp, bit for outn) and the inner ones, next to the plate, take the shared enable (enb_int for the PMOS, en_int for the NMOS). While the enable is low both stacks are off and the plates float for the sampler, and while it is high outp follows in and outn its complement. A disabled stack keeps its inner nodes at the rails, so it shares no charge with the plate when it turns on. The PMOS have their bulk on vref, and a gate high level of vdd only turns them harder off. The parameter `fingers` sets the stacks, one finger being two 1u NMOS and two 2u PMOS in series, as strong as one 0.5u NMOS and 1u PMOS inverter. The array uses 8 fingers for c13, 4 for c12, 2 for c11 and 1 for c10 to c0. A driver has sixteen transistors.

The controller changes en and a bit on the same clock edge, at the first trial (en and dac13 rise) and at the end of the conversion (en and every bit fall), so the drivers order them themselves. One dacdrv_enable (design/dacdrv_enable.sp) serves all fourteen drivers. It forms off = nand(en, en_late), where en_late trails en by two RC stages (50 kohm of rhigh into 20 fF, then a 0.13 um inverter), and drives en_int from off and enb_int from its complement. The enable lines turn the stacks off through wide devices (12u NMOS on en_int, 24u PMOS on enb_int) and on through narrow ones (2u and 4u). At turn-on the two cross mid-supply within 30 ps of each other at every corner, enb_int first (dacdrv_settle, t_on_en and t_on_enb). Each driver passes its bit through an inverter and one such RC stage before the data gates. At turn-on the enable therefore rises after the new bit has reached the data gates (1.09 ns at tt, 0.66 ns at ff_hot), and at turn-off it falls before the falling bit arrives (1.04 ns at tt, 0.50 ns at ff_hot, dacdrv_settle, schematic). The stages were long-channel inverters before, whose outputs swung 0.4 V past the rails (doc/failures/delay_stage_overshoot.md).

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
and the worst pair is now the bootstrap's own guard. Static power at tt was about 7.7 uW for the sampler, almost
all of it the VCM divider, and the resistors add none.

The sampler columns above are from the sampler with the thin-oxide 4u top-plate switch and the divider
running all the time. The present sampler (thick-oxide shorting switch, top_gate following a plate below
vss, switched rppd divider) gives the following with the same command. The current from vref is taken
while tracking, when the divider is on, and is 17% of the frame's average.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| track_tau_ns (across c13) | 5.99 | 15.57 | 6.16 | 20 |
| track_error_mv | 0.061 | 0.012 | 0.053 | |
| droop_mv | 95 | 80 | 148 | |
| max_terminal_v (V) | 1.215 | 1.205 | 1.325 | 1.32 (plan) |
| max_top, top-plate switches (V) | 1.135 | 1.205 | 1.202 | |
| top_p_min in the frame (V) | −0.270 | −0.261 | −0.215 | |
| top_off_vgs_v (mV) | −0.005 | −0.003 | −0.006 | |
| sampler current from vref while tracking (uA) | 7.72 | 7.02 | 8.43 | |

top_off_vgs_v is the Vgs of the off top-plate switches (top_gate less the lowest of top_p, top_n and VCM)
150 ns into the first trial of pass A and of pass B, where top_p sits below vss, the larger of the two. The
edges themselves are left out, because top_gate takes a few ns to catch a plate that falls by 0.5 V in a ns.
With the gate tied to vss while converting (the planted fault top_gate_vss, on a copy of the tree) it reads
+28.6 mV at ff_hot. The time constant at ss_cold is set by the thick-oxide shorting switch, whose
threshold is highest there.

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
en, as in the controller. The run starts from the operating point with every control low, as the
controller holds them in reset, and frame 0 tracks for 5.5 clocks from 1.5 periods, so it sees the top
plates and VCM wherever the operating point left them. With the divider off, VCM and top_gate then have no DC
path, and the operating point failed at ss_cold, so the deck puts 1e12 ohm from every node to ground
(`.option rshunt`, at most 1.3 pA a node). The last frame only tracks and samples.

The deck watches every MOS device of the sampler (85, thin and thick oxide) through B-sources that
hold its largest gate-drain, gate-source and drain-source voltage and its gate-to-bulk voltage. It
prints the largest pair (max_terminal_v) with its device, its moment and its frame, the largest of each
family (plate switches, their bootstraps, the top-plate bootstrap, the top-plate switches, the devices
that drive top_gate while converting, the divider's switches and the buffers), and max_bulk_v. The input range lets vinn reach −0.05 V (full scale at a 0.45 V common mode), and four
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

`signoff sim signoff/adc.toml sampler_frames --corner C` on commit a3e560b (schematic sampler, drivers
and comparator on the extracted array) gave the following with the present sampler (thick-oxide shorting
switch, top_gate following a plate below vss, switched rppd divider) and the clocked-inverter drivers.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| max_terminal_v, thin oxide (V) | 1.230 | 1.170 | 1.344 | 1.32 (plan) |
| device of max_terminal_v | xboot_top.xmpg_hold | xboot_top.xmpg_hold | xside_n.xboot.xmbottom | |
| moment (us) | 10.470, start of tracking, frame 1 | 10.470, start of tracking, frame 1 | 12.192, end of tracking, frame 1 | |
| max_switch_v, plate switches (V) | 1.168 | 1.145 | 1.314 | |
| max_boot_v, their bootstraps (V) | 1.217 | 1.130 | 1.344 | |
| max_top_boot_v (V) | 1.230 | 1.170 | 1.326 | |
| max_top_switch_v (V) | 1.162 | 1.089 | 1.238 | |
| max_top_off_v, devices that drive top_gate while converting (V) | 1.204 | 1.089 | 1.322 | |
| max_vcm_switch_v, divider switches (V) | 1.209 | 1.112 | 1.324 | |
| max_buffer_v, control logic (V) | 1.214 | 1.112 | 1.329 | |
| max_thick_oxide_v (V) | 1.441 | 1.374 | 1.439 | |
| max_input_logic_v, vdd logic against the input (V) | 1.273 | 1.170 | 1.386 | |
| input_min_v (V) | −0.063 | −0.069 | −0.057 | |
| max_bulk_v, gate to bulk (V) | 2.19 | 2.08 | 2.28 | |
| bottom_open_ns, bottom after top switches | 7.57 | 12.54 | 4.58 | |
| top_cm_f0, top_cm_f1, top_cm_f2 (V) | 0.4967, 0.4920, 0.5020 | 0.4652, 0.4862, 0.5056 | 0.4961, 0.4942, 0.5000 | |
| top_cm_error_mv | 8.0 | 34.8 | 5.8 | 25 (plan) |
| sampler_vref_ua, average over a frame | 1.40 | 1.32 | 1.52 | |

The thin-oxide figures are those of the same bench with frame 0 starting at half a period, as the
controller's old reset gave it, to within 0.7 mV, and the thick-oxide one is 7.6 mV higher at ff_hot.
The top plates' common mode in frame 0 is not: frame 0 now tracks 1.72 us
instead of 2.03 us, and at ss_cold it samples 34.8 mV below vref/2 against 23.6 mV before, over the plan's
25 mV (signoff/pending, first_frame_top_common_mode). The operating point leaves VCM and the top plates
near 0 V with the divider off, so this is frame 0 after a long reset. Frames 1 and 2 are within 14 mV.

The thick-oxide off stack (xtop_off_hv, see the open points) is printed apart as max_thick_oxide_v,
because its rating is far above 1.32 V. The previous sampler gave max_terminal_v of 1.228, 1.174 and
1.342 V.

The three attempts at this figure are recorded in the failure note on plate switches overstressed
at the start of tracking. With the five frames and no gate resistors, max_terminal_v was 1.351 V at
tt, 1.217 V at ss_cold and 1.515 V at ff_hot, in xs1 of side n at the start of tracking. The gate
resistors brought every plate switch within 1.32 V, and the top-plate shorting switch became the
worst pair (1.537, 1.458 and 1.541 V) at the first trial, where all fourteen drivers turned their
PMOS on about 0.1 ns before their NMOS and the c13 plates followed the top plates the wrong way.
The pre-driver drivers then enabled their NMOS first and their PMOS one gate later, from one
enable shared by all fourteen (see the failure note on DAC drivers pulling the wrong way at the
first trial), which brought the top-plate switches to 1.225 V or less at every corner. With the
clocked-inverter drivers they are at 1.162, 1.089 and 1.238 V (max_top_switch_v above). At
ff_hot, vdd is itself 1.32 V, and every device that holds the full supply reads 1.320 V plus 1 to
10 mV at its switching edges.

In the table the top plates sample within 6 mV of vref/2 in every frame at ff_hot and within 8 mV at
tt. At ss_cold frame 0 samples 34.8 mV low and the later ones within 14 mV. With rhigh halves, which
rise to about 94 kohm at ss_cold, frame 0 was 36 mV low with 2.03 us of tracking (see the failure note
on the first frame's common mode). The converter's decks ramp the supplies from 0 V, and there the
bottom plates rise from near 0 V to the input as frame 0 starts tracking and kick the top plates
towards VCM. conv_dc's settling frame sampled them 6.1, 7.2 and 3.8 mV low at tt, ss_cold and ff_hot.

The whole converter (`make cosim`, then `signoff sim signoff/adc.toml conv_dc --corner ff_hot
--at vdd=1.08`, schematic, before the gate resistors) converts −0.9 V to code 51 (ideal 51.2), and all eight inputs within
one code of ideal, with code_error_lsb 0.663 and 0.539 to 0.713 over its three mismatch samples.
With the first divider the same run gave 67. At tt (`signoff sim signoff/adc.toml conv_dc --corner
tt --samples 0`) code_error_lsb is 0.713, as before, and power is 23.0 uW against 16.3 uW with the
first divider (limit 50 uW). With the gate resistors, `signoff sim signoff/adc.toml conv_dc --corner tt
--samples 0 --schematic` gives the same codes, code_error_lsb 0.713, power 22.9 uW and top_cm_error_mv
8.4. conv_dc has not been run with them at the other corners or with mismatch.

### Whole converter near full scale

The codes below come from conv_dc's deck with its eight DC inputs replaced by +0.97 and −0.97 V, followed by −1.0 and +1.0 V (a scratch copy of the bench, not committed), on the present sampler and the extracted array. The ideal code is vin/(2 vref)·1024 + 512, so +0.97 V is 1008.6 and −0.97 V is 15.4. Each cell gives the codes of +0.97, −0.97, +1.0 and −1.0 V.

| Input common mode | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.45 V | 1009, 15, 1023, 0 | 1009, 15, 1023, 0 | 1008, 15, 1023, 0 |
| 0.50 V | 1009, 15, 1023, 0 | 1008, 15, 1023, 0 | 1008, 15, 1023, 0 |
| 0.55 V | 1009, 15, 1023, 0 | 1008, 15, 1023, 0 | 1008, 15, 1023, 0 |

The sampler with the thin-oxide switch and its gate at vss gave 1004, 16, 1018 and 1 at 0.55 V and ff_hot in the same deck. `signoff sim crossings/adc.toml conv_cm_high --corner ff_hot --samples 0` (codes read from the converter's deck, the model's decks not run) converts all eight DC inputs within one code of ideal, +0.88 V to 962 (ideal 962.6), −1.0 V to 0 and +1.0 V to 1023, with code_error_lsb 0.713 and top_cm_error_mv 1.82. conv_cm_low at ff_hot (0.45 V) gives the same full-scale codes, code_error_lsb 0.713, top_cm_error_mv 1.84 and model_diff_lsb 1. conv_cm_high at tt gives 1023 and 0 at ±1.0 V, code_error_lsb 0.798 and top_cm_error_mv 2.69. At ss_cold conv_cm_high stopped at 25.9 µs with ngspice's timestep too small (see the open points).

With the controller of these runs, whose frame 0 tracked for 8.5 clocks from the first falling edge, the top plates' common mode at the sampling instant of frame 0, the frame that starts at power-up (reset released at 2.75 clock periods after a 100 ns supply ramp), was within 4.9 mV of vref/2 in all of these runs (0.4951 V at ss_cold and 0.45 V, the worst), and within 3.1 mV in every later frame (top_cm_error_mv). The divider draws 1.32 µW at tt, 1.21 µW at ss_cold and 1.45 µW at ff_hot (power_vcm_uw).

## Open points

max_terminal_v in sampler_frames covers the thin-oxide devices, and the thick-oxide ones are printed apart as max_thick_oxide_v, because their rating is far above the plan's 1.32 V. The thin-oxide pairs are within 1.32 V at tt and ss_cold (1.230 and 1.170 V) and over it at ff_hot (1.344 V), and two cases are left there, none of them in the plate switches at the start of tracking or in the top-plate switches at the first trial any more.

The first is the input range. With the input common mode at 0.45 V, vinn reaches −0.05 V at full scale, and the four bootstrap devices that hold vdd logic against the input see vdd less the input, 1.386 V at ff_hot and 1.273 V at tt (max_input_logic_v). This is inherent in a bootstrap run from vdd logic with an input that may go below vss. Stacking every such device and limiting the gate drive of those that turn on against the input would remove it, at the cost of four more devices a bootstrap and new transients to check. It is not done.

The second is the supply. At ff_hot vdd is 1.32 V, and every inverter and every bootstrap device that holds the full supply reads 1.320 V plus 1 to 10 mV at its switching edges (max_buffer_v 1.329 V). The limit leaves no room for these edges at the top of the supply range. The largest of the sampler's own pairs at ff_hot, xmbottom of side n at 1.339 V, comes from the input range too. boost now carries only the bootstrap's own gates, so it sits 1.31 V above the input while tracking at ff_hot. When tracking ends in frame 1, xmcharge_n pulls the capacitor's bottom plate from the input at −0.05 V up to vss while xmtop still connects the capacitor to boost, and boost rises by the same 50 mV for about 0.5 ns. With the input at or above vss this edge can only lower boost.

The frame after power-up no longer stresses the top-plate switches. On a two-frame deck at ff_hot that starts with the five-frame bench's first frame (−1 V at 0.5 V), no top-plate switch pair is over 1.24 V, where the five-frame run gave 1.40 V.

The pairs with the bulk are not held to 1.32 V. A bootstrapped NMOS in the shared p-substrate has its gate at vin + vdd (2.2 V at ff_hot) while on, across an inverted channel, and the guard NMOS drain junction sees the same voltage. Holding those pairs too would need an isolated p-well, which is outside the device set used here.

The off stack that pulls top_gate to vss (xtop_off_hv over xtop_off) sees the boosted gate, about 1.43 V at ff_hot and 1.44 V at tt, from drain to source for about a ns after samp_top falls (sampler_frames, max_top_off_v), because xtop_off turns on with topb while top_gate still sits at VCM + vdd. The device is thick oxide, so this is within its rating, though over the thin-oxide 1.32 V. Turning xtop_off on about 3 ns later, once the resistor and xtop_iso have taken top_gate down to VCM plus a threshold, would remove it. No signal of the sampler rises there yet, and it is not done.

conv_cm_high at ss_cold stopped at 25.9 µs with ngspice's timestep too small, where the two nodes that now float at −40 C while converting (top_gate and VCM) are held only by femtoamps. The converter's decks now put 1 Tohm from every node to vss and ramp the supplies in 5 ns pieces, and conv_dc, conv_fs and conv_cal run through at ss_cold (doc/failures/conv_fs_cold_power_up.md). A weak DC path on one of the two nodes in the circuit itself has not been tried.

The followers tie top_gate to a plate only when the other plate is a thick-oxide threshold above it (about 0.55 V at ff_hot). The plates go below vss only near full scale, where they are about 1 V apart, so this has not mattered in any run. While both plates sit near VCM the followers still lift top_gate slowly, to about 0.28 V at ff_hot by the end of a conversion. With the planted fault top_gate_vss (the gate back at vss while converting), conv_cm_high at ff_hot gives the same codes, because the thick-oxide switch alone keeps the charge at that corner, so the fault is aimed at sampler_track's top_off_vgs_v.
