# Comparator

The comparator (design/comparator.sp) is a preamplifier (design/preamp.sp) followed by a
StrongARM latch with an SR latch (design/latch.sp). comp goes high when top_p is above top_n at
the strobe, and it holds the decision through the latch's reset phase, so the controller can
capture it on the falling clock edge. The preamplifier draws its tail current only while the
latch is in reset or still deciding, which the latch signals on its own output active, so the
controller needs no extra signal.

The file holds two subcircuits. comparator_split has separate supply pins for the preamplifier
and the latch (vdd_preamp, vdd_latch), and the analog top (design/sar_afe.sp) uses it so that a
converter run can meter each. comparator has one supply and a vref pin that nothing inside uses,
and it serves the block benches and the sampler's benches.

## Preamplifier

An NMOS pair (32u/2u, eight fingers a side) with rhigh loads sits on a tail mirrored 10:1 from a
bias branch. About 0.45 uA flows in that branch from vdd through twenty units of the load
resistor into a diode-connected NMOS (1u/2u). Each load is two units (about 270 kohm at tt), so
the drop across a load is half of (vdd - Vgs) at every resistor corner, about 0.47 V at tt. A
switch NMOS (2u/0.13u) between the mirror's drain and the pair's sources turns the tail on and
off, with its gate on the latch's active output.

```
 vdd ──┬──────────────┬───────────────┐
     20 x R         2 x R           2 x R
       │              │ outn          │ outp      6 um cap_cmim from each output to vss
 bias ─┤         inp ─┤ 32u/2u   inn ─┤ 32u/2u
  diode 1u/2u         └───── tail ────┘
       │                      │
       │            active ─ 2u/0.13u switch
       │                      │ sink
       │             bias ─ 10 x 1u/2u (10x)
 vss ──┴──────────────────────┴──────
```

The bias hangs on vdd and not on vref on purpose. With the drop fixed by vref, the outputs moved
one for one with the supply and the pair went into triode at ff, 1.08 V and 105 C (see the
failure note "Preamplifier pair in triode at ff, 1.08 V and 105 C"). Now the outputs follow vdd
at about 0.5 V/V.

The pair and the mirror run at the same current densities as in the earlier always-on
preamplifier, which drew twice the tail current from a 64 um pair. Halving the current and the
pair's width together keeps gm/Id and every Vgs, and doubling the loads keeps the gain. The
diode must keep that density too, because a diode with a lower Vgs makes a larger drop and
pushes the pair out of saturation at the top of the common-mode range (see the failure note
"Preamplifier gain lost at ff, 1.08 V and 105 C after halving its current"). The tail switch
sits at the mirror's drain, where only its overlap couples to the bias node. A switch at the
mirror's source would kick the bias node through the mirror's whole gate capacitance at every
turn-on. The switch drops 1 mV at ss_cold and 8 mV at ff, 1.08 V and 0.58 V in, where the tail
has headroom to spare.

The band-limit capacitors stayed at 6 um squares. With the doubled loads and the smaller
drains, the pole fell from 16.2 to 9.5 MHz at tt, and it is 5.7 MHz at ss_cold and 17.2 MHz at
ff_hot (the -3 dB points of comp_noise's gain sweeps at 0.5 V). It still bounds the noise
bandwidth by a capacitor rather than by the latch.

## Enable and timing

The controller changes the DAC on the falling edge of clk, which is also where comp_clk falls
and the latch resets. The latch's NOR of its two buffered nodes (snb, spb) is high in reset, so
the preamplifier turns on together with the DAC step and has the whole low half of the clock
(156 ns at 3.2 MHz) to settle before the next strobe. During evaluation sn and sp first fall
together, and active falls only when one of them crosses the inverter's threshold, 0.6 ns
after the strobe at tt and 1.0 ns at ss_cold. The tail then stays off for the rest of the high
phase. comp_clk stays low for the six sampling clocks of a frame, so the preamplifier is on for
19 of the 32 clocks (59%).

| Event | Edge | Preamplifier |
|---|---|---|
| DAC bits change, latch resets | falling edge of clk | turns on |
| Strobe | rising edge of comp_clk | on, settled |
| Decision, active falls | about 1 ns after the strobe | turns off |
| Sampling clocks 0 to 5 | comp_clk low | on |

With the tail off, both outputs rise to vdd through the loads, so every turn-on starts from a
zero difference and the preamplifier keeps no memory of the last residue. Its output difference
then grows as G Vin (1 - exp(-t/tau)), which has the sign of the present input at any instant.
Note that the gain seen at the strobe is a little under its settled value when the input changes
late. In the comp bench, whose input steps come 100 ns before the strobe, it is 9.0 to 9.6 at
ss_cold against 10.0 to 10.3 settled.

These side effects were checked in scratch decks of the comp bench (not committed):

- Common mode at the latch. At the strobe the outputs sit within 2 mV of their .op values at
  tt and ss_cold (0.730 and 0.739 V at 0.5 V in), since the latch is in reset for the whole
  settling.
- Kick back into the top plates. With the inputs held on 8 pF through 10 Gohm at tt, the top
  plates' common mode rises by 1.24 mV and their difference by 14 uV while the tail is off, and
  both return to within 10 uV at the next turn-on. The preamplifier is on at the sampling
  instant and at every strobe, so the held charge sees the same gate state at both and the kick
  adds no error to a decision.
- Offset from unequal settling. With one load 1% high at ss_cold, the output difference at the
  strobe is 74 uV from its settled value, 7 uV at the input.
- Threshold. A staircase of 50 uV steps at 0.5 V in, up and then down, puts the threshold
  between 0 and +50 uV going up and between -50 and 0 uV going down at tt, the same for the
  always-on preamplifier.

The pair's gate is half as large as before, so the top plates carry less fixed capacitance and
swing further. In conv_dc at tt the top plates reach -0.157 V and 0.966 V, against -0.1345 V and
0.950 V with the always-on preamplifier. This matters where a top plate dips below vss at ff_hot
(the pending item top_plate_junction_full_scale). The crossing run conv_cm_high at ff_hot
(`signoff sim crossings/adc.toml conv_cm_high --corner ff_hot --samples 0`) takes the lowest
plate to -0.214 V against -0.187 V, and its eleven codes, -1.0 V at 0 and +1.0 V at 1023 among
them, are the same with both preamplifiers.

## Latch

The StrongARM latch has its own two-inverter clock buffer and evaluates while clk is high. Each
of its regenerating nodes drives an inverter, and the inverters set and reset a NOR SR latch.
The inverters give both nodes the same load whatever the SR latch holds (see the
failure note "Latch held its old decision at ff_hot"). The enable's NOR has its PMOS stack
split in two with the order swapped, so snb and spb carry the same load.

## Power

At tt the preamplifier draws 3.94 uA while on and 0.45 uA (its bias branch) while off, from
1.2 V. In the converter that averages to 3.12 uW. The always-on preamplifier drew 8.4 uA, and
the same converter with it drew 7.34 uW more in all. conv_dc meters every supply pin of the
analog top through its own 0 V source from the bench's one supply and one reference, and prints
one figure a block, averaged over the same eight frames as power_uw.

| Figure | Supply pins | tt (uW) | ss_cold (uW) | ff_hot (uW) |
|---|---|---|---|---|
| power_sampler_uw | vdd_sampler | 0.056 | 0.040 | 0.298 |
| power_drivers_uw | vdd_drivers, vref_drivers | 3.763 | 3.884 | 4.690 |
| power_vcm_uw | vref_vcm | 1.323 | 1.214 | 1.449 |
| power_preamp_uw | vdd_preamp | 3.118 | 1.447 | 6.791 |
| power_latch_uw | vdd_latch | 0.327 | 0.250 | 0.527 |
| power_uw | all | 8.587 | 6.834 | 13.755 |
| power_static_uw | all, quiet stretches only | 4.724 | 2.162 | 11.733 |

The drivers take 3.452 uW of theirs from vref and 0.311 uW from vdd at tt. power_static_uw is the
mean power over the stretch from 30 ns to 5 ns before every strobe in the window, where the array
has settled, the latch is in reset and the preamplifier is on. It is what the converter would
draw with the clock stopped low in a conversion. The sum of the blocks must equal power_uw within
0.1%, or conv_dc stops, so a pin that misses its meter cannot go unnoticed.

These figures come from `signoff sim signoff/adc.toml conv_dc --corner CORNER --samples 0`
(extracted array, schematic blocks), with the sampler's VCM divider of two rppd halves as it
stood in the same tree. The same tree with the always-on preamplifier gave 15.922 uW at tt.
The codes at tt and ss_cold are the same in both (51, 204, 332, 461, 589, 717, 845 and 963 for
-0.9 to +0.88 V at tt, code_error_lsb 0.798). At ff_hot the -0.6 V input, whose ideal code is
204.8, converts to 204 instead of 205, and code_error_lsb stays at 0.713. The model follows the
transistors there, and model_diff_lsb is 1, 0 and 1 at tt, ss_cold and ff_hot.

## Results

All figures are from the schematic with estimated wire loads. The sign-off corners come from
`signoff sim signoff/adc.toml comp --corner CORNER --samples 0` and the same for comp_noise,
which also run the rows at 1.08 V. The crossed corners come from
`signoff sim crossings/adc.toml BENCH --corner CORNER --samples 0`, the runs of `make crossings`.

| Corner | t_decide_ns | noise_uv_rms (worst common mode) | Gain at 0.40, 0.5 and 0.58 V | Latch input common mode at 0.5 V |
|---|---|---|---|---|
| tt | 0.680 | 116.2 (0.40 V) | 9.83, 9.74, 9.58 | 0.730 V |
| tt at 1.08 V | 0.897 | 120.9 (0.40 V) | 8.81, 8.76, 8.64 | 0.666 V |
| ss_cold | 1.151 | 91.8 (0.40 V) | 10.04, 10.29, 10.34 | 0.739 V |
| ff_hot | 0.472 | 166.3 (0.58 V) | 8.62, 8.40, 8.18 | 0.731 V |
| ff_hot at 1.08 V (ff_hot_low) | 0.678 | 178.0 (0.58 V) | 7.21, 7.07, 6.83 | 0.604 V |
| ss_cold_fastpass | 1.140 | 101.3 (0.40 V) | 9.53, 9.73, 9.78 | 0.751 V |
| ff_hot_slowpass | 0.481 | 147.3 (0.58 V) | 9.26, 8.95, 8.69 | 0.691 V |
| ff_hot_slowpass at 1.08 V | 0.711 | 195.8 (0.58 V) | 7.74, 7.57, 5.55 | 0.568 V |

The limits are 20 ns and 300 uV, and both hold everywhere above. The always-on preamplifier gave
86.4 uV at ss_cold, 111.2 uV at tt, 161.9 uV at ff_hot and 174.9 uV at ff_hot_low, so the noise
rose by 3 to 6 uV. At tt and 0.5 V the preamplifier's share went from 82.3 to 87.2 uV and the
latch's from 73.5 to 75.4 uV. The latch's share grew because the outputs sit about 10 mV higher,
where the latch pair's gm/Id is lower.

comp strobes at -1 mV, then at +1 and -1 mV at each of 0.40, 0.5 and 0.58 V of common mode, and
measures every decision that moves the output. The decision time runs from the strobe's 50%
point to the output crossing vdd/2.

comp_noise holds the clock low, so the latch is in reset and the preamplifier is enabled and
linear. It integrates the preamplifier's output noise from 10 Hz to 10 GHz and divides it by the
midband gain, at each of the three common modes, and reports the worst. The latch's own noise is
an estimate, not a simulation: the input pair's thermal noise integrated over the time its
current needs to move about 4.8 fC, with gm/Id taken from a replica of the pair at the
preamplifier's output common mode. At tt and 0.5 V that gives 87.2 uV from the preamplifier and
75.4 uV from the latch at the comparator input. ngspice has no periodic noise analysis, so the
figure is an estimate from .noise. A preamplifier that starts from zero difference at every
turn-on holds less noise at the strobe than its stationary .noise, so the estimate errs high.

The plan's noise budget of 150 uV is not met at ff_hot (166.3 uV), at ff_hot_low (178.0 uV) or at
ff_hot_slowpass with 1.08 V (195.8 uV), where the latch's share is 116 to 139 uV. With ff
transistors, slow resistors and 1.08 V, the outputs sit at 0.552 V for a 0.58 V input, the pair
is at the edge of saturation, and the gain there is 5.55, under the plan's 6 (5.02 before). The
gain at 0.5 V is at least 7 at every corner that was run.

Not run with this preamplifier: the mismatch samples, conv_cm_low, conv_cm_high at ss_cold,
conv_dc_low_supply, conv_cal, the model benches, and the sampler's benches that load the top
plates with the comparator (sampler_track, sampler_frames).
