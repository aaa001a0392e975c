// Converter-like stimulus for the controller's switching activity, dumped for the power report.
`timescale 1ns / 1ps

module ctrl_activity_tb;

  parameter int FRAMES = 64;
  parameter int SELFCAL_HIGH = 16;
  parameter string VCD = "ctrl_activity.vcd";

  localparam real PERIOD = 312.5;
  localparam real NOISE_RMS = 0.15;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        cal_en = 1'b1;
  logic        selfcal = 1'b1;
  logic        comp = 1'b0;
  logic        samp, samp_top, comp_clk, drv_en, valid, code_held;
  logic [13:0] dac;
  logic [9:0]  code;

  sar_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  `include "sar_reset_weights.svh"

  // Behavioural array with a few percent of mismatch, rescaled to +-512 LSB
  real error_pct [14] = '{4.0, -5.0, 3.0, -4.0, 5.0, -3.0, 4.5, -5.0, 3.5, -4.5, 5.0, -2.5, 4.0, -3.5};
  real true_weight [14];
  real total;

  initial begin
    total = 0.0;
    for (int i = 0; i < 14; i++) begin
      true_weight[i] = real'(reset_weight(i)) / 65536.0 * (1.0 + error_pct[i] / 100.0);
      total += true_weight[i];
    end
    for (int i = 0; i < 14; i++) true_weight[i] *= 512.0 / total;
  end

  // Slow sine input, a new value as each frame's tracking starts. The sampler holds the input at
  // the fall of samp_top, or the level of the drivers' code when samp stayed low (self-calibration).
  real vin = 0.0;
  real held = 0.0;
  real level;
  int  frame_index = 0;

  always @(posedge samp_top) begin
    vin = 450.0 * $sin(2.0 * 3.14159265358979 * 5.3 * frame_index / FRAMES);
    frame_index++;
  end

  function automatic real dac_level();
    real sum = 0.0;
    for (int i = 0; i < 14; i++)
      sum += dac[i] ? true_weight[i] : -true_weight[i];
    return sum;
  endfunction

  always @(negedge samp_top) held = samp ? vin : dac_level();

  // Comparator with a little noise from a fixed seed, settled 40 ns after the strobe
  int noise_seed = 20240611;

  always @(posedge comp_clk) begin
    level = dac_level() + NOISE_RMS * real'($dist_normal(noise_seed, 0, 1000)) / 1000.0;
    #40 comp = level > held;
  end

  // Reset over two clocks, then the dump
  // selfcal is high for the first SELFCAL_HIGH frames, so the dump holds the start of the
  // self-calibration burst, which steps in most frames, and then background calibration.
  int codes = 0;
  int held_codes = 0;

  always @(posedge valid) begin
    codes++;
    if (code_held) held_codes++;
  end

  initial begin
    $dumpfile(VCD);
    $dumpvars(0, dut);
    repeat (2) @(negedge clk);
    #20 rst_n = 1'b1;
    repeat (32 * SELFCAL_HIGH) @(posedge clk);
    selfcal = 1'b0;
    repeat (32 * (FRAMES - SELFCAL_HIGH)) @(posedge clk);
    $display("frames = %0d", FRAMES);
    $display("codes = %0d", codes);
    $display("held_codes = %0d", held_codes);
    $finish;
  end

endmodule
