# Self-calibration results filed under the next frame

The first self-calibration runs (an Icarus testbench of the controller with ideal blocks and a +0.138 LSB comparator offset, and the model at tt) informed c3 in most frames and c6 to c13 almost never, and the comparator-offset estimate ran away to -16/16 LSB within 40 frames.

## Cause

The frame's mode, inversion and target capacitor were set on the falling edge of 31, where the next frame's tracking begins, and the result registers copied them on the rising edge after it. Each result therefore carried the next frame's target and inversion beside the last frame's decisions, so the offset tracker read the wrong capacitor's decisions and moved the wrong way in inverted frames.

## Fix

The falling edge of 31 now keeps the finished frame's mode in done_selfcal, done_invert and done_target before it sets the next frame's, and the result registers copy those. The same testbench then showed each result beside its own held level, the tracker settled within two steps of the offset, and the model's informative counts rose to about a third of the self-calibration frames for each of c6 to c13.
