# Sampler and DAC drivers

## Sampler

The sampler (design/sampler.sp) samples on the bottom plates. While samp and samp_top are high, one bootstrapped NMOS per plate ties every bottom plate of a bank to its input, and the top plates sit at VCM. samp_top falls first and fixes the charge on the floating top plates. The bottom-plate switches follow samp and a copy of samp_top delayed by about 5 ns (a 260 kohm rhigh resistor into 25 fF between two inverters), so they open just after the top-plate switches and about 150 ns before samp falls and the DAC drivers take over. The charge they inject therefore never reaches the top plates, and the drivers never pull a plate through a switch whose gate is still boosted. At the start of tracking the same delay lets the drivers release the plates before the switches close.

Each side has one bootstrap circuit (subcircuit `bootstrap`). While samp is low its 0.8 pF capacitor is charged to vdd and the switch gate is held at vss. While samp is high the capacitor is placed between the input and the gate, so every plate switch sees Vgs close to vdd whatever the input. The capacitor is sized against about 60 fF of gate, junction and wiring load on the gate node, and the gate drive falls directly with it. By charge sharing, a capacitor ten times smaller would leave about 0.7 V of drive at tt and a strongly input-dependent on-resistance (an estimate, not simulated).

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

One dacdrv drives a capacitor pair. Its pre-drivers run on vdd and form nand(in, en) for each PMOS gate and nor(in, not en) for each NMOS gate, so both final devices are off while en is low. The final inverters run between vref and vss and drive outp to vref when in is high, outn to the complement. The final PMOS has its source and bulk on vref, and a gate high level of vdd only turns it harder off. The parameter `fingers` sets the final stage, one finger being a 0.5u NMOS and a 1u PMOS. The array uses 8 fingers for c13, 4 for c12, 2 for c11 and 1 for c10 to c0.

| Port | Direction | Function |
|---|---|---|
| in | input | Bit, vdd logic |
| en | input | Drivers on while high, high impedance while low |
| outp, outn | output | Bottom plates of the p and n banks |
| vref | supply | Final stage rail |
| vdd, vss | supply | |

## Results

These figures are from the schematic with estimated wire loads, from `signoff sim
signoff/adc.toml sampler_track --corner C` and the same for dacdrv_settle and sampler_frames, at
each corner. sampler_track steps the input by 100 mV differential to full scale (1.0 V and 0 V)
during tracking, through 1 kohm a side, and then runs one full-scale frame with fourteen drivers,
the project's array (design/cdac.sp) and the comparator as the load. dacdrv_settle loads the c13
driver with the array, whose other bottom plates are held low as their drivers would hold them.
The sampler_track column "before" is the sampler with the 2.6 Mohm divider and samp alone on the
bottom-plate switches.

| Figure | tt | ss_cold | ff_hot | tt before | ss_cold before | ff_hot before | Limit |
|---|---|---|---|---|---|---|---|
| track_tau_ns (across c13) | 9.51 | 11.01 | 8.64 | 9.08 | 10.62 | 7.97 | 20 |
| track_error_mv | 0.001 | 0.003 | 0.048 | 0.001 | 0.001 | 0.049 | |
| droop_mv, vdd less the switch Vgs at the end of tracking | 74 | 62 | 121 | 74 | 63 | 121 | |
| max_terminal_v, the pairs that sampler_track watches (V) | 1.233 | 1.133 | 1.357 | 1.231 | 1.154 | 1.350 | 1.32 (plan) |
| max_bulk_v, switch gate to vss (V) | 2.13 | 2.02 | 2.22 | 2.13 | 2.02 | 2.22 | |
| top_p_min in the frame (V) | -0.235 | -0.170 | -0.215 | -0.203 | -0.152 | -0.171 | |
| sampler static current from vref (uA) | 7.65 | 5.29 | 12.27 | 0.189 | 0.131 | 0.305 | |
| sampler static current from vdd (uA) | 0.0007 | 0.00004 | 0.082 | 0.0005 | 0.00003 | 0.057 | |
| settle_ns, c13 driver to 0.5 mV | 6.49 | 8.42 | 4.77 | | | | 100 |
| c13 driver static current from vdd (nA) | 0.70 | 0.23 | 54 | | | | |
| c13 driver static current from vref (nA) | 0.13 | 0.01 | 12 | | | | |

The stiffer VCM holds the top plates' common mode while the input steps, so the plates dip a
little further below vss on the first trial (top_p_min). Static power at tt is now about 7.7 uW
for the sampler, almost all of it the VCM divider.

### Terminal stress and top-plate common mode

sampler_frames (benches/sampler_frames.sp, written by benches/sampler_frames.py from
design/sampler.sp) runs the sampler with the drivers, the array and a strobed comparator over
five frames, with every control from a source as the controller drives it after reset. The inputs
are −1 V at a 0.5 V common mode, +1 V at 0.55 V, −1 V at 0.55 V, +1 V at 0.45 V and −1 V at 0.5 V,
each changed during the previous frame's pass B, so every start of tracking finds the plates where
pass B left them (one bank at vss, the other at vref) and the input already on the other side.
At the falling edge of 31 every dac bit drops with en, as in the controller. The run starts from
the operating point with every control low, so frame 0 sees the top plates wherever power-up left
them.

The deck watches every MOS device of the sampler (78 after the changes below) through B-sources
that hold its largest gate-drain, gate-source and drain-source voltage and its gate-to-bulk
voltage. It prints the largest pair (max_terminal_v) with its device, its moment and its frame,
the largest of each family (plate switches, their bootstraps, the top-plate bootstrap, the
top-plate switches and the buffers), and max_bulk_v. It reads the top plates' common mode 0.2 ns
before the bottom-plate switches start to open, which is after the top-plate switches have opened,
and prints it for each frame with the worst error against vref/2 (top_cm_error_mv). After a change
to design/sampler.sp, run `python3 benches/sampler_frames.py` and commit the deck; a test fails on
a stale deck.

`signoff sim signoff/adc.toml sampler_frames --corner C` gave the following, and the last column
adds `--corner ff_hot --at vdd=1.08`.

| Figure | tt | ss_cold | ff_hot | ff, 1.08 V, 105 C | Limit |
|---|---|---|---|---|---|
| max_terminal_v (V) | 1.351 | 1.217 | 1.515 | 1.246 | 1.32 (plan) |
| device of max_terminal_v | xside_n.xs1 | xside_n.xboot.xmg_pull | xside_n.xs1 | xside_n.xs1 | |
| max_terminal_us, frame 3 at tracking start + | 7.2 ns | 12 ns | 4.4 ns | 4.7 ns | |
| max_switch_v, plate switches (V) | 1.351 | 1.175 | 1.515 | 1.246 | |
| max_boot_v, their bootstraps (V) | 1.294 | 1.217 | 1.378 | 1.136 | |
| max_top_boot_v (V) | 1.230 | 1.166 | 1.335 | 1.092 | |
| max_top_switch_v (V) | 1.165 | 1.129 | 1.401 | 1.115 | |
| max_buffer_v, control logic (V) | 1.213 | 1.114 | 1.336 | 1.095 | |
| max_bulk_v, gate to bulk (V) | 2.18 | 2.07 | 2.28 | 2.05 | |
| top_cm_f0, first frame after power-up (V) | 0.5092 | 0.4604 | 0.4995 | 0.4994 | |
| top_cm_f1 to top_cm_f4 (V) | 0.4950 to 0.5026 | 0.4862 to 0.5047 | 0.4993 to 0.5000 | 0.4993 to 0.4999 | |
| top_cm_error_mv, worst frame | 9.2 | 39.6 (frame 0), 13.8 from frame 1 | 0.66 | 0.71 | 25 |
| bottom_open_ns, bottom after top switches | 7.5 | 12.4 | 4.6 | 4.8 | |
| sampler current from vref (uA) | 7.72 | 5.37 | 12.35 | 12.35 | |

Before the changes, the same bench at ff_hot gave max_terminal_v = 1.731 V (xs0 of side n at the
falling edge of 5) and top plates that followed the input's common mode (0.460 to 0.568 V,
top_cm_error_mv 68, read then 100 ns after rising edge 5).

The top plates now sample within 1 mV of vref/2 in every frame at ff_hot and at ff, 1.08 V and
105 C, and within 10 mV at tt. At ss_cold the divider is slower (about 93 kohm a half at −40 C),
and the first frame after power-up samples 40 mV low. From the second frame on it is within 14 mV,
so the datasheet should say that the first conversion after power-up is not valid at −40 C.

The whole converter (`make cosim`, then `signoff sim signoff/adc.toml conv_dc --corner ff_hot
--at vdd=1.08`, schematic) converts −0.9 V to code 51 (ideal 51.2), and all eight inputs within
one code of ideal, with code_error_lsb 0.663 and 0.539 to 0.713 over its three mismatch samples.
With the first divider the same run gave 67. At tt (`signoff sim signoff/adc.toml conv_dc --corner
tt --samples 0`) code_error_lsb is 0.713, as before, and power is 23.0 uW against 16.3 uW with the
first divider (limit 50 uW).

## Open points

The largest gate, drain or source pair in sampler_frames is still over the plan's 1.32 V at tt and ff_hot. It sits in the plate switches of c0 and c1, about 4.5 ns (ff_hot) to 7 ns (tt) after the start of tracking, when the bottom-plate switches close onto plates that pass B left on the far side of the input. The big plates pull the shared input node, and with it the boosted gate, towards their own level within a fraction of a ns, while the small plates lag behind their long-channel switches. The worst case is c1 of side n when the input steps from −1 V at 0.55 V to +1 V at 0.45 V (1.515 V at ff_hot, 1.351 V at tt). The next step is to slow the boosted gate's rise, with a resistor between the bootstrap's PMOS and the switch gates and a separate fast node for the devices that must turn off at once (xmcharge_p, xmbottom, xmpg_hold), so that the plates settle on the input before the gate is boosted. It is not built yet.

Two more cases stay over 1.32 V at ff_hot. In frame 0, the top plates start from the operating point of a power-up with every control low, and the top-plate switches see 1.40 V when their gate is first boosted. With the input common mode at 0.45 V, vinn reaches −0.05 V, and every bootstrap device that is driven by vdd logic and touches the input node sees vdd − vin, 1.378 V at 1.32 V (xmbottom_start, xmpg_start, xmpg_off, xmg_pull).

The pairs with the bulk are not held to 1.32 V. A bootstrapped NMOS in the shared p-substrate has its gate at vin + vdd (2.2 V at ff_hot) while on, across an inverted channel, and the guard NMOS drain junction sees the same voltage. Holding those pairs too would need an isolated p-well, which is outside the device set used here.

The off current of the top-plate switches is the main leakage risk at ff_hot, about 2 nA/µm with Vgs at 0 and 19 nA/µm while a top plate is 85 mV below vss, so they are kept at 4u and 1u. The frame dips to −0.21 V at ff_hot for a few ns when the drivers first turn on, because the small drivers pull their plates to vss before the c13 driver lifts its plate to vref.
