# Converter run lost at power-up at ss_cold

conv_fs at ss_cold stopped 40 ns into the supply ramp with "Timestep too small" and gave no codes (`signoff sim signoff/adc.toml conv_fs --corner ss_cold --samples 0`). It happened twice: once on a tree with the comparator change half done, and once with `.options rshunt=1e12` in the converter's deck. The shunt was tried because top_gate and vcm now float while converting, and conv_cm_high at ss_cold (make crossings) had stopped at 25.9 us without it.

## Cause

Not found. With the final blocks and no shunt, the operating point at ss_cold fails in gmin and source stepping, ngspice falls back on a transient operating point, and the run goes through. With the shunt the operating point solves, and the transient then stops in the ramp next to the VCM divider's rppd resistors, whose model warns that their voltage is past its vmax. So the shunt moved the failure instead of removing it.

## Fix

None in the circuit. The converter's decks carry no shunt. conv_fs, conv_dc and conv_cal run through at ss_cold without it (`signoff sim` at ss_cold, extracted array). conv_cm_high at ss_cold stays listed in signoff/pending.
