# Comparator

The comparator (design/comparator.sp) is a continuous-time preamplifier (design/preamp.sp)
followed by a StrongARM latch with an SR latch (design/latch.sp). comp goes high when top_p is
above top_n at the strobe, and it holds the decision through the latch's reset phase, so the
controller can capture it on the falling clock edge.

## Preamplifier

An NMOS pair (64u/2u, sixteen fingers a side) with rhigh loads sits on a tail mirrored 5:1 from a bias branch. About 1.4 uA flows in that branch from vdd through five units of the load resistor into a diode-connected NMOS (4u/2u). Each load is one unit (about 130 kohm at tt), so the drop across a load is half of (vdd - Vgs) at every resistor corner, about 0.48 V at tt. The bias needs no start-up circuit, since the diode and the resistor string have one operating point.

```
 vdd ──┬──────────────┬───────────────┐
     5 x R         R (load)        R (load)
       │              │ outn          │ outp      6 um cap_cmim from each output to vss
 bias ─┤         inp ─┤ 64u/2u   inn ─┤ 64u/2u
  diode 4u/2u         └───── tail ────┘
       │                      │
       │             bias ─ 20u/2u (5x)
 vss ──┴──────────────────────┴──────
```

The bias hangs on vdd and not on vref on purpose. With the drop fixed by vref, the outputs moved one for one with the supply and fell to 0.35 V at ff, 1.08 V and 105 C, where the pair went into triode at a 0.58 V input (see doc/failures/preamp_low_supply_headroom.md). Now the outputs follow vdd at about 0.5 V/V, from 0.58 V at that corner (0.58 V in) to 0.76 V at ss_cold with fast resistors (0.42 V in). The preamplifier draws nothing from vref, and the vref pin is kept only because the comparator's interface carries it.

The mirror and the pair use L = 2 um. The mirror ratio then stays between 4.6 and 5.6 while the tail's drain moves from 0.14 V (ss_cold, 0.42 V in) to 0.44 V (ff, slow resistors, 0.58 V in). The long pair has an intrinsic gain of 34 at tt and still 18.6 at 0.58 V in, ff, 1.08 V and 105 C, where the pair has 0.155 V across it against a saturation voltage of 0.140 V. Its width keeps it in weak inversion (gm/Id of 29 at tt and 21 at ff and 105 C). A 6 um square cap_cmim on each output, with the pair's drains and about 10 fF of latch input, sets the pole near 16 MHz at tt and near 10 MHz at ss_cold, which bounds the noise bandwidth by a capacitor and not by the latch. These operating points and poles come from a scratch .op and .ac deck of the preamplifier alone with 10 fF loads, which is not committed. No committed bench prints them.

## Latch

The StrongARM latch has its own two-inverter clock buffer and evaluates while clk is high. Each
of its regenerating nodes drives an inverter, and the inverters set and reset a NOR SR latch.
The inverters give both nodes the same load whatever the SR latch holds (see
doc/failures/latch_sr_hysteresis.md).

## Results

All figures are from the schematic with estimated wire loads. The sign-off corners come from `signoff sim signoff/adc.toml comp --corner CORNER --samples 0` and the same for comp_noise, with `--at vdd=1.08` for ff at 1.08 V. The crossed corners come from `make build/crossings/BENCH@CORNER.log`.

| Corner | t_decide_ns | noise_uv_rms (worst common mode) | Gain at the lowest common mode, 0.5 and 0.58 V | Latch input common mode at 0.5 V |
|---|---|---|---|---|
| tt | 0.653 | 111.2 (0.40 V) | 9.93, 9.85, 9.67 | 0.719 V |
| ss_cold | 1.110 | 86.4 (0.40 V) | 10.26, 10.51, 10.56 | 0.727 V |
| ff_hot | 0.454 | 161.9 (0.58 V) | 8.66, 8.44, 8.22 | 0.723 V |
| ff_hot at 1.08 V (ff_hot_low) | 0.652 | 174.9 (0.58 V) | 7.26, 7.13, 6.79 | 0.596 V |
| ss_cold_fastpass | 1.100 | 94.6 (0.42 V) | 9.78, 9.94, 9.98 | 0.740 V |
| ff_hot_slowpass | 0.462 | 143.6 (0.58 V) | 9.25, 8.99, 8.73 | 0.682 V |
| ff_hot_slowpass at 1.08 V | 0.690 | 208.3 (0.58 V) | 7.77, 7.61, 5.02 | 0.559 V |

The lowest common mode is 0.40 V in the first four lines and 0.42 V in the three crossing lines, which were run before the benches were extended down to 0.40 V and have not been run again. The limits are 20 ns and 300 uV, and both hold everywhere above. The last line is not a corner of its own. It comes from the crossing run of ff_hot_slowpass, which also runs the rows comp_noise_low_supply and comp_decision_time_low_supply at 1.08 V. The comparator draws 9.06 uA from vdd at tt while it strobes and nothing from vref (average over the comp bench after the first strobe, from a copy of its deck that also saves the supply current).

comp strobes at -1 mV, then at +1 and -1 mV at each of 0.40, 0.5 and 0.58 V of common mode, and measures every decision that moves the output. The decision time runs from the strobe's 50% point to the output crossing vdd/2.

comp_noise integrates the preamplifier's output noise from 10 Hz to 10 GHz and divides it by the midband gain, at each of the three common modes, and reports the worst. The latch's own noise is an estimate, not a simulation: the input pair's thermal noise integrated over the time its current needs to move about 4.8 fC, with gm/Id taken from a replica of the pair at the preamplifier's output common mode. At tt and 0.5 V that gives 82.3 uV from the preamplifier and 73.5 uV from the latch at the comparator input. ngspice has no periodic noise analysis, so the figure is an estimate from .noise.

The plan's noise budget of 150 uV is not met at ff_hot (161.9 uV), at ff, 1.08 V and 105 C (174.9 uV) or at ff_hot_slowpass with 1.08 V (208.3 uV). At ff_hot and at 1.08 V the latch's share is about 115 uV at the input, because the latch pair runs at a gm/Id of 5 to 7 and the preamplifier's gain is 7 to 8. With ff transistors, slow resistors and 1.08 V, the outputs sit at 0.54 V for a 0.58 V input, the pair is at the edge of saturation, and the gain there is 5.0, under the plan's 6. The latch's share then grows to 152 uV. The gain at 0.5 V is at least 6 at every corner that was run.

Not run: conv_dc with the new preamplifier (the whole converter), the mismatch samples, and a bench that settles the preamplifier after a large residue. The pole at ss_cold went from 11 MHz to about 10 MHz, so conv_dc at ss_cold is the check still owed.
