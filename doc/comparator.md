# Comparator

The comparator (design/comparator.sp) is a continuous-time preamplifier (design/preamp.sp)
followed by a StrongARM latch with an SR latch (design/latch.sp). comp goes high when top_p is
above top_n at the strobe, and it holds the decision through the latch's reset phase, so the
controller can capture it on the falling clock edge.

## Preamplifier

An NMOS pair (16u/0.5u, four fingers a side) with rhigh loads sits on a tail mirrored 5:1 from a
bias branch, in which about 2 uA flows from vref through an rhigh resistor into a diode-connected
NMOS. The bias needs no start-up circuit, and because the bias resistor and the loads are both
rhigh, the load drop tracks the sheet resistance and temperature. A 7.5 um square cap_cmim on
each output is sized for a pole near 20 MHz at tt, so that the noise bandwidth is bounded by a
capacitor and not by the latch. No committed bench prints the pole yet.

## Latch

The StrongARM latch has its own two-inverter clock buffer and evaluates while clk is high. Each
of its regenerating nodes drives an inverter, and the inverters set and reset a NOR SR latch.
The inverters give both nodes the same load whatever the SR latch holds (see
doc/failures/latch_sr_hysteresis.md).

## Results

From `signoff run signoff/adc.toml` on the schematic with estimated wire loads:

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| t_decide_ns at 1 mV, worst of both polarities | 0.745 | 1.328 | 0.491 | 20 |
| noise_uv_rms, estimate from .noise | 104.6 | 74.6 | 153.9 | 300 |

comp strobes three times, at -1, +1 and -1 mV, and measures the two decisions after the first,
so that each one is a real output transition. The decision time runs from the strobe's 50% point
to the output crossing vdd/2.

comp_noise integrates the preamplifier's output noise from 10 Hz to 10 GHz and divides it by the
midband gain (9.06 at tt, printed by the bench's post script). The latch's own noise is an
estimate, not a simulation: the input pair's thermal noise integrated over the time its current
needs to move about 4.8 fC, with gm/Id taken from a replica of the pair at the preamplifier's
output common mode. At tt that gives 618.7 uV at the latch input and 68.3 uV at the comparator
input, against 79.2 uV from the preamplifier. ngspice has no periodic noise analysis, so the
figure is an estimate from .noise.

The plan's noise budget of 150 uV is exceeded at ff_hot (153.9 uV), where the fast rhigh corner
moves the preamplifier pole up and the latch pair runs at a lower gm/Id. The specification's
limit of 300 uV holds at every corner.
