# Model weights read with the top plates far from balance

The model's first parameter deck measured each capacitor by raising it alone from a code about 0 V. For c13 that swings the top plates by 0.86 V differential, 0.43 V on each plate. It gave c13 237.90 LSB at tt on the extracted array (`signoff sim signoff/adc.toml model --corner tt`, model parameters from the schematic blocks and the extracted array), and the sampler's cubic fit came out with 0.36 LSB of second-order and 0.33 LSB of third-order error at full scale. The model then showed 0.62 to 0.68 LSB of INL with exact weights, larger than after calibration, which a sampler error alone cannot do.

## Cause

The comparator decides with the top plates near balance, where the charge on the array is linear in the bottom-plate levels and the top plates' nonlinear parasitics (switch junctions, preamplifier gates) cancel between the sides. A step measured over 0.43 V a plate also carries the change of those parasitics with voltage, so the upper weights were off by about 0.25 LSB. The sampler's fit is taken against the weights, so the error moved into the fit as an error that depends on the code.

## Fix

Each capacitor is now raised while the lower capacitors that sum to about its weight are dropped (its swap), from a code chosen so that both codes stay within an LSB of balance at one of the sampled inputs. The steps are added up from c0, so c13's weight is its own small step plus the steps of its swap. At tt this gave c13 237.83 LSB (the same deck run by hand on the netlist of that signoff sim), and the sampler's fit came down to under 0.01 LSB at full scale (after the fix in model_first_frame.md). The top plates moved by less than 1 mLSB over the last 60 ns before each read, so the half clock of settling is enough. tests/test_model_params.py checks that every capacitor finds such a pair.
