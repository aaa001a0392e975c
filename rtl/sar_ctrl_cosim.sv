// Wrapper of sar_ctrl for ngspice d_cosim with one input and one output vector.
//
// The first node of each d_cosim list is the most significant bit.
//
// | Vector       | Bits    | Signal      |
// |--------------|---------|-------------|
// | stimulus     | 3       | clk         |
// |              | 2       | rst_n       |
// |              | 1       | cal_en      |
// |              | 0       | comp        |
// | response     | 28      | samp        |
// |              | 27      | samp_top    |
// |              | 26      | comp_clk    |
// |              | 25      | drv_en      |
// |              | 24:11   | dac[13:0]   |
// |              | 10      | valid       |
// |              | 9:0     | code[9:0]   |
`timescale 1ns / 1ps

module sar_ctrl_cosim (
  input  logic [3:0]  stimulus,
  output logic [28:0] response
);

  logic        samp, samp_top, comp_clk, drv_en, valid;
  logic [13:0] dac;
  logic [9:0]  code;

  sar_ctrl controller (
    .clk      (stimulus[3]),
    .rst_n    (stimulus[2]),
    .cal_en   (stimulus[1]),
    .comp     (stimulus[0]),
    .samp     (samp),
    .samp_top (samp_top),
    .comp_clk (comp_clk),
    .drv_en   (drv_en),
    .dac      (dac),
    .code     (code),
    .valid    (valid)
  );

  assign response = {samp, samp_top, comp_clk, drv_en, dac, valid, code};

endmodule
