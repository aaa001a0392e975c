# Upper weights walking under DC and periodic inputs

After a normal calibration, 300,000 conversions of DC at +123.4 LSB with cal_en high moved c13 by +0.35 LSB and c9 by -0.26 LSB on seed 1 at tt (model), with INL 1.53 LSB after, although the controller took no LMS step on c6 to c13 in that time. A -1 dBFS tone repeating every 100 conversions moved c7 by -0.24 LSB with four LMS steps on it.

## Cause

The rescale ran in every calibrating frame on whatever sum error was left, and each weight's share was rounded to the nearest ulp. With a small error of the same sign frame after frame (about 60 ulp from the steps on c2 to c4), c7 to c9 got shares of 0.5 to 1.5 ulp, which rounded the same way every time and walked them by an ulp a frame. A monitor on c7 in a scratch copy of the model showed -1 ulp in every rescaled frame at a correction of -60 ulp.

## Fix

The rescale leaves sum errors of 1/64 LSB (1024 ulp) or less alone. A correction then comes every few tens of frames and gives c7 about ten ulp, whose rounding no longer adds up. On the same DC the weights stayed within 0.003 LSB over 300,000 conversions.
