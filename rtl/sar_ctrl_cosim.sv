// Wrapper of sar_ctrl for ngspice d_cosim with one input and one output vector.
//
// The first node of each d_cosim list is the most significant bit.
//
// | Vector       | Bits    | Signal      |
// |--------------|---------|-------------|
// | stimulus     | 4       | clk         |
// |              | 3       | rst_n       |
// |              | 2       | cal_en      |
// |              | 1       | selfcal     |
// |              | 0       | comp        |
// | response     | 29      | samp        |
// |              | 28      | samp_top    |
// |              | 27      | comp_clk    |
// |              | 26      | drv_en      |
// |              | 25:12   | dac[13:0]   |
// |              | 11      | valid       |
// |              | 10      | code_held   |
// |              | 9:0     | code[9:0]   |
`timescale 1ns / 1ps

module sar_ctrl_cosim (
  input  logic [4:0]  stimulus,
  output logic [29:0] response
);

  logic        samp, samp_top, comp_clk, drv_en, valid, code_held;
  logic [13:0] dac;
  logic [9:0]  code;

  sar_ctrl controller (
    .clk       (stimulus[4]),
    .rst_n     (stimulus[3]),
    .cal_en    (stimulus[2]),
    .selfcal   (stimulus[1]),
    .comp      (stimulus[0]),
    .samp      (samp),
    .samp_top  (samp_top),
    .comp_clk  (comp_clk),
    .drv_en    (drv_en),
    .dac       (dac),
    .code      (code),
    .valid     (valid),
    .code_held (code_held)
  );

  assign response = {samp, samp_top, comp_clk, drv_en, dac, valid, code_held, code};

endmodule
