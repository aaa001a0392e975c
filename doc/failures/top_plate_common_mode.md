# Top plates sampled away from VCM

The first sampler held VCM with two 2.6 Mohm rhigh halves and a 2 pF decoupler. The whole converter sampled its top plates at 0.69 V in the first frame after reset at tt, and at 0.28 V at ff, 1.08 V and 105 C.

## Cause

sampler_frames at ff_hot, on the first sampler, sampled the top plates at 0.543, 0.568, 0.550, 0.460 and 0.504 V in five frames whose input common mode was 0.50, 0.55, 0.55, 0.45 and 0.50 V, with VCM itself at 0.521, 0.543, 0.527, 0.447 and 0.486 V. The drivers hold the bottom plates' common mode at vref/2 during conversion. At every start of tracking it steps to the input's common mode, and the floating top plates step with it into VCM. The divider needed about 14 frames (1.3 Mohm against 17.8 pF, 1.72 us a frame) to pull them back, so the top plates carried the input's history, the charge left on them after power-up, and their leakage at ff and 105 C.

## Fix

The halves are now 65 kohm at tt, 33 kohm and 0.58 us with the plates and the decoupler. A 0.2 V error falls to about 5 mV within one tracking phase, so the sampled common mode no longer depends on the last frames. The divider draws 7.7 uA from vref at tt.

The first version of the bench read the common mode 100 ns after rising edge 5. Once the bottom-plate switches open before the drivers turn on (see the note on the drivers against boosted switches), the bottom plates float there and their switches' charge carries both plates down, so that reading was 110 mV low. The bench now reads the common mode 0.2 ns before the bottom-plate switches start to open.

After the change, sampler_frames samples the top plates within 0.7 mV of vref/2 in every frame at ff_hot and at ff, 1.08 V and 105 C, and within 9.2 mV at tt. At ss_cold the first frame after power-up is 40 mV low and the later ones are within 14 mV. conv_dc at ff, 1.08 V and 105 C converts −0.9 V to 51 (ideal 51.2) with code_error_lsb 0.663.
