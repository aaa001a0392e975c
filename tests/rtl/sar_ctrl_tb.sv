// Self-checking testbench of the SAR controller against a behavioural array and comparator.
`timescale 1ns / 1ps

module sar_ctrl_tb;

  parameter int CAL_FRAMES = 60_000;
  parameter real IMPROVEMENT = 4.0;
  // twelve rounded products of the rescale, about 2e-4 LSB, with margin
  parameter real UPPER_TOLERANCE = 0.001;

  localparam real PERIOD = 312.5;
  localparam real NOISE_RMS = 0.15;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        cal_en = 1'b0;
  logic        comp = 1'b0;
  logic        samp, samp_top, comp_clk, drv_en, valid;
  logic [13:0] dac;
  logic [9:0]  code;

  sar_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  `include "sar_weights.svh"

  int passed = 0;
  int failed = 0;

  task automatic report(input string name, input bit ok);
    if (ok) passed++;
    else failed++;
    $display("%s: %s", ok ? "PASS" : "FAIL", name);
  endtask

  // Behavioural array and comparator
  // Weights are in LSB, referred to the input, and the array spans +-512 LSB.
  real true_weight [14];
  real vin = 0.0;
  real held = 0.0;
  real noise_lsb = 0.0;
  real level;
  int  noise_seed = 20240611;

  always @(negedge samp_top) held = vin;

  always @(posedge comp_clk) begin
    level = 0.0;
    for (int i = 0; i < 14; i++)
      level += dac[i] ? true_weight[i] : -true_weight[i];
    level += noise_lsb * real'($dist_normal(noise_seed, 0, 1000)) / 1000.0;
    #1 comp = level > held;
  end

  // Sine source, one new value a frame
  bit  sine_on = 1'b0;
  int  frame_index = 0;
  real sine_amplitude = 456.0;
  real sine_cycles = 4007.0 / 8192.0;

  always @(posedge samp)
    if (sine_on) begin
      vin = sine_amplitude * $sin(2.0 * 3.14159265358979 * sine_cycles * frame_index);
      frame_index++;
    end

  // Helpers
  function automatic real nominal_lsb(input int i);
    return real'(nominal_weight(i)) / 65536.0;
  endfunction

  function automatic real learnt_lsb(input int i);
    return real'(dut.weight[i]) / 65536.0;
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
    realtime top_fall, samp_fall, samp_rise, top_fall_next, samp_fall_next;
    int      strobes_at_fall;
    bit      ok = 1'b1;
    logic [13:0] first_trial;

    cal_en = 1'b0;
    reset_dut();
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
    $display("timing: samp falls %.2f clocks after samp_top, samp_top high %.2f clocks, samp high %.2f clocks, %0d strobes, frame %.2f clocks, first trial %b",
             (samp_fall - top_fall) / PERIOD, (top_fall_next - samp_rise) / PERIOD,
             (samp_fall_next - samp_rise) / PERIOD, strobes - strobes_at_fall,
             (samp_fall_next - samp_fall) / PERIOD, first_trial);
    if (samp_fall - top_fall != PERIOD / 2) ok = 1'b0;
    if (top_fall_next - samp_rise != 5.5 * PERIOD) ok = 1'b0;
    if (samp_fall_next - samp_rise != 6.0 * PERIOD) ok = 1'b0;
    if (samp_fall_next - samp_fall != 32.0 * PERIOD) ok = 1'b0;
    if (strobes - strobes_at_fall != 26) ok = 1'b0;
    if (first_trial !== 14'b10_0000_0000_0001) ok = 1'b0;
    report("frame timing", ok);
  endtask

  // DC codes with exact nominal weights
  task automatic check_dc_codes();
    real         inputs [8] = '{-600.0, -301.0, -87.0, 0.0, 37.3, 123.0, 450.0, 600.0};
    int          expected [8] = '{0, 211, 425, 512, 549, 635, 962, 1023};
    logic [9:0]  value;
    bit          ok = 1'b1;

    for (int i = 0; i < 14; i++) true_weight[i] = nominal_lsb(i);
    noise_lsb = 0.0;
    sine_on = 1'b0;
    cal_en = 1'b0;
    reset_dut();
    foreach (inputs[k]) begin
      vin = inputs[k];
      repeat (3) next_code(value);
      $display("dc: input %8.2f LSB code %4d expected %4d", inputs[k], value, expected[k]);
      if (value !== 10'(expected[k])) ok = 1'b0;
    end
    for (int i = 0; i < 14; i++)
      if (dut.weight[i] !== nominal_weight(i)) ok = 1'b0;
    report("dc codes with cal_en low", ok);
  endtask

  // Background calibration
  task automatic check_calibration();
    real  error_pct [14] = '{4.0, -5.0, 3.0, -4.0, 5.0, -3.0, 4.5, -5.0, 3.5, -4.5, 5.0, -2.5, 4.0, -3.5};
    real  total, initial_error, final_error, error_before, error_after, upper, upper_target;
    logic [9:0] value;

    total = 0.0;
    for (int i = 0; i < 14; i++) begin
      true_weight[i] = nominal_lsb(i) * (1.0 + error_pct[i] / 100.0);
      total += true_weight[i];
    end
    for (int i = 0; i < 14; i++) true_weight[i] *= 512.0 / total;

    noise_lsb = NOISE_RMS;
    cal_en = 1'b1;
    frame_index = 0;
    sine_on = 1'b1;
    reset_dut();
    repeat (CAL_FRAMES) next_code(value);
    cal_en = 1'b0;
    next_code(value);
    sine_on = 1'b0;

    initial_error = 0.0;
    final_error = 0.0;
    total = 0.0;
    $display("calibration after %0d frames, mu 2^-%0d, informative frames of c11 to c13 %0d %0d %0d",
             CAL_FRAMES, dut.mu_shift, dut.informed[0], dut.informed[1], dut.informed[2]);
    $display("  weight      true   nominal    learnt  error before  error after");
    for (int i = 0; i < 14; i++) begin
      error_before = nominal_lsb(i) - true_weight[i];
      error_after  = learnt_lsb(i) - true_weight[i];
      initial_error += error_before < 0.0 ? -error_before : error_before;
      final_error += error_after < 0.0 ? -error_after : error_after;
      total += learnt_lsb(i);
      $display("  c%-2d   %10.4f %9.4f %9.4f %13.4f %12.4f", i, true_weight[i], nominal_lsb(i), learnt_lsb(i), error_before, error_after);
    end
    $display("  summed absolute error %.4f LSB before, %.4f LSB after, learnt sum %.4f LSB", initial_error, final_error, total);
    report($sformatf("calibration cuts the weight error by %.1f or more", IMPROVEMENT),
           final_error * IMPROVEMENT <= initial_error && total > 511.9 && total < 512.1);

    // The rescale holds c2 to c13 at full scale less the nominal c0 and c1, up to rounding.
    upper = 0.0;
    for (int i = 2; i < 14; i++) upper += learnt_lsb(i);
    upper_target = 512.0 - nominal_lsb(0) - nominal_lsb(1);
    $display("  c2 to c13 sum to %.5f LSB against %.5f LSB", upper, upper_target);
    report($sformatf("the rescale holds c2 to c13 within %.3f LSB of their share", UPPER_TOLERANCE),
           upper - upper_target < UPPER_TOLERANCE && upper_target - upper < UPPER_TOLERANCE);
  endtask

  initial begin
    check_frame_timing();
    check_dc_codes();
    check_calibration();
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
