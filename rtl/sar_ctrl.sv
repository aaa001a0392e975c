// Conversion and calibration controller of the dithered sub-binary SAR ADC.
// Every 32-clock frame samples once and converts the held charge twice, pass A with the dither
// capacitor forward and pass B with it reversed, searching thirteen capacitors in each pass.
// During the next frame we weigh both decision vectors one capacitor a clock and output their
// mean as the code, and a calibrating frame then takes an LMS step on c2 to c13 and rescales
// the weights to full scale. A weight only moves on evidence that the input can give (see the
// controller notes for the rules), and a self-calibration frame converts a code that the drivers
// held on the bottom plates instead of the input, so the array trains itself on any input.
`timescale 1ns / 1ps

module sar_ctrl #(
  parameter int unsigned MU6_INFORMED = 15,
  parameter int unsigned MU8_INFORMED = 30,
  parameter int unsigned SELFCAL_FRAMES = 4096,
  parameter int unsigned SERVICE_PERIOD = 16
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cal_en,
  input  logic        selfcal,
  input  logic        comp,
  output logic        samp,
  output logic        samp_top,
  output logic        comp_clk,
  output logic        drv_en,
  output logic [13:0] dac,
  output logic [9:0]  code,
  output logic        valid,
  output logic        code_held
);

  `include "sar_reset_weights.svh"

  localparam logic [13:0] TOP_TRIAL = 14'b10_0000_0000_0000;
  localparam logic [13:0] STEP1_SEARCH = 14'b11_1111_1111_1110;
  localparam logic [13:0] STEP2_SEARCH = 14'b11_1111_1111_1101;
  localparam logic [13:0] RESCALED = 14'b11_1111_1111_1100;
  localparam logic [13:0] LOWER = 14'b00_0000_0011_1100;
  localparam logic signed [29:0] FULL_SCALE = 30'sd33554432;
  localparam logic signed [29:0] CORRECTION_LIMIT = 30'sd524287;
  localparam logic signed [29:0] RESCALE_DEADBAND = 30'sd1024;

  // A background frame counts four times as much as a self-calibration frame towards the
  // step size, because self-calibration informs the upper capacitors far more often.
  localparam int unsigned BACKGROUND_COUNT = 4;
  localparam int unsigned MU6_COUNT = BACKGROUND_COUNT * MU6_INFORMED;
  localparam int unsigned MU8_COUNT = BACKGROUND_COUNT * MU8_INFORMED;
  localparam int COUNT_BITS = $clog2(MU8_COUNT + 1);

  // Dither blocks: 256 background frames in four quarters, the codes of each spanning 16 LSB
  localparam int BLOCK_BITS = 8;
  localparam logic [9:0] SPAN_MIN = 10'd16;

  // Reset and mode synchronizers
  // rst_n clears everything at once and is released on a rising edge after two flops. samp's
  // reset is released one clock earlier, so that frame 0 starts tracking on the falling edge
  // before its rising edge 0, as every frame does. That flop reads reset_n as data there, half a
  // clock after the rising edge that moves it.
  logic [1:0] reset_pipe;
  /* verilator lint_off SYNCASYNCNET */
  logic       reset_n;
  /* verilator lint_on SYNCASYNCNET */
  logic       track_reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_pipe <= '0;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_n       = reset_pipe[1];
  assign track_reset_n = reset_pipe[0];

  logic [1:0] cal_pipe, selfcal_pipe;
  logic       cal_on, selfcal_on;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      cal_pipe     <= '0;
      selfcal_pipe <= '0;
    end else begin
      cal_pipe     <= {cal_pipe[0], cal_en};
      selfcal_pipe <= {selfcal_pipe[0], selfcal};
    end

  assign cal_on     = cal_pipe[1];
  assign selfcal_on = selfcal_pipe[1];

  // Frame counter
  // cycle holds the number of the last rising edge, so "rising edge n" is cycle == n - 1 below
  // and "falling edge of n" is cycle == n.
  logic [4:0] cycle;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) cycle <= '0;
    else          cycle <= cycle + 5'd1;

  // Top-plate switch
  logic top_track;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)            top_track <= 1'b1;
    else if (cycle == 5'd4)  top_track <= 1'b0;
    else if (cycle == 5'd30) top_track <= 1'b1;

  // samp_top rises with samp, or with hold_track in a self-calibration frame, on the falling
  // edge of 31 and falls on rising edge 5. The flops never change on the same edge, so the
  // gate cannot glitch.
  logic hold_track;

  assign samp_top = (samp | hold_track) & top_track;

  // Comparator strobe
  // strobe_en comes from a falling-edge flop and covers exactly the 26 decision cycles, so it
  // doubles as the clock gate enable. drv_en also stays high while a self-calibration code is
  // held, so it cannot gate the strobe.
  logic strobe_en;

  assign comp_clk = clk & strobe_en;

  // Self-calibration schedule
  // A burst of SELFCAL_FRAMES frames follows reset, or selfcal rising, and then one frame in
  // SERVICE_PERIOD while selfcal stays high. next_selfcal is settled before the falling edge of
  // 31, where the next frame's tracking begins.
  logic [$clog2(SELFCAL_FRAMES + 1)-1:0] burst_left;
  logic [$clog2(SERVICE_PERIOD)-1:0]     service_count;
  logic                                  selfcal_seen, next_selfcal;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      burst_left    <= '0;
      service_count <= '0;
      selfcal_seen  <= 1'b0;
      next_selfcal  <= 1'b0;
    end else if (cycle == 5'd29) begin
      selfcal_seen <= selfcal_on;
      if (!selfcal_on) begin
        burst_left   <= '0;
        next_selfcal <= 1'b0;
      end else if (!selfcal_seen) begin
        burst_left   <= ($bits(burst_left))'(SELFCAL_FRAMES - 1);
        next_selfcal <= 1'b1;
      end else if (burst_left != '0) begin
        burst_left   <= burst_left - 1'b1;
        next_selfcal <= 1'b1;
      end else begin
        service_count <= service_count + 1'b1;
        next_selfcal  <= service_count == '0;
      end
    end

  // Successive approximation
  // In an inverted frame both the DAC and the comparator are complemented, so the search sees
  // the negated input against the negated comparator offset. Self-calibration uses it to place
  // its code exactly on either side of a decision level, whatever the sign of the offset.
  logic [13:0] dac_bits, trial, next_trial, decided, search_mask, selfcal_code;
  logic [13:0] bits_a, bits_b;
  logic [3:0]  selfcal_target, frame_target;
  logic [15:0] lfsr;
  logic        frame_step2, frame_cal, frame_selfcal, frame_invert, start_step2;
  logic [3:0]  done_target;
  logic        done_selfcal, done_invert;
  logic        selfcal_invert, comp_seen;

  assign dac         = dac_bits ^ {14{frame_invert}};
  assign comp_seen   = comp ^ frame_invert;
  // One background frame in four is a step-1 frame, chosen at random. On a fixed pattern a tone
  // repeating every 100 frames showed c0's block learning only 25 of its positions.
  assign start_step2 = frame_selfcal || (cal_on && lfsr[5:4] != 2'b11);
  assign search_mask = frame_step2 ? STEP2_SEARCH : STEP1_SEARCH;
  assign decided     = (dac_bits & ~trial) | (comp_seen ? 14'd0 : trial);

  // In step 2 the search skips c1, which carries the dither, and ends on c0.
  assign next_trial = (frame_step2 && trial[2]) ? 14'd1 : trial >> 1;

  // Bottom-plate switches
  // Reset holds samp, and with it samp_top, low. Every sampling switch is then open and the
  // bootstraps charge, however long the reset lasts, so frame 0 samples with boosted gates.
  always_ff @(negedge clk or negedge track_reset_n)
    if (!track_reset_n)                       samp <= 1'b0;
    else if (!reset_n)                        samp <= 1'b1;
    else if (cycle == 5'd5)                   samp <= 1'b0;
    else if (cycle == 5'd31 && !next_selfcal) samp <= 1'b1;

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      hold_track    <= 1'b0;
      drv_en        <= 1'b0;
      strobe_en     <= 1'b0;
      dac_bits      <= '0;
      trial         <= '0;
      bits_a        <= '0;
      bits_b        <= '0;
      frame_step2   <= 1'b0;
      frame_cal     <= 1'b0;
      frame_selfcal <= 1'b0;
      frame_invert  <= 1'b0;
      frame_target  <= '0;
      done_selfcal  <= 1'b0;
      done_invert   <= 1'b0;
      done_target   <= '0;
    end else if (cycle == 5'd5) begin
      hold_track  <= 1'b0;
      drv_en      <= 1'b1;
      strobe_en   <= 1'b1;
      frame_step2 <= start_step2;
      frame_cal   <= cal_on || frame_selfcal;
      trial       <= TOP_TRIAL;
      dac_bits    <= TOP_TRIAL | (start_step2 ? 14'd2 : 14'd1);
    end else if (cycle == 5'd18) begin
      bits_a   <= decided & search_mask;
      trial    <= TOP_TRIAL;
      dac_bits <= TOP_TRIAL;
    end else if (cycle == 5'd31) begin
      bits_b        <= decided & search_mask;
      trial         <= '0;
      strobe_en     <= 1'b0;
      // the finished frame's mode, kept for its result, before the next frame's is set
      done_selfcal  <= frame_selfcal;
      done_invert   <= frame_invert;
      done_target   <= frame_target;
      frame_selfcal <= next_selfcal;
      frame_target  <= selfcal_target;
      if (next_selfcal) begin
        // the drivers hold the code while the top plates track VCM
        dac_bits     <= selfcal_code;
        frame_invert <= selfcal_invert;
        hold_track   <= 1'b1;
      end else begin
        dac_bits     <= '0;
        frame_invert <= 1'b0;
        drv_en       <= 1'b0;
      end
    end else if (cycle > 5'd5) begin
      trial    <= next_trial;
      dac_bits <= decided | next_trial;
    end

  // Result of the last frame
  // Both decision vectors are copied on rising edge 0, because pass A of the new frame starts
  // overwriting bits_a long before the weights are updated.
  logic [13:0] result_a, result_b;
  logic [3:0]  result_target;
  logic        result_step2, result_cal, result_selfcal, result_invert, result_ready;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      result_a       <= '0;
      result_b       <= '0;
      result_step2   <= 1'b0;
      result_cal     <= 1'b0;
      result_selfcal <= 1'b0;
      result_invert  <= 1'b0;
      result_target  <= '0;
      result_ready   <= 1'b0;
    end else if (cycle == 5'd31) begin
      result_a       <= bits_a;
      result_b       <= bits_b;
      result_step2   <= frame_step2;
      result_cal     <= frame_cal;
      result_selfcal <= done_selfcal;
      result_invert  <= done_invert;
      result_target  <= done_target;
      result_ready   <= 1'b1;
    end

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
  logic at_end, frame_used;

  assign at_end     = result_b == (result_step2 ? STEP2_SEARCH : STEP1_SEARCH) || result_a == 14'd0;
  assign frame_used = result_ready && result_cal && !at_end;

  // Sums over the pair of passes
  // half_sum is (D_A + D_B) / 2 and difference is (D_B - D_A) / 2. weight_sum covers all
  // fourteen weights, so the rescale holds the learnt dither weights inside full scale.
  logic signed [27:0] half_sum, difference, weight_signed;
  logic [29:0]        weight_sum;
  logic [25:0]        dither_weight;

  assign weight_signed = signed'({2'b00, weight_now});

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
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

  // Informed capacitor
  // A step-2 frame informs the most significant of c2 to c13 whose decisions differ between the
  // passes. The capacitors below it toggle too, and the error then measures their sum against
  // it, so only the informed one counts towards the step size.
  logic [13:0] differ;
  logic [3:0]  informed_index;
  logic        informative;

  assign differ      = (result_a ^ result_b) & RESCALED;
  assign informative = result_step2 && differ != '0;

  always_comb begin
    informed_index = '0;
    for (int i = 2; i < 14; i++)
      if (differ[i]) informed_index = 4'(i);
  end

  // Background evidence
  // A background frame steps only if the codes of the last 64 background frames spanned 16 LSB
  // or more, which stops DC, including DC at the edge of a window that informs k only when the
  // noise lets it. A periodic input informs k at the same few positions, period after period, and
  // would pull the weight towards the quantisation residue there. c11 to c13 have one to four
  // decision levels, so for them k must have been informed in none of the background step-2
  // frames of its last epoch and in none before it in this one. Epochs of 256 such frames for
  // c12 and c13 and 128 for c11 cover periods up to about 340 and 170 frames, and reject about
  // a sixth of a busy input's informative frames, which come every 4000, 1600 and 750 frames.
  // Longer epochs kept the step size of one seed in three from reaching 2^-8. c2 to c10 have
  // eight or more levels and a busy input informs them every few frames, so for them the level
  // itself, the decisions above k, must differ from those of k's last few steps: the last two
  // for c10, which has 8 levels, four for c9 and eight for c2 to c8.
  function automatic int unsigned epoch_bits(input int unsigned k);
    case (k)
      13, 12:  epoch_bits = 8;
      default: epoch_bits = 7;
    endcase
  endfunction

  function automatic logic [5:0] level_tag(input logic [13:0] bits, input logic [3:0] k);
    logic [13:0] above;
    above = bits & ~((14'd2 << k) - 14'd1);
    return above[5:0] ^ above[11:6] ^ {4'd0, above[13:12]};
  endfunction

  function automatic int unsigned level_depth(input int unsigned k);
    case (k)
      10:      level_depth = 2;
      9:       level_depth = 4;
      default: level_depth = 8;
    endcase
  endfunction

  logic [9:0]  epoch_count;
  logic [13:0] informed_now, informed_last, epoch_end;
  logic [5:0]  level_seen [2:10][8];
  logic [5:0]  level_now;
  logic        background_step2, fresh, quarter_spread;

  assign background_step2 = frame_used && result_step2 && !result_selfcal;
  assign level_now        = level_tag(result_b, informed_index);

  always_comb begin
    fresh = 1'b1;
    if (informed_index >= 4'd11)
      fresh = !informed_now[informed_index] && !informed_last[informed_index];
    else
      for (int depth = 0; depth < 8; depth++)
        if (depth < level_depth(32'(informed_index)) && level_now == level_seen[informed_index][depth])
          fresh = 1'b0;
    fresh = fresh && quarter_spread;
  end

  always_comb
    for (int i = 0; i < 14; i++)
      epoch_end[i] = (epoch_count & 10'((1 << epoch_bits(i)) - 1)) == 10'((1 << epoch_bits(i)) - 1);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      epoch_count   <= '0;
      informed_now  <= '0;
      informed_last <= '0;
      for (int i = 2; i <= 10; i++)
        for (int depth = 0; depth < 8; depth++)
          level_seen[i][depth] <= '0;
    end else if (cycle == 5'd14 && background_step2) begin
      epoch_count <= epoch_count + 1'b1;
      for (int i = 11; i < 14; i++)
        if (epoch_end[i]) begin
          informed_last[i] <= informed_now[i] || (informative && informed_index == 4'(i));
          informed_now[i]  <= 1'b0;
        end else if (informative && informed_index == 4'(i)) begin
          informed_now[i] <= 1'b1;
        end
      if (informative && fresh && informed_index <= 4'd10) begin
        level_seen[informed_index][0] <= level_now;
        for (int depth = 1; depth < 8; depth++)
          level_seen[informed_index][depth] <= level_seen[informed_index][depth - 1];
      end
    end

  // A self-calibration frame always steps, a background frame only on fresh evidence. Once the
  // step size is at its smallest, background frames leave c2 to c5 alone. They have hundreds of
  // decision levels, so a periodic input informs them at more levels than the memory above
  // holds, and a busy input has informed them thousands of times by then.
  logic        lms_on, lower_held;
  logic [13:0] update_mask;
  logic [3:0]  mu_shift;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      lms_on     <= 1'b0;
      lower_held <= 1'b0;
    end else if (cycle == 5'd14) begin
      lms_on     <= frame_used && informative && (result_selfcal || (fresh && !(mu_shift == 4'd8 && informed_index <= 4'd5)));
      lower_held <= !result_selfcal && mu_shift == 4'd8;
    end

  assign update_mask = !lms_on ? 14'd0 : lower_held ? RESCALED & ~LOWER : RESCALED;

  // Net count of raised update bits
  logic signed [4:0] raised_count;

  always_comb begin
    raised_count = '0;
    for (int i = 0; i < 14; i++)
      if (update_mask[i] && result_b[i] != result_a[i])
        raised_count = result_b[i] ? raised_count + 5'sd1 : raised_count - 5'sd1;
  end

  // Step size
  // One count each for c11, c12 and c13 collects informative frames that stepped, four a
  // background frame and one a self-calibration frame. mu_shift holds the step size of the frame
  // being updated, chosen from the counts before that frame. The counts saturate, so the step
  // size never rises again before a reset.
  logic [COUNT_BITS-1:0] informed [3];
  logic [COUNT_BITS-1:0] fewest_informed;
  logic signed [29:0]    error, mu_step, rounded_code, shifted_4, shifted_6, shifted_8;

  always_comb begin
    fewest_informed = informed[0];
    for (int i = 1; i < 3; i++)
      if (informed[i] < fewest_informed) fewest_informed = informed[i];
  end

  assign error        = (30'(difference) - signed'({4'd0, dither_weight})) <<< 1;
  assign shifted_4    = (error + 30'sd8) >>> 4;
  assign shifted_6    = (error + 30'sd32) >>> 6;
  assign shifted_8    = (error + 30'sd128) >>> 8;
  assign mu_step      = mu_shift == 4'd8 ? shifted_8 : mu_shift == 4'd6 ? shifted_6 : shifted_4;
  assign rounded_code = ((30'(half_sum) + 30'sd32768) >>> 16) + 30'sd512;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      for (int i = 0; i < 3; i++)
        informed[i] <= '0;
      mu_shift  <= 4'd4;
      code      <= '0;
      valid     <= 1'b0;
      code_held <= 1'b0;
    end else if (cycle == 5'd14) begin
      valid     <= result_ready;
      code_held <= result_selfcal;
      if (!result_selfcal) begin
        if (rounded_code < 30'sd0)
          code <= 10'd0;
        else if (rounded_code > 30'sd1023)
          code <= 10'd1023;
        else
          code <= rounded_code[9:0];
      end
      if (32'(fewest_informed) < MU6_COUNT)
        mu_shift <= 4'd4;
      else if (32'(fewest_informed) < MU8_COUNT)
        mu_shift <= 4'd6;
      else
        mu_shift <= 4'd8;
    end else if (cycle == 5'd15) begin
      valid <= 1'b0;
      if (lms_on && informed_index >= 4'd11)
        for (int i = 0; i < 3; i++)
          if (informed_index == 4'(11 + i))
            informed[i] <= 32'(informed[i]) + (result_selfcal ? 1 : BACKGROUND_COUNT) > MU8_COUNT
                           ? COUNT_BITS'(MU8_COUNT)
                           : informed[i] + COUNT_BITS'(result_selfcal ? 1 : BACKGROUND_COUNT);
    end else begin
      valid <= 1'b0;
    end

  // Dither weights
  // The dither's weight is the mean pass difference over an input spread across many steps, and
  // at DC that difference is set by the quantisation residue alone. Each dither's error is summed
  // over a block of 256 background frames and applied, with a gain of 2^-10 a frame, only if the
  // codes of every quarter of the block spanned SPAN_MIN or more, so a block in which the input
  // stopped is dropped whole. Self-calibration frames hold an exact sum of the array's own
  // capacitors, whose pass difference is not twice the dither's weight, so they add nothing.
  logic signed [35:0] dither_error [2];
  logic [BLOCK_BITS-1:0] block_count;
  logic [9:0]          block_low, block_high, code_now;
  logic                block_end, quarter_end, block_spread, dither_apply;

  assign code_now    = rounded_code < 30'sd0 ? 10'd0 : rounded_code > 30'sd1023 ? 10'd1023 : rounded_code[9:0];
  assign block_end   = block_count == '1;
  assign quarter_end = block_count[BLOCK_BITS-3:0] == '1;

  // the block ends with this frame, and every quarter of it, this one included, was spread
  assign dither_apply = block_end && block_spread && block_high - block_low >= SPAN_MIN;

  // A dither's weight stays within 1/16 of its reset value, several times the mismatch of its
  // plate. The mean pass difference of a periodic input is set by the few positions it visits,
  // and a tone repeating every 100 frames moved c0 by 0.04 LSB, a fifth of its weight.
  function automatic logic [25:0] stepped(input int unsigned plate, input logic [25:0] value,
                                          input logic signed [35:0] sum);
    logic signed [36:0] moved_value, low, high;
    logic [25:0]        start;
    start       = reset_weight(plate);
    moved_value = 37'(signed'({1'b0, value})) + ((37'(sum) + 37'sd512) >>> 10);
    low         = 37'({1'b0, start - (start >> 4)});
    high        = 37'({1'b0, start + (start >> 4)});
    if (moved_value < low)
      return 26'(low);
    else if (moved_value > high)
      return 26'(high);
    else
      return 26'(moved_value);
  endfunction

  // Rescaling factor
  // After the update the weights sum to weight_sum - mu_step * raised_count, and c2 to c13 are
  // scaled so that the sum returns to full scale. We clamp the correction to +-8 LSB to keep the
  // multiplier small. A larger error, seen only early in calibration, is then removed over
  // several frames. Errors of 1/64 LSB or less are left alone. Rescaling them in every frame
  // gives c7 to c9 shares of about an ulp, which round the same way frame after frame, and
  // walked them by 0.2 LSB in 300,000 frames of DC or of a periodic input.
  logic signed [29:0] updated_sum, sum_error, step_total;
  logic signed [19:0] correction;

  // raised_count stays within -12 to 12, so a 30 by 5 product is enough
  assign step_total  = mu_step * raised_count;
  assign updated_sum = 30'(signed'(weight_sum) - step_total);
  assign sum_error   = FULL_SCALE - updated_sum;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      correction <= '0;
    else if (cycle == 5'd15) begin
      if (sum_error > CORRECTION_LIMIT)
        correction <= 20'(CORRECTION_LIMIT);
      else if (sum_error < -CORRECTION_LIMIT)
        correction <= 20'(-CORRECTION_LIMIT);
      else if (sum_error <= RESCALE_DEADBAND && sum_error >= -RESCALE_DEADBAND)
        correction <= '0;
      else
        correction <= 20'(sum_error);
    end

  // Update and rescale
  // c0 and c1 take no LMS step, because a frame in which the last capacitor searched alone
  // differs has an error set by the quantisation residue, not by the weights.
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

  // The dither weights change on rising edge 16 of a block's last frame, ahead of the rescale,
  // which then carries their change into c2 to c13 in the next calibrating frame.
  logic background_used;

  assign background_used = frame_used && !result_selfcal;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      for (int i = 0; i < 14; i++)
        weight[i] <= reset_weight(i);
      for (int i = 0; i < 2; i++)
        dither_error[i] <= '0;
      block_count  <= '0;
      block_low    <= 10'd1023;
      block_high   <= 10'd0;
      block_spread   <= 1'b1;
      quarter_spread <= 1'b0;
    end else if (cycle == 5'd14 && background_used) begin
      dither_error[result_step2] <= dither_error[result_step2] + 36'(error >>> 1);
      if (code_now < block_low)  block_low  <= code_now;
      if (code_now > block_high) block_high <= code_now;
    end else if (cycle == 5'd15 && background_used) begin
      block_count <= block_count + 1'b1;
      if (quarter_end) begin
        block_low      <= 10'd1023;
        block_high     <= 10'd0;
        quarter_spread <= block_high - block_low >= SPAN_MIN;
        if (block_high - block_low < SPAN_MIN) block_spread <= 1'b0;
      end
      if (block_end) begin
        if (dither_apply) begin
          weight[0] <= stepped(0, weight[0], dither_error[0]);
          weight[1] <= stepped(1, weight[1], dither_error[1]);
        end
        for (int i = 0; i < 2; i++)
          dither_error[i] <= '0;
        block_spread <= 1'b1;
      end
    end else if (cycle >= 5'd16 && cycle < 5'd30 && frame_used && RESCALED[index]) begin
      weight[index] <= new_weight;
    end

  // Self-calibration code
  // The code places the held charge at c_k's decision level plus a small positive offset, with
  // c13 high below it so that the search reaches c_k with c13 kept and the rest low. It is
  // built from c_k and a greedy choice of c0 to c5, below k, on their reset weights. The target
  // k cycles from c13 down to c2, because c2 to c5 are not trained on their own in the frames of
  // the others, where they only toggle with them. The offset tracks the comparator's, in 1/16
  // LSB: it rises when both
  // passes dropped c_k and falls when both kept it. A jitter of up to 15/16 LSB from an LFSR
  // spreads the informative frames across the window between the passes' levels, so the LMS
  // step sees every position there. A negative offset estimate inverts the frame.
  logic signed [7:0] offset_estimate;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      lfsr            <= 16'hACE1;
      offset_estimate <= '0;
      selfcal_target  <= 4'd13;
    end else if (cycle == 5'd20) begin
      lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      if (result_ready && result_selfcal) begin
        selfcal_target <= result_target == 4'd2 ? 4'd13 : result_target - 4'd1;
        // c2 to c5 have too few capacitors below them to reach every offset, so only the
        // frames of c6 and up move the estimate
        if (result_target >= 4'd6 && result_a[result_target] && result_b[result_target])
          offset_estimate <= result_invert ? saturated(offset_estimate, 1) : saturated(offset_estimate, -1);
        else if (result_target >= 4'd6 && !result_a[result_target] && !result_b[result_target])
          offset_estimate <= result_invert ? saturated(offset_estimate, -1) : saturated(offset_estimate, 1);
      end
    end

  function automatic logic signed [7:0] saturated(input logic signed [7:0] value, input int step);
    if (step > 0 && value == 8'sd127) return value;
    if (step < 0 && value == -8'sd127) return value;
    return value + 8'(step);
  endfunction

  // Greedy choice, in 1/32 LSB of the half-offset
  logic [7:0]  magnitude, jitter;
  logic [8:0]  remaining;
  logic [5:0]  low_bits;

  assign magnitude = offset_estimate < 0 ? 8'(-offset_estimate) : 8'(offset_estimate);
  assign jitter    = {4'd0, lfsr[3:0]};

  always_comb begin
    // 2 sum(L) = |offset| - 4/16 + jitter, so sum(L) in 1/32 LSB is the same number
    remaining = 9'(magnitude) + 9'(jitter) < 9'd4 ? 9'd0 : 9'(magnitude) + 9'(jitter) - 9'd4;
    for (int i = 5; i >= 0; i--) begin
      low_bits[i] = 4'(i) < selfcal_target && remaining >= 9'(reset_weight(i) >> 11);
      if (low_bits[i]) remaining = remaining - 9'(reset_weight(i) >> 11);
    end
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      selfcal_code   <= '0;
      selfcal_invert <= 1'b0;
    end else if (cycle == 5'd21) begin
      selfcal_code   <= (selfcal_target == 4'd13 ? 14'd0 : TOP_TRIAL) | (14'd1 << selfcal_target) | {8'd0, low_bits};
      selfcal_invert <= offset_estimate < 0;
    end

endmodule
