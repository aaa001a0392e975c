Design review
=============

The plan was read by reviewers who had only the specification and the plan. Each finding
below came with a failing case worked through by hand or with a short behavioural model of the
plan's own equations. No circuit was simulated in the review. The plan was fixed before design
started, and the table shows where each fix is checked now.

.. list-table::
   :header-rows: 1
   :widths: 8 34 14 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1, B1, L2
     - Eleven searched capacitors give a finest step of 0.97 LSB. With exact weights DNL reaches
       0.49 LSB and INL 0.46 LSB, and after calibration a behavioural rerun gave 0.58 and 0.66 LSB.
     - Misses the INL and DNL rows
     - Fourteen capacitors a bank and thirteen searched a pass (26 decisions, 5.5 clocks of
       tracking, still 32 clocks a sample). No limit moves.
     - ``sizing/array_check.py`` (exact-weight DNL -0.23/+0.20 LSB, INL 0.16 LSB in step 1).
       The model with exact weights gives INL 0.26 to 0.35 LSB and DNL 0.30 to 0.41 LSB on the
       extracted array at every corner (model bench, signoff run). After calibration INL reaches
       0.52 LSB on one seed (pending, see L3).
   * - O2
     - Eight single conversions with an endpoint fit show up to 1.07 LSB from quantization alone
       on this array.
     - dc_code_error at risk
     - Budget 1.0 LSB for quantization, hold array and wiring to 1.0 LSB.
     - conv_dc at every corner and three mismatch seeds (0.29 to 0.71 LSB on the schematic)
   * - O3, L5
     - In step 2 only c0 is searched below c2, and an array sized for step 1 alone leaves gaps
       at c2 to c4, so the learnt w0 settles about 64% high.
     - Step 2 fails to learn w0
     - Plates sized so that both searches are redundant: c_k at most 2 c_s plus the sum of c2 to
       c(k-1), for s = 0 and s = 1.
     - ``sizing/array_check.py`` prints both margins (smallest 7.6%); its tests fail on a gap.
       The model prints the learnt w0 against the simulated one: it settles 10 to 23% low
       (see L3).
   * - O4, L1, B2
     - Eight fractional bits with a truncated step and rescale drift the upper weights by up to
       36 LSB, with up to 227 missing codes.
     - Blocks calibration
     - Weights in 10.16 fixed point, round to nearest in the step and the rescale.
     - ``tests/rtl`` (weights move towards the true ones) and ctrl_bench, whose floating-point
       loop stays within 2.53 ulp of the RTL's weights over 607,090 frames.
   * - O5
     - A 1.14 um square c0 has 1.2996 um2, under the kit's 1.30 um2 minimum MIM area.
     - Fails DRC
     - c0 is drawn 1.14 x 1.15 um and its nominal weight uses the drawn size.
     - ``sizing/array_check.py`` (weights from drawn sizes) and the DRC of signoff/cdac.toml.
   * - L3
     - Quantization in the error term correlates with the bit differences when 2 w0 is about half
       a step, and leaves 0.44 mV of calibration residue.
     - Misses the INL row
     - The finer array of O1, step size stepped down from 2^-4 to 2^-8, 0.3 mV residue budgeted.
     - Model rows. The residue showed there: in a frame where only the last searched capacitor
       differs between the passes, the error compared its weight with the dither's, and the
       learnt w0 and w1 both settled near 0.15 LSB against 0.17 and 0.22 LSB. The controller now
       learns the dither's weight from the mean pass difference and keeps c0 and c1 out of the
       LMS step, and INL after calibration is 0.22 to 0.30 LSB on eight seeds at tt (model,
       make model-seeds).
   * - L4
     - A 48.9 kHz calibration tone repeats every 1000 samples, so c10 and c11 are never updated.
     - Misses the SNDR row with that stimulus
     - Calibrate on a tone with an odd number of cycles in 8192 samples and print update counts.
     - The model calibrates on 0.48903772 cycles a conversion, whose phase never repeats in the
       300,000 conversions, and prints update and informative counts for every capacitor
   * - B3
     - Ten whole-converter runs give 17 to 53 minutes of CI.
     - Misses the CI time aim
     - Three mismatch samples, one settling frame and eight measured frames, only code bits and
       supply currents saved, the model on conv_dc's own inputs.
     - CI wall time printed by ``.ci/run``. With the model, its parameter decks and the
       controller's flow the run took 2712 s on a shared machine with the pre-driver drivers,
       and 949 s on eight idle cores with the clocked-inverter drivers (commit ae5e191). With
       conv_fs, the model's common-mode edges and five faults: 1946 s and 218 core-minutes
       (commit 7a63dfa), then 1601 s and 188 core-minutes once mismatch samples left out the
       model's decks, the edges reused the nominal comparator threshold and the bootstrap fault
       reran model_hold (commit 3d35d20); the CPU time stays open as ci_time
   * - B4
     - Integrating input-referred noise density to 10 GHz gives about 1.6 mV for a preamplifier
       that passes about 92 uV.
     - Misses comp_noise by method
     - Integrate the output noise and divide by the midband gain, and refer the latch's estimate
       through the same gain.
     - comp_noise bench and the RC test of the integration (``tests/test_noise.py``)
   * - M1
     - Weights scaled by the top-plate attenuation with the input left alone differ from the
       transistors by 4 to 11 LSB at +0.88 V.
     - Misses model_agreement
     - The model takes input-referred weights and refers only the comparator's offset and noise
       through the attenuation.
     - conv_dc model_diff_lsb, 0 or 1 LSB at every corner and mismatch sample

Left open by the review and settled by the first benches: the bootstrapped switch's overdrive at
ss_cold and the preamplifier pair at a 0.45 V input common mode. The top plate dipping below
ground at full scale is not settled (V2 below). An LFSR offset before rounding was not
taken, because it costs 0.8 dB of SNDR and the finer array already brings exact-weight DNL to
0.23 LSB.

Second round
------------

After the first converter ran, the calibration, model and layout parts of the plan were read
again, and the first converter's waveforms were read with more nodes saved. S1 and R1 come from
behavioural reruns of the calibration, R2 from the way ngspice draws mismatch, S2, V1 and V2 from
conv_dc decks of the first converter.

.. list-table::
   :header-rows: 1
   :widths: 8 34 14 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The step size falls with calibrating frames, so after 300,000 quiet frames it is already
       at its floor when a sine starts, and c12 and c13 stay up to 1 LSB off (SNDR 47 to 54 dB).
     - Misses SNDR, INL and DNL after a quiet start
     - The step size follows informative frames (R1).
     - ctrl_bench quiet start (c11 to c13 within 0.15 LSB) and the model's quiet-start rows
       (quiet-start INL 0.23 to 0.29 LSB on eight seeds at tt, make model-seeds)
   * - S2
     - Tracking starts with the plates where pass B left them, and the shared boosted gate rises
       to vin + vdd above plates near vss. The same happened at the falling edge of 5, where the
       drivers pulled the small plates down under a still boosted gate (1.73 V across xs0 at
       ff_hot).
     - Thin-oxide stress over 1.32 V in every frame
     - The bottom-plate switches open a few ns after the top-plate switches and long before the
       drivers turn on, the switch gates rise through 200 kohm so that every plate follows, and
       the drivers are clocked inverters that turn on after their bits. Three attempts left
       1.229, 1.312 and 1.339 V at tt, ss_cold and ff_hot; with the present drivers sampler_frames
       gives 1.228, 1.174 and 1.342 V, the last from an input 50 mV below vss (pending).
     - sampler_frames, every sampler device over three full-scale frames (max_terminal_v)
   * - R1
     - A frame in which c13 flips toggles c1 to c12 too, so plain update counts climb without
       training them, and c13 is informed only 19 to 73 times by a -1 dBFS sine.
     - Misses SNDR, INL, DNL and missing codes after a quiet start
     - Count informative frames per capacitor and step one step size when the smallest count of
       c11 to c13 passes 15 and then 30.
     - ctrl_bench (step size against its own counts, every frame) and the model's rows, which
       print each seed's informative counts
   * - R2
     - ngspice draws mismatch from one seeded stream in netlist order, so a comparator deck of the
       model's own draws another offset than conv_dc with the same seed.
     - Misses model agreement on mismatch samples
     - The model's parameters for the comparison come from a deck with conv_dc's own netlist and
       bench elements in the same order.
     - conv_dc model_diff_lsb, 0 or 1 LSB at every corner and mismatch sample
   * - V1
     - The 2.6 Mohm VCM divider needed about 14 frames to pull the top plates back after each
       step of the input common mode and after power-up. They sampled at 0.73 V in the first
       frame at tt and at 0.22 V at ff, 1.08 V and 105 C, where -0.9 V converted to 67 for an
       ideal 51.2.
     - Misses dc_code_error inside the specification's range
     - 65 kohm halves, so the top plates settle within one tracking phase (7.7 uA from vref).
     - conv_dc top_cm_error_mv at every corner (row top_plate_common_mode) and the row
       dc_code_error_low_supply at ff, 1.08 V and 105 C
   * - V2
     - With a 0.55 V input common mode the first trial takes top_p below vss at full scale.
       The review named the top-plate switches' junctions. The charge is lost through the
       channel of the off shorting switch, whose source the plate becomes (T3).
     - Charge loss at full scale, hot
     - Settled with T3: the shorting switch is thick oxide and the off gate follows a plate that
       falls below vss.
     - conv_fs (row full_scale_code_error) and make crossings (doc/crossings.md)

Third round
-----------

After the specification stood signed off, the whole design was read again and the model and the
converter were run on cases the sign-off never ran: other seeds, tones and sensor-like inputs in
the model, and other DC inputs and over-range on transistors.

.. list-table::
   :header-rows: 1
   :widths: 8 34 14 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - DC held with cal_en high after a normal calibration. The dither's weight stepped towards
       the pass difference in every frame, a fixed number at DC, and c0 and c1 fell to about
       0.001 LSB. At +123.4 LSB INL reached 1.18 to 2.00 LSB with up to 132 missing codes.
     - Misses INL, DNL and SNDR on the channel's commonest input
     - The dither's weight learns from blocks of 256 background frames that spanned 16 codes in
       every quarter, and no background frame steps unless the last 64 codes spanned 16 LSB.
       Eight attempts are recorded in doc/model.md (The channel's own inputs).
     - Model rows dc_hold_sndr, dc_hold_inl, dc_hold_dnl, dc_hold_missing_codes and
       dc_hold_drift at every corner, ctrl_bench's DC-hold check, and the planted fault
       dither_every_frame on the row dc_hold_short_drift
   * - T2
     - Inputs that are not busy. A tone repeating every 100 conversions drifted c13 by +0.67 LSB
       after a normal calibration, and from nominal weights it, or a -20 dBFS slow sine, left
       SNDR at 34 to 42 dB, because c11 to c13 are never informed.
     - Calibration fails on a sensor channel's own signals
     - Self-calibration: frames whose bottom plates hold a code placed on one capacitor's decision
       level while the top plates sample VCM, as a start-up burst of 4096 frames and one frame in
       16 in service. Background steps need fresh evidence: c11 to c13 not informed in their
       last epoch, c2 to c10 at a new level, c2 to c5 not at all once the step is smallest.
     - Model rows periodic_*, small_slow_*, tone_hold_* and selfcal_conversions at every corner,
       ctrl_bench's periodic and self-calibration checks, and conv_cal on transistors (a
       self-calibration frame at every corner, its top plates, stress and model agreement)
   * - T3
     - At a 0.55 V input common mode, ff_hot, near full scale a top plate sits at -0.18 V, so the
       off top-plate switches conduct (Vgs = +0.18 V), 87% of the lost charge through the
       shorting switch. +0.97 V loses about 3.8 LSB.
     - Misses full scale hot
     - The shorting switch is a thick-oxide 8u/0.45u device, and while converting the switches'
       gate is let down to a plate that falls below vss by two cross-coupled thick-oxide
       followers, so Vgs stays at or below 0 (doc/failures/top_plate_below_vss.md). The model's
       parameters are also taken at 0.45 and 0.55 V of common mode, out to +-0.97 V.
     - conv_fs at every corner (row full_scale_code_error, 1 LSB at +-0.97 V and 0.45, 0.5 and
       0.55 V), sampler_track (row top_switch_off_vgs, which the planted fault top_gate_vss
       fails), model rows sndr_cm_low and sndr_cm_high
   * - T4
     - The model's comparator reseeded on a rising edge of reset that a fresh process never sees,
       so every seed shared one noise sequence.
     - The three and eight seeds were one noise draw
     - The noise restarts from each record's seed at the record's first sample, and every record
       gets a seed of its own (doc/failures/model_reseed_alignment.md).
     - tests/test_model_seed.py (two seeds differ, one seed repeats)
   * - T5
     - The reset weights of c0 to c2 were 12 to 25% below the extracted ones, and the rescale held
       c2 to c13 at 512 LSB less the nominal c0 and c1, so c13 came out 0.03 to 0.12 LSB high.
     - Eats the INL margin
     - Reset weights from the extracted array at tt (rtl/sar_reset_weights.svh, make
       reset-weights), and the rescale holds all fourteen learnt weights at 512 LSB.
     - The model prints learnt less true for every weight. inl_stretch is met at tt and missed at
       ss_cold and ff_hot (signoff/pending)
   * - T6
     - The controller draws 305 uW at 3.2 MHz, fourteen times the analog blocks.
     - A wearable channel's power is the controller's
     - Not built yet.
     - ctrl_flow power_uw, reported
   * - T7
     - At tt 82% of the converter's 22.3 uW was static: the preamplifier 10.5 uW and the VCM
       divider 7.65 uW, with 22.8 uW in the preamplifier alone at ff_hot.
     - A wearable channel's converter spends its energy on bias, not on decisions
     - The preamplifier's tail draws current only while the latch is in reset or undecided
       (the latch's active output), and the VCM divider runs only while the top plates track.
       Each block's supply is metered in conv_dc.
     - conv_dc power_uw (row power_target, 12 uW at tt) and the power of each block at every
       corner, comp and comp_noise at every corner and crossing
   * - T8
     - The drivers' enable PMOS see about 1.37 V at ff_hot with a 0.55 V common mode, and no
       bench watched the drivers. dacdrv.sp said the plate never rises above vref, which is false
       at 0.55 V (1.05 V).
     - Thin-oxide stress past the plan's 1.32 V
     - conv_fs watches every device of the sampler, the shared enable and every driver at 0.45
       and 0.55 V in both step directions. It found the drivers' long-channel delay stages
       kicking their own outputs 0.4 V past the rails, now RC stages
       (doc/failures/delay_stage_overshoot.md). The comment in dacdrv.sp is corrected. The
       driver output stacks still exceed 1.32 V while a plate floats through the handover.
     - conv_fs stress figures, signoff/pending (selfcal_terminal_stress, driver_output_stress)
   * - T9
     - The datasheet said the top plates sample within 25 mV of vref/2 from the first conversion,
       where sampler_frames saw 36 mV at ss_cold in frame 0 from power-up.
     - A first code off by several LSB after power-up
     - The VCM divider is rppd, which moves by about 10% over the corners, where rhigh rose from
       65 to about 94 kohm a half at ss_cold (doc/failures/first_frame_common_mode.md).
     - conv_dc and conv_fs print frame 0's sampled common mode at every corner, and
       sampler_frames its top_cm_error_mv
   * - T10
     - Reset held samp and samp_top high, so no bootstrap charged before frame 0 sampled (513
       against 665 at ss_cold).
     - A wrong first code
     - Reset holds samp low, and frame 0 tracks 5.5 clocks.
     - conv_start, row first_code_after_power_up
