// Sampler: cubic transfer and the tracking error left by the last step
`timescale 1ns / 1ps

module sampler_model (
  input  logic samp_top,
  input  logic samp,
  input  real  level,
  input  real  vin,
  input  real  fit0, fit1, fit2, fit3,
  input  real  track0, track1, track2,
  output real  held
);

  // Both are in LSB of the differential input, and the fits run in u = x / 512.
  real previous = 0.0;
  real u, settled, residue;

  // With samp low through tracking the bottom plates held the DAC's code, whose level is then
  // the held input exactly.
  always @(negedge samp_top) begin
    if (!samp) begin
      held     = level;
      previous = level;
    end else begin
      u        = vin / 512.0;
      settled  = 512.0 * (fit0 + u * (fit1 + u * (fit2 + u * fit3)));
      residue  = track0 + u * (track1 + u * track2);
      held     = settled + residue * (previous - vin);
      previous = vin;
    end
  end

endmodule
