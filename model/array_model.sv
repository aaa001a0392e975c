// Capacitor array: the level that the DAC puts against the held input
`timescale 1ns / 1ps

module array_model (
  input  logic [13:0] dac,
  input  real         weight [14],
  output real         level
);

  always_comb begin
    level = 0.0;
    for (int i = 0; i < 14; i++)
      level += dac[i] ? weight[i] : -weight[i];
  end

endmodule
