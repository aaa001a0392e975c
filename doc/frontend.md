# Sampler and DAC drivers

## Sampler

The sampler (design/sampler.sp) samples on the bottom plates. While samp and samp_top are high, one bootstrapped NMOS per plate ties every bottom plate of a bank to its input, and the top plates sit at VCM. samp_top falls first and fixes the charge on the floating top plates. Half a clock later samp falls and the DAC drivers take over the bottom plates, so the charge injected by the bottom-plate switches never reaches the top plates.

Each side has one bootstrap circuit (subcircuit `bootstrap`). While samp is low its 0.8 pF capacitor is charged to vdd and the switch gate is held at vss. While samp is high the capacitor is placed between the input and the gate, so every plate switch sees Vgs close to vdd whatever the input. The capacitor is sized against about 60 fF of gate, junction and wiring load on the gate node, and the gate drive falls directly with it. By charge sharing, a capacitor ten times smaller would leave about 0.7 V of drive at tt and a strongly input-dependent on-resistance (an estimate, not simulated).

The plate switches are scaled with their plates so that every plate has about the same switch time constant (0.7 ns at tt from the sizing table). c13 gets 4u, c12 to c8 scale their width down, and below the minimum width c7 to c0 grow their length instead, up to 0.5u.

The top plates are shorted together by a 4u NMOS, which carries the differential tracking current, and tied to VCM by two 1u NMOS, which only set the common mode. Their gate is boosted to VCM + vdd by a second bootstrap referenced to VCM, because a plain vdd gate leaves only 0.58 V of drive at ss_cold. VCM comes from two 2.6 MΩ rhigh resistors on vref (0.19 µA at tt) with a 2 pF cap_cmim decoupler.

| Port | Direction | Function |
|---|---|---|
| vinp, vinn | input | Input, 0 to 1.0 V a side |
| top_p, top_n | inout | Top plates of the two banks |
| bp_p0..13, bp_n0..13 | inout | Bottom plates |
| samp | input | Bottom-plate switches on while high (vdd logic) |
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
signoff/adc.toml sampler_track --corner C` and the same for dacdrv_settle, at each corner.
sampler_track steps the input by 100 mV differential to full scale (1.0 V and 0 V) during
tracking, through 1 kohm a side, and then runs one full-scale frame with fourteen drivers, the
project's array (design/cdac.sp) and the comparator as the load. dacdrv_settle loads the c13
driver with the array, whose other bottom plates are held low as their drivers would hold them.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| track_tau_ns (across c13) | 9.08 | 10.62 | 7.97 | 20 |
| max_terminal_v, gate, drain and source pairs (V) | 1.231 | 1.154 | 1.350 | 1.32 (plan) |
| max_bulk_v, switch gate to vss (V) | 2.13 | 2.02 | 2.22 | |
| droop_mv, vdd less the switch Vgs at the end of tracking | 74 | 63 | 121 | |
| top_p_min in the frame (V) | -0.203 | -0.152 | -0.171 | |
| settle_ns, c13 driver to 0.5 mV | 6.49 | 8.42 | 4.77 | 100 |
| sampler static current from vdd (uA) | 0.0005 | 0.00003 | 0.057 | |
| sampler static current from vref (uA) | 0.189 | 0.131 | 0.305 | |
| c13 driver static current from vdd (nA) | 0.70 | 0.23 | 54 | |
| c13 driver static current from vref (nA) | 0.13 | 0.01 | 12 | |

Static power at tt is about 0.19 uW for the sampler, almost all of it the VCM divider, and well
under 0.1 uW for the fourteen drivers.

## Open points

At ff_hot the largest gate, drain or source pair reaches 1.350 V, 30 mV over the plan's limit, and it stays in signoff/pending. vdd itself is 1.32 V there, and the overshoot comes from the bootstrap's switching edges coupling onto nodes that already sit a full vdd apart.

The pairs with the bulk are not held to 1.32 V. A bootstrapped NMOS in the shared p-substrate has its gate at vin + vdd (2.2 V at ff_hot) while on, across an inverted channel, and the guard NMOS drain junction sees the same voltage. Holding those pairs too would need an isolated p-well, which is outside the device set used here.

The off current of the top-plate switches is the main leakage risk at ff_hot, about 2 nA/µm with Vgs at 0 and 19 nA/µm while a top plate is 85 mV below vss, so they are kept at 4u and 1u. The frame dips to −0.16 V for a few ns when the drivers first turn on, because the small drivers pull their plates to vss before the c13 driver lifts its plate to vref.
