# First code after power-up taken with uncharged bootstraps

With the supplies ramped from 0 V in 20 us, the reset held from the first instant and rst_n released one clock after the ramp, frame 0 converted 0.3 V to code 513 at ss_cold, where frame 1 gave 665. At tt it gave 654 against 666, and at ff_hot 666 against 666. Frame 0 came with valid high and code_held low, so nothing told the user that the code was wrong. Every later frame was right.

| Corner | Frame 0 | Frame 1 | Input switches' gate above the input, frame 0 / frame 1 | Top-plate switches' gate above VCM, frame 0 / frame 1 | Top plates' common mode against vref/2, frame 0 |
|---|---|---|---|---|---|
| tt | 654 | 666 | 0.364 / 1.112 V | 0.547 / 0.998 V | +3.3 mV |
| ss_cold | 513 | 665 | 0.058 / 1.008 V | −0.072 / 0.906 V | −165.3 mV |
| ff_hot | 666 | 666 | 0.634 / 1.185 V | 0.802 / 1.034 V | −1.4 mV |

The figures are from `signoff sim signoff/adc.toml conv_start` at each corner on the controller before the fix (extracted array, schematic blocks), read at the instant samp_top falls.

## Cause

The bootstraps charge only while their switches are off. The input bootstraps charge while sampb is high, that is while samp or top_late is low, and the top-plate bootstrap while samp_top is low. The controller reset samp and the top-plate flop to 1, so samp and samp_top were high for the whole reset, and from power-up to rising edge 5 of frame 0 no bootstrap had charged. Every sampling switch was then driven by a gate at or below vdd, which at ss_cold left the input switches and the top-plate switches almost off.

The converter decks had not shown it. Their logic starts with every flop at 0 and the reset only takes hold at the first clock edges, so samp and samp_top were low while the 100 ns ramp completed and the bootstraps charged before the reset set them.

## Fix

Reset now holds samp, and with it samp_top, low, so every sampling switch is open and the bootstraps charge however long the reset lasts. samp's flop is released by the first of the reset synchronizer's two flops, one clock before the rest of the controller, and rises on the falling edge before rising edge 0 of frame 0. Frame 0 therefore tracks for 5.5 clocks from charged bootstraps, like every later frame. After the fix conv_start gave frame 0 the same code as frame 1 at all three corners (666, 665 and 666), with the gates of both frames within 0.03 V of each other.

The top plates no longer track VCM during reset, and the VCM divider is off there, so frame 0 now brings VCM and the top plates up from wherever power-up left them within its one tracking phase. In conv_start frame 0 sampled them 6.1, 7.2 and 3.8 mV below vref/2 at tt, ss_cold and ff_hot. After a long reset they start lower. Started from the operating point with every control low, which leaves VCM and the top plates near 0 V, a copy of conv_start (not kept) sampled them 38.2, 42.6 and 33.9 mV low at ss_cold with 0.5, 0.45 and 0.55 V of input common mode, and sampler_frames 34.8 mV, over the plan's 25 mV, while frame 0's code still equalled frame 1's. That stands open in signoff/pending (first_frame_top_common_mode).
