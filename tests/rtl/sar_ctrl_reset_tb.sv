// Reset test of the SAR controller: no output may be unknown from reset through four frames.
`timescale 1ns / 1ps

module sar_ctrl_reset_tb;

  localparam real PERIOD = 312.5;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        cal_en = 1'b1;
  logic        comp = 1'b0;
  logic        samp, samp_top, comp_clk, drv_en, valid;
  logic [13:0] dac;
  logic [9:0]  code;

  sar_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // The comparator answers every strobe, alternating, so both branches of the search are taken.
  always @(negedge comp_clk) comp = ~comp;

  int unknown = 0;
  int samples = 0;

  task automatic sample();
    samples++;
    if ($isunknown({samp, samp_top, comp_clk, drv_en, dac, code, valid})) unknown++;
  endtask

  // rst_n starts unknown, as at power-up, and its fall is the reset.
  initial begin
    #1 rst_n = 1'b0;
    #1 sample();
    repeat (2) @(negedge clk);
    #20 rst_n = 1'b1;
    repeat (4 * 64) begin
      @(clk);
      #1 sample();
    end
    if (samples != 4 * 64 + 1) $fatal(1, "only %0d samples were taken", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
