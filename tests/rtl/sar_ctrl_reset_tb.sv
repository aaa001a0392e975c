// Reset test of the SAR controller: no output may be unknown from reset through eight frames.
`timescale 1ns / 1ps

module sar_ctrl_reset_tb;

  localparam real PERIOD = 312.5;
  localparam int  FRAMES = 8;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        cal_en = 1'b1;
  logic        selfcal = 1'b0;
  logic        comp = 1'b0;
  logic        samp, samp_top, comp_clk, drv_en, valid, code_held;
  logic [13:0] dac;
  logic [9:0]  code;

  sar_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // The comparator answers every strobe, alternating, so both branches of the search are taken.
  always @(negedge comp_clk) comp = ~comp;

  int unknown = 0;
  int samples = 0;
  int held_codes = 0;

  always @(posedge valid) if (code_held === 1'b1) held_codes++;

  task automatic sample();
    samples++;
    if ($isunknown({samp, samp_top, comp_clk, drv_en, dac, code, valid, code_held})) unknown++;
  endtask

  // The modes change mid-frame and off the clock edges, so that the synchronizers, the
  // self-calibration frames and their held codes all run from reset.
  initial begin
    #(1.3 * 32 * PERIOD + 41.0) selfcal = 1'b1;
    #(1.4 * 32 * PERIOD) cal_en = 1'b0;
    #(2.3 * 32 * PERIOD + 7.0) selfcal = 1'b0;
    #(0.6 * 32 * PERIOD) cal_en = 1'b1;
    #(1.1 * 32 * PERIOD + 13.0) selfcal = 1'b1;
  end

  // rst_n starts unknown, as at power-up, and its fall is the reset.
  initial begin
    #1 rst_n = 1'b0;
    #1 sample();
    repeat (2) @(negedge clk);
    #20 rst_n = 1'b1;
    repeat (FRAMES * 64) begin
      @(clk);
      #1 sample();
    end
    if (samples != FRAMES * 64 + 1) $fatal(1, "only %0d samples were taken", samples);
    if (held_codes == 0) $fatal(1, "no self-calibration frame was run");
    $display("held codes %0d of %0d frames", held_codes, FRAMES);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
