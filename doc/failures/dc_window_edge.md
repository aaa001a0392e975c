# DC at the edge of a decision window still training a weight

With the first background rule, which stepped capacitor k only if it had not been informed in the previous epoch of background step-2 frames, 300,000 conversions of DC at +123.4 LSB after a normal calibration still left INL at 0.51 to 0.58 LSB on seeds 1 and 2 at tt (model), and c6 and c7 drifted by 0.02 LSB every 50,000 conversions.

## Cause

A DC level at the edge of a window informs k only when the comparator's noise puts one pass on the other side, a few frames in a hundred. Whole epochs then pass without an informative frame, and the next one is taken as fresh evidence, always at the same position. The rule measured how often k was informed, which a DC level near an edge cannot be told apart from a busy input by.

## Fix

Background steps now also need the codes of the last 64 background frames to span 16 LSB or more, which no DC level does whatever its noise. The same three seeds then held every weight within 0.003 LSB through four DC levels.
