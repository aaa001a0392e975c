// Self-checking testbench of the SAR controller against a behavioural array and comparator.
`timescale 1ns / 1ps

module sar_ctrl_tb;

  parameter int CAL_FRAMES = 60_000;
  parameter real IMPROVEMENT = 4.0;

  localparam real PERIOD = 312.5;
  localparam real NOISE_RMS = 0.15;
  localparam real ULP = 1.0 / 65536.0;
  localparam real FULL_SCALE_ULP = 33554432.0;
  localparam real CORRECTION_LIMIT = 524287.0;
  localparam real RESCALE_DEADBAND = 1024.0;
  // Each of the twelve rescaled weights rounds its product to the nearest ulp.
  localparam real ROUNDING = 6.0;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        cal_en = 1'b0;
  logic        selfcal = 1'b0;
  logic        comp = 1'b0;
  logic        samp, samp_top, comp_clk, drv_en, valid, code_held;
  logic [13:0] dac;
  logic [9:0]  code;

  sar_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  `include "sar_reset_weights.svh"

  int passed = 0;
  int failed = 0;

  task automatic report(input string name, input bit ok);
    if (ok) passed++;
    else failed++;
    $display("%s: %s", ok ? "PASS" : "FAIL", name);
  endtask

  // Behavioural array and comparator
  // Weights are in LSB, referred to the input, and the array spans +-512 LSB. The sampler holds
  // the input at the fall of samp_top, or the drivers' level when samp stayed low through tracking.
  real true_weight [14];
  real vin = 0.0;
  real held = 0.0;
  real noise_lsb = 0.0;
  real level;
  int  noise_seed = 20240611;

  function automatic real dac_level();
    real sum = 0.0;
    for (int i = 0; i < 14; i++)
      sum += dac[i] ? true_weight[i] : -true_weight[i];
    return sum;
  endfunction

  always @(negedge samp_top) held = samp ? vin : dac_level();

  always @(posedge comp_clk) begin
    level = dac_level() + noise_lsb * real'($dist_normal(noise_seed, 0, 1000)) / 1000.0;
    #1 comp = level > held;
  end

  // Sine source, one new value a frame as tracking starts
  bit  sine_on = 1'b0;
  int  frame_index = 0;
  real sine_amplitude = 456.0;
  real sine_cycles = 4007.0 / 8192.0;

  always @(posedge samp_top)
    if (sine_on) begin
      vin = sine_amplitude * $sin(2.0 * 3.14159265358979 * sine_cycles * frame_index);
      frame_index++;
    end

  // Helpers
  function automatic real reset_lsb(input int i);
    return real'(reset_weight(i)) * ULP;
  endfunction

  function automatic real learnt_lsb(input int i);
    return real'(dut.weight[i]) * ULP;
  endfunction

  function automatic real learnt_sum_ulp();
    real sum = 0.0;
    for (int i = 0; i < 14; i++) sum += real'(dut.weight[i]);
    return sum;
  endfunction

  task automatic reset_dut();
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    #20 rst_n = 1'b1;
  endtask

  task automatic next_code(output logic [9:0] value);
    @(negedge clk);
    while (!valid) @(negedge clk);
    value = code;
  endtask

  // Frame timing
  int strobes = 0;

  always @(posedge comp_clk) strobes++;

  task automatic check_frame_timing();
    realtime top_fall, samp_fall, samp_rise, top_fall_next, samp_fall_next, rst_rise, first_rise;
    int      strobes_at_fall;
    bit      ok = 1'b1;
    logic [13:0] first_trial;

    cal_en = 1'b0;
    selfcal = 1'b0;
    reset_dut();
    rst_rise = $realtime;
    // Reset holds every sampling switch open, and frame 0 tracks for 5.5 clocks like any frame.
    if (samp !== 1'b0 || samp_top !== 1'b0) ok = 1'b0;
    @(posedge samp);
    first_rise = $realtime;
    #1;
    if (samp_top !== 1'b1 || clk !== 1'b0) ok = 1'b0;
    @(negedge samp_top);
    top_fall = $realtime;
    if (clk !== 1'b1) ok = 1'b0;
    @(negedge samp);
    samp_fall = $realtime;
    strobes_at_fall = strobes;
    #1 first_trial = dac;
    if (drv_en !== 1'b1 || samp_top !== 1'b0) ok = 1'b0;
    @(posedge samp);
    samp_rise = $realtime;
    #1;
    if (samp_top !== 1'b1 || drv_en !== 1'b0 || clk !== 1'b0) ok = 1'b0;
    @(negedge samp_top);
    top_fall_next = $realtime;
    @(negedge samp);
    samp_fall_next = $realtime;
    // rst_n rises 20 ns after a falling edge. The synchronizer releases on the second rising
    // edge after it, and samp_top falls on rising edge 5 of the first frame, seven rising
    // edges after rst_n.
    $display("timing: frame 0 tracks %.2f clocks, samp_top falls %.2f clocks after rst_n rises, samp falls %.2f clocks after samp_top, samp_top high %.2f clocks, samp high %.2f clocks, %0d strobes, frame %.2f clocks, first trial %b",
             (top_fall - first_rise) / PERIOD, (top_fall - rst_rise) / PERIOD, (samp_fall - top_fall) / PERIOD, (top_fall_next - samp_rise) / PERIOD,
             (samp_fall_next - samp_rise) / PERIOD, strobes - strobes_at_fall,
             (samp_fall_next - samp_fall) / PERIOD, first_trial);
    if (top_fall - first_rise != 5.5 * PERIOD) ok = 1'b0;
    if (top_fall - rst_rise != 7.0 * PERIOD - PERIOD / 2 - 20.0) ok = 1'b0;
    if (samp_fall - top_fall != PERIOD / 2) ok = 1'b0;
    if (top_fall_next - samp_rise != 5.5 * PERIOD) ok = 1'b0;
    if (samp_fall_next - samp_rise != 6.0 * PERIOD) ok = 1'b0;
    if (samp_fall_next - samp_fall != 32.0 * PERIOD) ok = 1'b0;
    if (strobes - strobes_at_fall != 26) ok = 1'b0;
    if (first_trial !== 14'b10_0000_0000_0001) ok = 1'b0;
    if (code_held !== 1'b0) ok = 1'b0;
    report("frame timing", ok);
  endtask

  // Self-calibration frame timing
  // With selfcal high from reset the second frame is a self-calibration frame. samp stays low
  // from the first frame's conversion through the second's, drv_en stays high, samp_top tracks
  // as in any frame while the drivers hold one code, and the frame is a step-2 frame with 26
  // strobes. Its result comes a frame later with code_held high and the code of the frame before.
  bit          watch_selfcal = 1'b0;
  bit          watch_hold = 1'b0;
  logic [13:0] held_code;
  int unsigned samp_rises = 0;
  int unsigned drv_falls = 0;
  int unsigned held_changes = 0;

  always @(posedge samp) if (watch_selfcal) samp_rises++;
  always @(negedge drv_en) if (watch_selfcal) drv_falls++;
  always @(clk) if (watch_hold) #1 if (samp_top && dac !== held_code) held_changes++;

  task automatic check_selfcal_frame();
    realtime     top_rise, top_fall, samp_fall;
    int          strobes_at_fall;
    bit          ok = 1'b1;
    logic [13:0] first_trial;
    logic [9:0]  code_before, value;

    for (int i = 0; i < 14; i++) true_weight[i] = reset_lsb(i);
    noise_lsb = 0.0;
    sine_on = 1'b0;
    vin = 123.0;
    cal_en = 1'b0;
    selfcal = 1'b1;
    reset_dut();
    // the first frame converts the input
    @(negedge samp);
    watch_selfcal = 1'b1;
    // the second frame holds a code from the falling edge of 31
    @(posedge samp_top);
    top_rise = $realtime;
    if (clk !== 1'b0) ok = 1'b0;
    #1 held_code = dac;
    watch_hold = 1'b1;
    if (samp !== 1'b0 || drv_en !== 1'b1 || dut.frame_selfcal !== 1'b1) ok = 1'b0;
    @(negedge samp_top);
    top_fall = $realtime;
    watch_hold = 1'b0;
    if (clk !== 1'b1) ok = 1'b0;
    @(negedge clk);
    samp_fall = $realtime;
    strobes_at_fall = strobes;
    #1 first_trial = dac;
    if (dut.frame_step2 !== 1'b1 || first_trial !== (14'b10_0000_0000_0010 ^ {14{dut.frame_invert}})) ok = 1'b0;
    // the first frame's result, a plain conversion
    next_code(code_before);
    if (code_held !== 1'b0 || code_before !== 10'd635) ok = 1'b0;
    // the end of the self-calibration frame, then its own result
    @(posedge samp_top);
    strobes_at_fall = strobes - strobes_at_fall;
    next_code(value);
    if (code_held !== 1'b1 || value !== code_before) ok = 1'b0;
    watch_selfcal = 1'b0;
    $display("selfcal timing: samp_top high %.2f clocks, samp falls %.2f clocks after samp_top, %0d strobes, held code %b, first trial %b, %0d samp rises, %0d drv_en falls, %0d changes of the held code, code %0d then %0d with code_held %b",
             (top_fall - top_rise) / PERIOD, (samp_fall - top_fall) / PERIOD, strobes_at_fall,
             held_code, first_trial, samp_rises, drv_falls, held_changes, code_before, value, code_held);
    if (top_fall - top_rise != 5.5 * PERIOD) ok = 1'b0;
    if (samp_fall - top_fall != PERIOD / 2) ok = 1'b0;
    if (samp_rises != 0 || drv_falls != 0 || held_changes != 0 || strobes_at_fall != 26) ok = 1'b0;
    // the first target is c13: c13 high, c12 to c6 low, and low bits for the offset
    if (held_code[13:6] !== 8'b1000_0000 && held_code[13:6] !== 8'b0111_1111) ok = 1'b0;
    selfcal = 1'b0;
    report("self-calibration frame timing and held code", ok);
  endtask

  // DC codes with exact reset weights
  task automatic check_dc_codes();
    real         inputs [8] = '{-600.0, -301.0, -87.0, 0.0, 37.3, 123.0, 450.0, 600.0};
    int          expected [8] = '{0, 211, 425, 512, 549, 635, 962, 1023};
    logic [9:0]  value;
    bit          ok = 1'b1;

    for (int i = 0; i < 14; i++) true_weight[i] = reset_lsb(i);
    noise_lsb = 0.0;
    sine_on = 1'b0;
    cal_en = 1'b0;
    selfcal = 1'b0;
    reset_dut();
    foreach (inputs[k]) begin
      vin = inputs[k];
      repeat (3) next_code(value);
      $display("dc: input %8.2f LSB code %4d expected %4d", inputs[k], value, expected[k]);
      if (value !== 10'(expected[k]) || code_held !== 1'b0) ok = 1'b0;
    end
    for (int i = 0; i < 14; i++)
      if (dut.weight[i] !== reset_weight(i)) ok = 1'b0;
    report("dc codes with cal_en low", ok);
  endtask

  // Whole-sum rescale, checked after every frame that updated the weights
  // The rescale takes e, 512 LSB less the sum of all fourteen weights after the LMS step, leaves
  // it alone within the deadband and otherwise corrects by c, e clamped to +-8 LSB. Only c2 to
  // c13 are scaled, so the sum is then left e - c + c (e + w0 + w1) / 512 LSB short, up to the
  // rounding of the twelve products. A dither block's step changes c0 and c1 after the sum was
  // taken, and its change is taken out here; the next calibrating frame's rescale removes it.
  // Early in calibration a step can push a small weight below zero, where it is clamped.
  bit          sum_watch = 1'b0;
  bit          sum_pending = 1'b0;
  bit          last_block_end = 1'b0;
  real         sum_expected;
  real         sum_c01;
  int unsigned sum_checks = 0;
  int unsigned sum_misses = 0;
  real         sum_worst = 0.0;

  always @(posedge clk)
    if (sum_watch && dut.cycle == 5'd15 && dut.frame_used) begin
      real e, c, moved, clamped;
      e = real'(dut.sum_error);
      c = e > CORRECTION_LIMIT ? CORRECTION_LIMIT : e < -CORRECTION_LIMIT ? -CORRECTION_LIMIT :
          (e <= RESCALE_DEADBAND && e >= -RESCALE_DEADBAND) ? 0.0 : e;
      // A step that would take a weight below zero leaves it at zero, and the rescale, which
      // works from the unclamped sum, then leaves the sum short by that much less.
      clamped = 0.0;
      for (int i = 2; i < 14; i++)
        if (dut.update_mask[i] && dut.result_a[i] != dut.result_b[i]) begin
          moved = real'(dut.weight[i]) + (dut.result_b[i] ? -1.0 : 1.0) * real'(dut.mu_step);
          if (moved < 0.0) clamped -= moved;
        end
      sum_c01 = real'(dut.weight[0]) + real'(dut.weight[1]);
      sum_expected = e - c + c * (e + sum_c01) / FULL_SCALE_ULP - clamped * (1.0 + c / FULL_SCALE_ULP);
      sum_pending = 1'b1;
      last_block_end = dut.background_used && dut.block_end;
    end

  always @(posedge valid)
    if (sum_watch && sum_pending) begin
      real actual, miss;
      actual = FULL_SCALE_ULP - learnt_sum_ulp() + (real'(dut.weight[0]) + real'(dut.weight[1]) - sum_c01);
      miss = actual - sum_expected;
      if (miss < 0.0) miss = -miss;
      if (miss > sum_worst) sum_worst = miss;
      if (miss > ROUNDING) begin
        sum_misses++;
        if (sum_misses <= 3)
          $display("  whole sum %.2f ulp short of 512 LSB, the rescale leaves %.2f ulp", actual, sum_expected);
      end
      sum_checks++;
      sum_pending = 1'b0;
    end

  // Background calibration
  task automatic check_calibration();
    real  error_pct [14] = '{4.0, -5.0, 3.0, -4.0, 5.0, -3.0, 4.5, -5.0, 3.5, -4.5, 5.0, -2.5, 4.0, -3.5};
    real  total, initial_error, final_error, error_before, error_after, sum_error;
    logic [9:0] value;

    total = 0.0;
    for (int i = 0; i < 14; i++) begin
      true_weight[i] = reset_lsb(i) * (1.0 + error_pct[i] / 100.0);
      total += true_weight[i];
    end
    for (int i = 0; i < 14; i++) true_weight[i] *= 512.0 / total;

    noise_lsb = NOISE_RMS;
    cal_en = 1'b1;
    selfcal = 1'b0;
    frame_index = 0;
    sine_on = 1'b1;
    reset_dut();
    sum_watch = 1'b1;
    repeat (CAL_FRAMES) next_code(value);
    cal_en = 1'b0;
    repeat (4) next_code(value);
    sum_watch = 1'b0;
    sine_on = 1'b0;

    initial_error = 0.0;
    final_error = 0.0;
    total = 0.0;
    $display("calibration after %0d frames, mu 2^-%0d, informative counts of c11 to c13 %0d %0d %0d",
             CAL_FRAMES, dut.mu_shift, dut.informed[0], dut.informed[1], dut.informed[2]);
    $display("  weight      true     reset    learnt  error before  error after");
    for (int i = 0; i < 14; i++) begin
      error_before = reset_lsb(i) - true_weight[i];
      error_after  = learnt_lsb(i) - true_weight[i];
      initial_error += error_before < 0.0 ? -error_before : error_before;
      final_error += error_after < 0.0 ? -error_after : error_after;
      total += learnt_lsb(i);
      $display("  c%-2d   %10.4f %9.4f %9.4f %13.4f %12.4f", i, true_weight[i], reset_lsb(i), learnt_lsb(i), error_before, error_after);
    end
    $display("  summed absolute error %.4f LSB before, %.4f LSB after, learnt sum %.6f LSB", initial_error, final_error, total);
    report($sformatf("calibration cuts the weight error by %.1f or more", IMPROVEMENT),
           final_error * IMPROVEMENT <= initial_error);

    // Every used frame is checked against the rescale's own result. At the end the step is small,
    // so the sum lies in the deadband or within the rounding of it, unless the last update was a
    // dither block's, which the next calibrating frame would carry into c2 to c13.
    sum_error = FULL_SCALE_ULP - learnt_sum_ulp();
    $display("  whole sum: %0d frames checked, worst %.2f ulp from the rescale's own result, %0d over %.0f ulp; %.2f ulp short of 512 LSB at the end",
             sum_checks, sum_worst, sum_misses, ROUNDING, sum_error);
    if (last_block_end) $display("  the last update was a dither block's");
    report($sformatf("the rescale holds the sum of all fourteen weights at 512 LSB, within %.0f ulp of its own result after every frame", ROUNDING),
           sum_checks > CAL_FRAMES / 2 && sum_misses == 0);
    report($sformatf("the whole sum ends within %.0f ulp of 512 LSB (deadband and rounding)", RESCALE_DEADBAND + ROUNDING),
           last_block_end || (sum_error <= RESCALE_DEADBAND + ROUNDING && -sum_error <= RESCALE_DEADBAND + ROUNDING));
  endtask

  initial begin
    check_frame_timing();
    check_selfcal_frame();
    check_dc_codes();
    check_calibration();
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
