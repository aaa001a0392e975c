# Sampler fit taken from the first frame after power-up

With the weights measured near balance, the sampler's fit (deck run by hand at tt on the netlist of `signoff sim signoff/adc.toml model --corner tt`, extracted array) still had 0.53 LSB of second-order and 1.07 LSB of third-order error at full scale at tt, and a tracking residue that only showed at -434 LSB. The point at -434 LSB read 0.29 LSB higher as the first frame after power-up than after a full-scale step.

## Cause

The parameter deck sampled its first input straight after power-up. The bootstrap capacitors charge only while samp is low, so in that first frame the switches were driven by an empty bootstrap and had not finished tracking. One bad point of five moved every coefficient of the cubic.

## Fix

The deck now runs one frame at 0 V first, which is not read, so that every sampled point follows a hold phase like the converter's own frames. At tt the fit's second- and third-order terms fell to -3.7e-7 and -3.7e-6 (under 0.002 LSB at full scale) and the tracking residue to under 1e-6. conv_dc likewise leaves its settling frame out of its figures.
