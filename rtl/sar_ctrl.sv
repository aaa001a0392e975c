// Conversion and calibration controller of the dithered sub-binary SAR ADC.
// Every 32-clock frame samples once and converts the held charge twice, pass A with the dither
// capacitor forward and pass B with it reversed, searching thirteen capacitors in each pass.
// During the next frame we weigh both decision vectors one capacitor a clock, output their mean
// as the code. With cal_en high three frames in four are step-2 frames, which take an LMS step
// on c2 to c13. In every calibrating frame the dither capacitor's weight moves towards the mean
// pass difference, and c2 to c13 are rescaled to full scale less the nominal c0 and c1.
// The step size falls from 2^-4 to 2^-6 to 2^-8 as c11, c12 and c13 collect informative frames,
// those in which the capacitor is the most significant one that differs between the passes.
`timescale 1ns / 1ps

module sar_ctrl #(
  parameter int unsigned MU6_INFORMED = 15,
  parameter int unsigned MU8_INFORMED = 30
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cal_en,
  input  logic        comp,
  output logic        samp,
  output logic        samp_top,
  output logic        comp_clk,
  output logic        drv_en,
  output logic [13:0] dac,
  output logic [9:0]  code,
  output logic        valid
);

  `include "sar_weights.svh"

  localparam int COUNT_BITS = $clog2(MU8_INFORMED + 1);
  localparam logic [13:0] TOP_TRIAL = 14'b10_0000_0000_0000;
  localparam logic [13:0] STEP1_SEARCH = 14'b11_1111_1111_1110;
  localparam logic [13:0] STEP2_SEARCH = 14'b11_1111_1111_1101;
  localparam logic [13:0] RESCALED = 14'b11_1111_1111_1100;
  localparam logic signed [29:0] FULL_SCALE = 30'sd33554432;
  localparam logic signed [29:0] UPPER_SCALE = FULL_SCALE - 30'(nominal_weight(0)) - 30'(nominal_weight(1));
  localparam logic signed [29:0] CORRECTION_LIMIT = 30'sd524287;

  // Frame counter
  // cycle holds the number of the last rising edge, so "rising edge n" is cycle == n - 1 below
  // and "falling edge of n" is cycle == n.
  logic [4:0] cycle;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) cycle <= '0;
    else        cycle <= cycle + 5'd1;

  // Top-plate switch
  logic top_track;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)              top_track <= 1'b1;
    else if (cycle == 5'd4)  top_track <= 1'b0;
    else if (cycle == 5'd30) top_track <= 1'b1;

  // samp_top rises with samp on the falling edge of 31 and falls on rising edge 5. The two
  // flops never change on the same edge, so the gate cannot glitch.
  assign samp_top = samp & top_track;

  // Comparator strobe
  // drv_en comes from a falling-edge flop and covers exactly the 26 decision cycles, so it
  // doubles as the clock gate enable.
  assign comp_clk = clk & drv_en;

  // Successive approximation
  logic [13:0] trial, next_trial, decided, search_mask;
  logic [13:0] bits_a, bits_b;
  logic [1:0]  frame_count;
  logic        frame_step2, frame_cal, start_step2;

  assign start_step2 = cal_en && frame_count != 2'd3;
  assign search_mask = frame_step2 ? STEP2_SEARCH : STEP1_SEARCH;
  assign decided     = (dac & ~trial) | (comp ? 14'd0 : trial);

  // In step 2 the search skips c1, which carries the dither, and ends on c0.
  assign next_trial = (frame_step2 && trial[2]) ? 14'd1 : trial >> 1;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      samp        <= 1'b1;
      drv_en      <= 1'b0;
      dac         <= '0;
      trial       <= '0;
      bits_a      <= '0;
      bits_b      <= '0;
      frame_count <= '0;
      frame_step2 <= 1'b0;
      frame_cal   <= 1'b0;
    end else if (cycle == 5'd5) begin
      samp        <= 1'b0;
      drv_en      <= 1'b1;
      frame_count <= frame_count + 2'd1;
      frame_step2 <= start_step2;
      frame_cal   <= cal_en;
      trial       <= TOP_TRIAL;
      dac         <= TOP_TRIAL | (start_step2 ? 14'd2 : 14'd1);
    end else if (cycle == 5'd18) begin
      bits_a <= decided & search_mask;
      trial  <= TOP_TRIAL;
      dac    <= TOP_TRIAL;
    end else if (cycle == 5'd31) begin
      bits_b <= decided & search_mask;
      trial  <= '0;
      dac    <= '0;
      samp   <= 1'b1;
      drv_en <= 1'b0;
    end else if (cycle > 5'd5) begin
      trial <= next_trial;
      dac   <= decided | next_trial;
    end

  // Result of the last frame
  // Both decision vectors are copied on rising edge 0, because pass A of the new frame starts
  // overwriting bits_a long before the weights are updated.
  logic [13:0] result_a, result_b, update_mask;
  logic        result_step2, result_cal, result_ready;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      result_a     <= '0;
      result_b     <= '0;
      result_step2 <= 1'b0;
      result_cal   <= 1'b0;
      result_ready <= 1'b0;
    end else if (cycle == 5'd31) begin
      result_a     <= bits_a;
      result_b     <= bits_b;
      result_step2 <= frame_step2;
      result_cal   <= frame_cal;
      result_ready <= 1'b1;
    end

  // The LMS step is taken in step-2 frames only. There the dither, c1, moves the input by more
  // than c0, the last capacitor searched, so the error of a frame that crosses a threshold depends
  // less on where the input falls within the last step than it does in step 1.
  assign update_mask = result_step2 ? RESCALED : 14'd0;

  // Weights
  logic [25:0] weight [14];
  logic [25:0] weight_now;
  logic [3:0]  index, dither_index;
  logic        bit_a, bit_b, searched;

  assign index        = cycle[3:0];
  assign dither_index = result_step2 ? 4'd1 : 4'd0;
  assign searched     = result_step2 ? STEP2_SEARCH[index] : STEP1_SEARCH[index];
  assign weight_now   = weight[index];
  assign bit_a        = result_a[index];
  assign bit_b        = result_b[index];

  // A pass at an end of the range cuts the difference short, which would pull the dither's weight
  // down and bias the LMS step, so such frames leave the weights alone. Pass B is the higher one.
  logic at_end;

  assign at_end = result_b == (result_step2 ? STEP2_SEARCH : STEP1_SEARCH) || result_a == 14'd0;

  // Net count of raised update bits
  logic signed [4:0] raised_count;

  always_comb begin
    raised_count = '0;
    for (int i = 0; i < 14; i++)
      if (update_mask[i] && result_b[i] != result_a[i])
        raised_count = result_b[i] ? raised_count + 5'sd1 : raised_count - 5'sd1;
  end

  // Sums over the pair of passes
  // half_sum is (D_A + D_B) / 2 and difference is (D_B - D_A) / 2. weight_sum covers c2 to c13,
  // the weights that are rescaled.
  logic signed [27:0] half_sum, difference, weight_signed;
  logic [29:0]        weight_sum;
  logic [25:0]        dither_weight;

  assign weight_signed = signed'({2'b00, weight_now});

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      half_sum      <= '0;
      difference    <= '0;
      weight_sum    <= '0;
      dither_weight <= '0;
    end else if (cycle == 5'd31) begin
      half_sum      <= '0;
      difference    <= '0;
      weight_sum    <= '0;
      dither_weight <= '0;
    end else if (cycle < 5'd14) begin
      if (RESCALED[index])
        weight_sum <= weight_sum + {4'd0, weight_now};
      if (index == dither_index)
        dither_weight <= weight_now;
      if (bit_a && bit_b)
        half_sum <= half_sum + weight_signed;
      else if (!bit_a && !bit_b && searched)
        half_sum <= half_sum - weight_signed;
      if (bit_b && !bit_a)
        difference <= difference + weight_signed;
      else if (bit_a && !bit_b)
        difference <= difference - weight_signed;
    end

  // Informative frames of c11 to c13
  // Only the most significant differing capacitor is informed, because the capacitors below it
  // toggle too and the error then measures their sum against it, which trains none of them alone.
  // The counts saturate at MU8_INFORMED, so the step size never rises again before a reset.
  logic [COUNT_BITS-1:0] informed [3];
  logic [COUNT_BITS-1:0] fewest_informed;
  logic [2:0]            differ, informs;

  assign differ  = (result_a[13:11] ^ result_b[13:11]) & update_mask[13:11];
  assign informs = differ[2] ? 3'b100 : differ[1] ? 3'b010 : differ[0] ? 3'b001 : 3'b000;

  always_comb begin
    fewest_informed = informed[0];
    for (int i = 1; i < 3; i++)
      if (informed[i] < fewest_informed) fewest_informed = informed[i];
  end

  // Step size
  // mu_shift holds the step size of the frame being updated, chosen from the counts before that
  // frame, so a frame that brings the smallest count to a threshold still takes the old step. The
  // error is steady from rising edge 14 to the end of the update, so mu_step needs no register.
  logic signed [29:0] error, mu_step, rounded_code, shifted_4, shifted_6, shifted_8;
  logic [3:0]         mu_shift;

  assign error        = (30'(difference) - signed'({4'd0, dither_weight})) <<< 1;
  assign shifted_4    = (error + 30'sd8) >>> 4;
  assign shifted_6    = (error + 30'sd32) >>> 6;
  assign shifted_8    = (error + 30'sd128) >>> 8;
  assign mu_step      = mu_shift == 4'd8 ? shifted_8 : mu_shift == 4'd6 ? shifted_6 : shifted_4;
  assign rounded_code = ((30'(half_sum) + 30'sd32768) >>> 16) + 30'sd512;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int i = 0; i < 3; i++)
        informed[i] <= '0;
      mu_shift <= 4'd4;
      code     <= '0;
      valid    <= 1'b0;
    end else if (cycle == 5'd14) begin
      valid <= result_ready;
      if (rounded_code < 30'sd0)
        code <= 10'd0;
      else if (rounded_code > 30'sd1023)
        code <= 10'd1023;
      else
        code <= rounded_code[9:0];
      if (32'(fewest_informed) < MU6_INFORMED)
        mu_shift <= 4'd4;
      else if (32'(fewest_informed) < MU8_INFORMED)
        mu_shift <= 4'd6;
      else
        mu_shift <= 4'd8;
      if (result_ready && result_cal)
        for (int i = 0; i < 3; i++)
          if (informs[i] && 32'(informed[i]) < MU8_INFORMED)
            informed[i] <= informed[i] + 1'b1;
    end else begin
      valid <= 1'b0;
    end

  // Rescaling factor
  // After the update the sum of c2 to c13 is weight_sum - mu_step * raised_count, and it is held
  // at full scale less the nominal c0 and c1. c0 and c1 stay out of the rescale, because the
  // dither's weight moves in every frame and would otherwise shake the large weights with it.
  // We clamp the correction to +-8 LSB to keep the multiplier small. A larger error, seen only
  // early in calibration, is then removed over several frames.
  logic signed [29:0] updated_sum, sum_error, step_total;
  logic signed [19:0] correction;

  // raised_count stays within -12 to 12, so a 30 by 5 product is enough
  assign step_total  = mu_step * raised_count;
  assign updated_sum = 30'(signed'(weight_sum) - step_total);
  assign sum_error   = UPPER_SCALE - updated_sum;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      correction <= '0;
    else if (cycle == 5'd15) begin
      if (sum_error > CORRECTION_LIMIT)
        correction <= 20'(CORRECTION_LIMIT);
      else if (sum_error < -CORRECTION_LIMIT)
        correction <= 20'(-CORRECTION_LIMIT);
      else
        correction <= 20'(sum_error);
    end

  // Update and rescale
  // c0 and c1 take no LMS step, because a frame in which the last capacitor searched alone
  // differs has an error set by the quantisation residue, not by the weights. Instead the dither
  // steps in every frame as a capacitor high in pass A only, so it settles at the mean pass
  // difference over all frames. For an input spread over many steps the residue has no part in
  // that mean.
  // The clamped weight is below 2^26 and the correction within 2^19, so the product fits in 46 bits.
  logic signed [29:0] moved, scaled;
  logic [25:0]        moved_clamped;
  logic signed [45:0] product;
  logic [25:0]        new_weight;

  always_comb begin
    moved = signed'({4'd0, weight_now});
    if (update_mask[index] && bit_b && !bit_a)
      moved = moved - mu_step;
    else if (update_mask[index] && bit_a && !bit_b)
      moved = moved + mu_step;
    else if (index == dither_index)
      moved = moved + mu_step;
    if (moved < 30'sd0)
      moved_clamped = '0;
    else if (moved > 30'sd67108863)
      moved_clamped = '1;
    else
      moved_clamped = 26'(moved);
    product = signed'({1'b0, moved_clamped}) * correction;
    scaled  = signed'({4'd0, moved_clamped}) + 30'((product + 46'sd16777216) >>> 25);
    if (!RESCALED[index])
      new_weight = moved_clamped;
    else if (scaled < 30'sd0)
      new_weight = '0;
    else if (scaled > 30'sd67108863)
      new_weight = '1;
    else
      new_weight = 26'(scaled);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int i = 0; i < 14; i++)
        weight[i] <= nominal_weight(i);
    end else if (cycle >= 5'd16 && cycle < 5'd30 && result_ready && result_cal && !at_end) begin
      weight[index] <= new_weight;
    end

endmodule
