# Top plate below vss turns the top-plate switches on

At a 0.55 V input common mode and ff_hot, near full scale, a top plate falls below vss during the first trial of each pass (−0.21 V at the edge, about −0.06 V for the rest of the trial). conv_dc's deck with the inputs changed to +0.97, −0.97, +1.0 and −1.0 V converted them to 1004, 16, 1018 and 1 against ideal codes of 1008.6, 15.4, 1024 and 0, with 1023 the top code (extracted array, ff_hot, 0.55 V common mode).

## Cause

The top-plate switches (a 4u/0.13u thin-oxide NMOS between the plates and two 1u switches to VCM) had their gate at vss while converting. A plate below vss becomes their source, so they see a positive Vgs and conduct in weak inversion. A charge count on the converter deck put 57 fC of differential error on the +0.97 V input (3.8 LSB), 87% of it through the shorting switch's channel and under 1% through junctions. With the gates 0.3 V lower while converting the codes came back.

## Attempts

Every attempt below ran the same scratch deck at ff_hot with a 0.55 V common mode, on the extracted array.

| Attempt | +0.97 V | −0.97 V | +1.0 V | −1.0 V |
|---|---|---|---|---|
| none (gate at vss, 4u/0.13u thin oxide) | 1004 | 16 | 1018 | 1 |
| 1, gate follows the lower plate, thin-oxide switches | 1006 | 16 | 1021 | 1 |
| 2, as 1 with a vss-gated thin-oxide device in each follower | 1000 | 19 | 1015 | 5 |
| 3, as 1 with an 8u/0.45u thick-oxide shorting switch | 1008 | 15 | 1023 | 0 |
| thick-oxide shorting switch alone, gate at vss | 1008 | 15 | 1023 | 0 |
| ideal | 1008.6 | 15.4 | 1024 (top code 1023) | 0 |

Attempt 1 cut the switches' gate loose from the bootstrap while converting (a PMOS with its gate on VCM between the gate resistor and the gate), pulled the gate to vss for about 5 ns after samp_top fell, and let two cross-coupled thick-oxide followers tie it to a plate whenever the other plate was a threshold above it. The gate then followed the low plate to within a mV (a copy of sampler_track's deck that also saved top_gate, ff_hot, −0.027 V on both). It gained two codes, not four, because the followers also tied the gate to a plate sitting above vss in the next trials (0.19 V against 0.70 V), which leaves the 4u switch at Vgs = 0 and about 10 nA of leakage. At a 0.45 V common mode the same design gave 1007 at +0.97 V, and at tt with a 0.55 V common mode 1009.

Attempt 2 put a thin-oxide device with its gate at vss in series with each follower, so that a follower conducts only once its plate is below vss. That device leaks as much at Vgs = 0 as it must pass when it follows, so top_gate crept up to 0.12 V during pass A and sat 0.17 V above the plate at the first trial of pass B. It lost 8.6 LSB at +0.97 V.

The thick-oxide shorting switch alone (gate at vss, 8u/0.45u) brought the codes back, because thick oxide leaks about 68 times less at a source 0.18 V below vss. It still has Vgs > 0 at every dip, and the thin-oxide VCM switches still conduct there.

## Fix

Attempt 3 is kept: the followers of attempt 1 and the 8u/0.45u thick-oxide shorting switch. No top-plate switch sees a positive Vgs while converting, and the one that carries the plates' difference leaks 30 times less than before at Vgs = 0. The tracking time constant across c13 is 15.6 ns at ss_cold (sampler_track, limit 20 ns), against 10.3 ns in the last recorded run of the thin-oxide switch.

`signoff sim crossings/adc.toml conv_cm_high --corner ff_hot --samples 0` (extracted array, codes read from the converter's deck) now converts +1.0 V to 1023, −1.0 V to 0 and +0.88 V to 962 (ideal 962.6), with code_error_lsb 0.713, where it gave 1019, 1 and 961 before.

The followers alone no longer move these codes. With the gate tied back to vss while converting (the planted fault top_gate_vss, on a copy of the tree) the same run gave the same codes at ±1.0 V and +0.88 V and the same code_error_lsb (two of the other inputs moved by one code), because the thick-oxide switch alone is enough at this corner. The fault shows in sampler_track's top_off_vgs_v instead, the Vgs of the off top-plate switches 150 ns into the first trial of each pass: −0.006 mV on the design and +28.6 mV with the fault at ff_hot (schematic).
