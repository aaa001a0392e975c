# First frame after power-up sampled away from VCM at ss_cold

sampler_frames at ss_cold sampled the top plates' common mode 36 mV below vref/2 in frame 0, which starts tracking 156 ns after the controls come up and samples at 2.19 µs. The datasheet promises 25 mV from the first conversion at every corner. From the second frame on it was within 19 mV.

## Cause

The VCM divider was two rhigh halves of 65 kΩ at tt. rhigh has a temperature coefficient of about −2300 ppm/K and a slow corner 25% above typical, so each half is about 94 kΩ at ss_cold. With the top plates and the decoupler (17.8 pF) the time constant grew from 0.58 µs to about 0.9 µs, and the plates, which start far from VCM after power-up, had not settled by the end of frame 0's tracking.

## Fix

The halves are now rppd of the same 65 kΩ at tt. rppd moves by about 10% over the corners (slow corner 10% up, +170 ppm/K), so the time constant is about 0.7 µs at ss_cold, against 0.9 µs with rhigh. The divider now runs only while samp_top is high (see the sampler notes).

Frame 0 then sampled within 4.9 mV of vref/2 with conv_dc's power-up timing at tt, ss_cold and ff_hot and input common modes of 0.45, 0.5 and 0.55 V (conv_dc's deck, extracted array), with the controller of that time, which let frame 0 track for about 2.7 µs. sampler_frames, whose frame 0 tracked for 2.0 µs, gave top_cm_error_mv = 23.6 at ss_cold (schematic, worst of its frames), within the 25 mV but with little to spare.

The controller now holds samp_top low through reset, so that the bootstraps charge, and frame 0 tracks for 1.72 µs like every frame (see the failure note on the first code taken with uncharged bootstraps). With VCM and the top plates starting near 0 V, as the operating point leaves them after a long reset, frame 0 samples about 35 to 43 mV low at ss_cold, and this stands open in signoff/pending (first_frame_top_common_mode).
