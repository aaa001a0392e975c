# Model bench stopped by a fault that compresses full scale

The planted fault bootstrap_cap_tenth (each bootstrap capacitor ten times too small) was not caught in the first local `signoff run signoff/adc.toml` with it. The model bench at ss_cold exited with "the ramp did not reach both ends of the code range", so the row it aims at, sndr_low_overdrive, got no value instead of a low one.

## Cause

With the weak bootstrap at ss_cold the sampler's cubic term reaches 42 LSB at full scale, so the sampled level falls short of the array's full scale. The ramp for the code histogram ran only 8 LSB past full scale and never reached codes 0 and 1023. The INL and DNL measurement then raised an error, and the bench stopped before it printed the SNDR, which it had already measured.

## Fix

In `signoff run signoff/adc.toml --only faults` after the fix the fault gave 35.06 dB at ss_cold (model, parameters from the schematic blocks and the extracted array), against 60.18 dB without it.


The ramp now runs to 1.25 times full scale on each side, with 81,920 conversions so that each code still gets about 63 hits. A ramp that still misses an end leaves INL, DNL and missing codes unprinted, so their rows fail for want of a value, while SNDR is printed as measured (tests/test_model_bench.py covers both).
