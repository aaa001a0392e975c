// Comparator: offset and Gaussian noise referred to the input
`timescale 1ns / 1ps

module comparator_model (
  input  logic        strobe,
  input  real         level,
  input  real         held,
  input  real         offset,
  input  real         noise_rms,
  input  logic [63:0] seed,
  input  logic        reseed,
  output logic        comp
);

  // xorshift64* and Box-Muller, so that a seed gives the same noise under every simulator
  logic [63:0] state = 64'd1;

  function automatic real uniform();
    state = state ^ (state >> 12);
    state = state ^ (state << 25);
    state = state ^ (state >> 27);
    return (real'((state * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real radius, angle;
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle  = 6.283185307179586 * uniform();
    return radius * $cos(angle);
  endfunction

  always @(posedge reseed) state = (seed == 64'd0) ? 64'd1 : seed;

  // comp is high when the DAC level is above the held input
  always @(posedge strobe)
    comp <= level + offset + noise_rms * gaussian() > held;

endmodule
