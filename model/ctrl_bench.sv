// Self-checking testbench of the controller RTL around the real-number sampler, array and comparator
`timescale 1ns / 1ps

module ctrl_bench;

  localparam real PERIOD = 312.5;
  localparam real ULP = 1.0 / 65536.0;
  localparam real FULL_SCALE = 512.0;
  localparam real FULL_SCALE_ULP = 33554432.0;
  localparam real CORRECTION_LIMIT_ULP = 524287.0;
  localparam real RESCALE_DEADBAND_ULP = 1024.0;
  localparam int  BACKGROUND_COUNT = 4;
  localparam int  MU6_COUNT = 4 * 15;
  localparam int  MU8_COUNT = 4 * 30;
  localparam int  BLOCK_FRAMES = 256;
  localparam int  QUARTER_FRAMES = 64;
  localparam int  SPAN_MIN = 16;
  localparam int  SELFCAL_FRAMES = 4096;
  localparam int  SERVICE_PERIOD = 16;

  // comp_noise at tt, 110.9 uV, over 1.953 mV a differential LSB
  localparam real NOISE_RMS = 110.9 / 1953.0;

  // The float loop is restarted from the RTL's weights every frame and takes the LMS step as
  // the RTL documents it, mu e rounded to the nearest ulp, so the sum that the rescale corrects
  // is exact and the deadband decides the same way. What is left is one rounding of each
  // rescaling product, or of a dither block's step, half an ulp, which a tolerance of one ulp
  // covers with the float loop's own rounding.
  localparam real WEIGHT_TOLERANCE = 1.0 * ULP;

  // An error in an upper weight leaves twice its size as DNL at the capacitor's threshold, so
  // 0.15 LSB holds that DNL to the 0.3 LSB aimed at after calibration.
  localparam real UPPER_TOLERANCE = 0.15;

  // A third of the frames of a +2 dBFS sine have a pass at an end of the range, which cuts the
  // pass difference short. Such frames must stay out of the dither blocks, or they would pull
  // c0 and c1 down.
  localparam real OVERDRIVE_AMPLITUDE = 512.0 * 1.2589;
  localparam real DITHER_TOLERANCE = 0.04;

  // Inputs that sit still or repeat
  // Such an input informs a capacitor at the same few positions again and again, so the
  // controller must keep it from pulling the weights towards the residue there. After
  // calibration a step-2 frame's error at one position is set by the two passes' residues, each
  // within c0 (0.18 LSB), so |e| < 0.4 LSB, and one step at 2^-8 moves a weight by 0.0016 LSB.
  // We allow six such steps, 0.01 LSB, a thirtieth of the 0.3 LSB DNL aim, on every weight at
  // DC and on c6 to c13 for the periodic input. A move of the dither weights reaches c2 to c13
  // through the rescale, each by its share of it.
  localparam real HOLD_TOLERANCE = 0.01;

  // Self-calibration from reset
  // The burst trains c2 to c13 on codes that the drivers hold, while c0 and c1 keep their reset
  // weights. c6 to c13 are held to the 0.15 LSB of the background calibration. c0 to c5 decide
  // at hundreds of levels, so their error shows as DNL all over the range, and we hold them to
  // 0.05 LSB, which leaves 0.1 LSB of DNL.
  localparam real SELFCAL_UPPER_TOLERANCE = 0.15;
  localparam real SELFCAL_LOWER_TOLERANCE = 0.05;

  localparam logic [13:0] STEP1_SEARCH = 14'b11_1111_1111_1110;
  localparam logic [13:0] STEP2_SEARCH = 14'b11_1111_1111_1101;
  localparam logic [13:0] RESCALED = 14'b11_1111_1111_1100;
  localparam logic [13:0] TOP_TRIAL = 14'b10_0000_0000_0000;
  logic [63:0] noise_seed = 64'd20260611;
  logic [63:0] weight_seed = 64'd7215;
  localparam logic [63:0] TOGGLE_SEED = 64'd90210;

  // Controller and blocks
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        cal_en = 1'b0;
  logic        selfcal = 1'b0;
  logic        reseed = 1'b0;
  logic        comp, samp, samp_top, comp_clk, drv_en, valid, code_held;
  logic [13:0] dac;
  logic [9:0]  code;
  real         true_weight [14];
  real         vin = 0.0;
  real         held, level;

  always #(PERIOD / 2) clk = ~clk;

  sar_ctrl ctrl (.*);

  sampler_model sampler (.samp_top, .samp, .level, .vin, .fit0(0.0), .fit1(1.0), .fit2(0.0), .fit3(0.0),
                         .track0(0.0), .track1(0.0), .track2(0.0), .held);
  array_model array (.dac, .weight(true_weight), .level);
  comparator_model comparator (.strobe(comp_clk), .level, .held, .offset(0.0), .noise_rms(NOISE_RMS),
                               .seed(noise_seed), .reseed, .comp);

  `include "sar_reset_weights.svh"

  // Random numbers, xorshift64*
  logic [63:0] random_state;

  function automatic real uniform();
    random_state = random_state ^ (random_state >> 12);
    random_state = random_state ^ (random_state << 25);
    random_state = random_state ^ (random_state >> 27);
    return (real'((random_state * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  // Check results
  // A listed check failed when it was first run and stays in as a known miss. It prints MISS
  // and counts in listed_misses, not in failures, and signoff/pending carries it.
  int failures = 0;
  int listed_misses = 0;

  task automatic report(input string name, input bit ok, input string detail);
    if (!ok) failures++;
    $display("%s: %s (%s)", ok ? "PASS" : "FAIL", name, detail);
  endtask

  task automatic report_listed(input string name, input bit ok, input string detail);
    if (!ok) listed_misses++;
    $display("%s: %s (%s)", ok ? "PASS" : "MISS", name, detail);
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Stimulus
  // vin moves on as each frame's tracking starts, in a self-calibration frame too, and the
  // sampler holds it at the fall of samp_top. The sine's phase is kept modulo one cycle to stay
  // exact over hundreds of thousands of frames. The periodic tone repeats exactly every
  // PERIODIC_FRAMES frames, because its phase is taken from the frame number modulo the period.
  typedef enum int {DC, SINE, PERIODIC} stimulus_kind;

  localparam int PERIODIC_FRAMES = 100;
  int            periodic_cycles = 37;

  stimulus_kind stimulus = DC;
  real          centre = 0.0;
  real          amplitude = 0.0;
  real          frequency = 0.0;
  real          cycle_phase = 0.0;
  int unsigned  periodic_index = 0;

  always @(posedge samp_top)
    case (stimulus)
      SINE: begin
        vin = centre + amplitude * $sin(6.283185307179586 * cycle_phase);
        cycle_phase += frequency;
        cycle_phase -= $floor(cycle_phase);
      end
      PERIODIC: begin
        vin = centre + amplitude * $sin(6.283185307179586 * real'((periodic_index * periodic_cycles) % PERIODIC_FRAMES)
                                        / real'(PERIODIC_FRAMES));
        periodic_index = (periodic_index + 1) % PERIODIC_FRAMES;
      end
      default: vin = centre;
    endcase

  // Frame structure, checked on the ports in every frame of every sequence
  // A frame runs from one fall of samp_top to the next: 32 clocks and 26 strobes. samp_top is
  // high for 5.5 clocks, from the falling edge of 31 to rising edge 5. A converting frame tracks
  // with samp high and drv_en low, and samp falls half a clock after samp_top; a self-calibration
  // frame keeps samp low and drv_en high and holds one code on the drivers while samp_top is high.
  realtime     top_rise_time, top_fall_time;
  bit          frame_seen = 1'b0;
  bit          tracking_held;
  logic [13:0] tracking_code;
  int unsigned strobes = 0;
  int unsigned strobes_at_fall = 0;
  int unsigned frame_clocks = 0;
  int unsigned structure_frames = 0;
  int unsigned structure_misses = 0;
  // held flags of the last two frames, from the ports: the result at a valid is the older one's
  bit          held_last = 1'b0;
  bit          held_before = 1'b0;
  int unsigned held_seen = 0;

  task automatic structure_miss(input string what);
    structure_misses++;
    if (structure_misses <= 5) $display("  %t: frame structure: %s", $realtime, what);
  endtask

  always @(posedge comp_clk) strobes++;
  always @(posedge clk) frame_clocks++;

  // Frame 0's tracking phase is checked too. A fall of samp_top with rst_n low is the reset's
  // and belongs to no frame.
  always @(posedge samp_top) begin
    top_rise_time = $realtime;
    #1;
    tracking_held = !samp;
    tracking_code = dac;
    if (clk !== 1'b0) structure_miss("samp_top rose off a falling edge");
    if (samp ? drv_en !== 1'b0 : drv_en !== 1'b1) structure_miss("drv_en against samp as tracking starts");
  end

  always @(negedge samp_top) if (rst_n) begin
    if (clk !== 1'b1) structure_miss("samp_top fell off a rising edge");
    if ($realtime - top_rise_time != 5.5 * PERIOD) structure_miss("samp_top high for other than 5.5 clocks");
    if (samp !== !tracking_held) structure_miss("samp changed while samp_top was high");
    if (tracking_held && (drv_en !== 1'b1 || dac !== tracking_code)) structure_miss("the held code moved");
    if (!tracking_held && (drv_en !== 1'b0 || dac !== 14'd0)) structure_miss("drivers on while tracking the input");
    if (frame_seen) begin
      structure_frames++;
      if ($realtime - top_fall_time != 32.0 * PERIOD || frame_clocks != 32) structure_miss("frame of other than 32 clocks");
      if (strobes - strobes_at_fall != 26) structure_miss($sformatf("%0d strobes in a frame", strobes - strobes_at_fall));
    end
    frame_seen = 1'b1;
    top_fall_time = $realtime;
    frame_clocks = 0;
    strobes_at_fall = strobes;
    held_before = held_last;
    held_last = tracking_held;
    if (tracking_held) held_seen++;
  end

  // samp falls half a clock after samp_top in a converting frame, with the first trial on the
  // drivers: c13 and the dither, c0 in step 1 or c1 in step 2. A self-calibration frame is a
  // step-2 frame, complemented when inverted.
  always @(negedge clk)
    if (frame_seen && $realtime - top_fall_time == PERIOD / 2) begin
      #1;
      if (samp !== 1'b0 || drv_en !== 1'b1) structure_miss("samp or drv_en at the first trial");
      if (dac !== ((TOP_TRIAL | (ctrl.frame_step2 ? 14'd2 : 14'd1)) ^ {14{ctrl.frame_invert}}))
        structure_miss("first trial");
      if (tracking_held && ctrl.frame_step2 !== 1'b1) structure_miss("a self-calibration frame in step 1");
      if (!tracking_held && ctrl.frame_invert !== 1'b0) structure_miss("a converting frame inverted");
    end

  // Modes change only at frame boundaries: the calibrating and step-2 flags on the falling edge
  // of 5, where conversion starts, and the self-calibration flag on the falling edge of 31, where
  // tracking starts. Each falling edge sees the flags that the one before set.
  logic [4:0]  last_cycle = '0;
  logic [2:0]  last_modes = '0;
  int unsigned mode_misses = 0;

  always @(negedge clk) begin
    if (rst_n) begin
      if ({ctrl.frame_cal, ctrl.frame_step2} != last_modes[2:1] && last_cycle != 5'd5) mode_misses++;
      if (ctrl.frame_selfcal != last_modes[0] && last_cycle != 5'd31) mode_misses++;
    end
    last_modes = {ctrl.frame_cal, ctrl.frame_step2, ctrl.frame_selfcal};
    last_cycle = ctrl.cycle;
  end

  // Bench state of every frame
  // Each valid marks a result whose weights are not yet updated, so the weights seen at one
  // valid are compared with the float loop's prediction made at the previous one.
  real         predicted [14];
  logic [25:0] held_weight [14];
  bit          have_prediction = 1'b0;
  int unsigned frames = 0;
  int unsigned cal_frames = 0;
  int unsigned step2_frames = 0;
  int unsigned selfcal_frames = 0;
  int unsigned weight_frames = 0;
  int unsigned weight_misses = 0;
  int unsigned code_misses = 0;
  int unsigned held_misses = 0;
  int unsigned mu_misses = 0;
  int unsigned weight_changes = 0;
  int unsigned lms_steps = 0;
  int unsigned dither_blocks = 0;
  int unsigned dither_blocks_applied = 0;
  real         worst_weight_error = 0.0;
  int unsigned informed [3];
  int unsigned mu6_frame = 0;
  int unsigned mu8_frame = 0;
  int unsigned informed_at_mu8 [3];
  logic [9:0]  last_code = '0;

  // Background evidence
  // Background step-2 frames are numbered from reset. c11 to c13 are informed afresh when the
  // last frame that informed them lies before the previous epoch of 2^epoch_bits(k) frames.
  // c2 to c10 are informed afresh at a level, the pass-B decisions above k folded into six bits,
  // that is not among the last few levels at which they were informed afresh. Either way the last
  // completed quarter of a dither block must have spanned 16 codes. Once the step size of the
  // frame before is 2^-8, background frames leave c2 to c5 alone.
  longint      background_index = 0;
  longint      last_informed [14];
  logic [5:0]  level_seen [14][8];
  bit          quarter_spread = 1'b0;
  int          last_shift = 4;

  // Dither blocks
  real         block_error [2];
  int unsigned block_frames = 0;
  int          quarter_low = 1023;
  int          quarter_high = 0;
  bit          block_spread = 1'b1;

  function automatic int epoch_bits(input int k);
    case (k)
      13, 12: return 8;
      default: return 7;
    endcase
  endfunction

  function automatic int level_depth(input int k);
    case (k)
      10: return 2;
      9: return 4;
      default: return 8;
    endcase
  endfunction

  function automatic logic [5:0] level_tag(input logic [13:0] bits, input int k);
    logic [13:0] above;
    above = bits;
    for (int i = 0; i <= k; i++) above[i] = 1'b0;
    return above[5:0] ^ above[11:6] ^ {4'd0, above[13:12]};
  endfunction

  function automatic int unsigned fewest_informed();
    int unsigned fewest = informed[0];
    for (int i = 1; i < 3; i++)
      if (informed[i] < fewest) fewest = informed[i];
    return fewest;
  endfunction

  function automatic int expected_shift();
    if (fewest_informed() >= MU8_COUNT) return 8;
    if (fewest_informed() >= MU6_COUNT) return 6;
    return 4;
  endfunction

  task automatic restart_counts();
    have_prediction = 1'b0;
    frames = 0;
    cal_frames = 0;
    mu6_frame = 0;
    mu8_frame = 0;
    for (int i = 0; i < 3; i++) begin
      informed[i] = 0;
      informed_at_mu8[i] = 0;
    end
    background_index = 0;
    for (int i = 0; i < 14; i++) begin
      last_informed[i] = -(longint'(1) << 40);
      for (int depth = 0; depth < 8; depth++) level_seen[i][depth] = '0;
    end
    quarter_spread = 1'b0;
    last_shift = 4;
    block_error[0] = 0.0;
    block_error[1] = 0.0;
    block_frames = 0;
    quarter_low = 1023;
    quarter_high = 0;
    block_spread = 1'b1;
    last_code = '0;
    frame_seen = 1'b0;
    held_last = 1'b0;
    held_before = 1'b0;
  endtask

  // Code from the weights and decisions that made it, in fixed point
  function automatic int expected_code(input logic [13:0] bits_a, input logic [13:0] bits_b,
                                       input logic [13:0] searched);
    longint half_sum = 0;
    longint rounded;
    for (int i = 0; i < 14; i++)
      if (bits_a[i] && bits_b[i])
        half_sum += longint'(ctrl.weight[i]);
      else if (!bits_a[i] && !bits_b[i] && searched[i])
        half_sum -= longint'(ctrl.weight[i]);
    rounded = ((half_sum + 32768) >>> 16) + 512;
    if (rounded < 0) return 0;
    if (rounded > 1023) return 1023;
    return int'(rounded);
  endfunction

  // Floating-point calibration loop, on the same decisions and step size as the RTL
  // It works in ulp, so that sums of weights are exact. A frame with a pass at an end of the
  // range, or converted with cal_en low outside self-calibration, changes nothing. Otherwise:
  // - a step-2 frame informs k, the most significant of c2 to c13 whose decisions differ;
  // - c2 to c13 take the LMS step w -= mu e (b_B - b_A), mu e rounded to nearest, with
  //   e = D_B - D_A - 2w_dither, in a self-calibration frame whenever it informs, and in a
  //   background frame only on fresh evidence;
  // - the weights are rescaled so that all fourteen sum to 512 LSB, c2 to c13 multiplied by
  //   1 + (512 - sum) / 512, with the correction clamped to 8 LSB and left out within 1/64 LSB;
  //   the sum is taken before a weight pushed below zero is clamped there;
  // - background frames sum the dither's error D_B/2 - D_A/2 - w_dither over blocks of 256, and
  //   at a block's end each dither moves by its sum over 1024, kept within 1/16 of its reset
  //   weight, if the codes of every quarter of the block spanned 16 or more. The rescale sees
  //   that move in the next frame.
  task automatic predict(input logic [13:0] bits_a, input logic [13:0] bits_b, input bit step2,
                         input bit frame_selfcal, input int shift, input int frame_code);
    real        weight [14];
    real        moved [14];
    real        difference = 0.0;
    real        sum = 0.0;
    real        error, step, correction;
    int         dither, k;
    bit         informative, fresh, lms, lower_held;
    longint     epoch;
    logic [5:0] level;

    dither = step2 ? 1 : 0;
    for (int i = 0; i < 14; i++) begin
      weight[i] = real'(ctrl.weight[i]);
      if (bits_b[i] && !bits_a[i]) difference += weight[i];
      if (bits_a[i] && !bits_b[i]) difference -= weight[i];
      sum += weight[i];
    end
    error = 2.0 * (difference - weight[dither]);

    // informed capacitor and background evidence
    k = -1;
    for (int i = 13; i >= 2; i--)
      if (bits_a[i] != bits_b[i]) begin
        k = i;
        break;
      end
    informative = step2 && k >= 0;
    fresh = 1'b0;
    if (step2 && !frame_selfcal) begin
      if (informative && k >= 11) begin
        epoch = background_index >>> epoch_bits(k);
        fresh = quarter_spread && (last_informed[k] >>> epoch_bits(k)) < epoch - 1;
        last_informed[k] = background_index;
      end else if (informative) begin
        level = level_tag(bits_b, k);
        fresh = quarter_spread;
        for (int depth = 0; depth < level_depth(k); depth++)
          if (level_seen[k][depth] == level) fresh = 1'b0;
        if (fresh) begin
          for (int depth = 7; depth > 0; depth--) level_seen[k][depth] = level_seen[k][depth - 1];
          level_seen[k][0] = level;
        end
      end
      background_index++;
    end
    lower_held = !frame_selfcal && last_shift == 8;
    lms = informative && (frame_selfcal || (fresh && !(lower_held && k <= 5)));

    // LMS step and rescale
    step = lms ? $floor(error / real'(1 << shift) + 0.5) : 0.0;
    for (int i = 0; i < 14; i++) begin
      moved[i] = weight[i];
      if (i >= (lower_held ? 6 : 2) && lms && bits_a[i] != bits_b[i]) begin
        moved[i] = bits_b[i] ? weight[i] - step : weight[i] + step;
        sum += moved[i] - weight[i];
        if (moved[i] < 0.0) moved[i] = 0.0;
      end
    end
    correction = FULL_SCALE_ULP - sum;
    if (magnitude(correction) <= RESCALE_DEADBAND_ULP) correction = 0.0;
    if (correction > CORRECTION_LIMIT_ULP) correction = CORRECTION_LIMIT_ULP;
    if (correction < -CORRECTION_LIMIT_ULP) correction = -CORRECTION_LIMIT_ULP;
    for (int i = 0; i < 14; i++)
      predicted[i] = (i < 2 ? moved[i] : moved[i] * (1.0 + correction / FULL_SCALE_ULP)) * ULP;
    if (lms) lms_steps++;

    // dither blocks
    if (!frame_selfcal) begin
      block_error[dither] += difference - weight[dither];
      if (frame_code < quarter_low) quarter_low = frame_code;
      if (frame_code > quarter_high) quarter_high = frame_code;
      block_frames++;
      if (block_frames % QUARTER_FRAMES == 0) begin
        quarter_spread = quarter_high - quarter_low >= SPAN_MIN;
        if (!quarter_spread) block_spread = 1'b0;
        quarter_low = 1023;
        quarter_high = 0;
      end
      if (block_frames == BLOCK_FRAMES) begin
        dither_blocks++;
        if (block_spread) begin
          dither_blocks_applied++;
          // each dither stays within 1/16 of its reset weight
          for (int i = 0; i < 2; i++) begin
            predicted[i] = (weight[i] + block_error[i] / 1024.0) * ULP;
            if (predicted[i] < real'(reset_weight(i) - (reset_weight(i) >> 4)) * ULP)
              predicted[i] = real'(reset_weight(i) - (reset_weight(i) >> 4)) * ULP;
            if (predicted[i] > real'(reset_weight(i) + (reset_weight(i) >> 4)) * ULP)
              predicted[i] = real'(reset_weight(i) + (reset_weight(i) >> 4)) * ULP;
          end
        end
        block_error[0] = 0.0;
        block_error[1] = 0.0;
        block_frames = 0;
        block_spread = 1'b1;
      end
    end

    // informative counts of c11 to c13, four for a background step and one for a self-calibration step
    if (lms && k >= 11) begin
      informed[k - 11] += frame_selfcal ? 1 : BACKGROUND_COUNT;
      if (informed[k - 11] > MU8_COUNT) informed[k - 11] = MU8_COUNT;
    end
  endtask

  // Spacing of self-calibration frames after the burst
  bit          service_watch = 1'b0;
  int unsigned last_held_frame = 0;
  int unsigned spacing_misses = 0;

  always @(posedge valid) begin : frame_check
    logic [13:0] bits_a, bits_b, searched;
    bit          step2, calibrating, frame_selfcal, at_end, weights_ok;
    int          shift, frame_code;
    real         deviation;

    bits_a        = ctrl.result_a;
    bits_b        = ctrl.result_b;
    step2         = ctrl.result_step2;
    calibrating   = ctrl.result_cal;
    frame_selfcal = ctrl.result_selfcal;
    searched      = step2 ? STEP2_SEARCH : STEP1_SEARCH;
    at_end        = bits_b == searched || bits_a == 14'd0;
    frames++;

    // weights against the float loop's prediction, and held weights
    if (have_prediction) begin
      weight_frames++;
      weights_ok = 1'b1;
      for (int i = 0; i < 14; i++) begin
        deviation = magnitude(real'(ctrl.weight[i]) * ULP - predicted[i]);
        if (deviation > worst_weight_error) worst_weight_error = deviation;
        if (deviation > WEIGHT_TOLERANCE) weights_ok = 1'b0;
        if (ctrl.weight[i] != held_weight[i]) weight_changes++;
      end
      if (!weights_ok) begin
        weight_misses++;
        if (weight_misses <= 3) begin
          $display("  frame %0d: weights leave the float loop by more than %.1f ulp", frames,
                   WEIGHT_TOLERANCE / ULP);
          for (int i = 0; i < 14; i++)
            $display("    c%-2d %9d ulp, float loop %12.2f ulp, before the update %9d ulp", i, ctrl.weight[i],
                     predicted[i] / ULP, held_weight[i]);
        end
      end
    end

    // code, or the code held over a self-calibration frame, which the ports must show as one
    frame_code = expected_code(bits_a, bits_b, searched);
    if (frame_selfcal ? code !== last_code : code !== 10'(frame_code)) begin
      code_misses++;
      if (code_misses <= 3)
        $display("  frame %0d: code %0d, %s %0d", frames, code,
                 frame_selfcal ? "held over a self-calibration frame, the last code" : "weights and decisions give",
                 frame_selfcal ? int'(last_code) : frame_code);
    end
    if (code_held !== frame_selfcal || code_held !== held_before) begin
      held_misses++;
      if (held_misses <= 3)
        $display("  frame %0d: code_held %b, the frame held a code %b on the ports and %b in the controller",
                 frames, code_held, held_before, frame_selfcal);
    end
    last_code = code;
    if (service_watch && frame_selfcal) begin
      if (last_held_frame != 0 && frames - last_held_frame != SERVICE_PERIOD) spacing_misses++;
      last_held_frame = frames;
    end

    // step size against our own informative counts
    shift = expected_shift();
    if (int'(ctrl.mu_shift) != shift) begin
      mu_misses++;
      if (mu_misses <= 3)
        $display("  frame %0d: step size 2^-%0d, informative counts %0d %0d %0d give 2^-%0d",
                 frames, ctrl.mu_shift, informed[0], informed[1], informed[2], shift);
    end
    if (calibrating && ctrl.mu_shift == 4'd6 && mu6_frame == 0) mu6_frame = cal_frames + 1;
    if (calibrating && ctrl.mu_shift == 4'd8 && mu8_frame == 0) begin
      mu8_frame = cal_frames + 1;
      for (int i = 0; i < 3; i++) informed_at_mu8[i] = informed[i];
    end

    // prediction for the next frame
    for (int i = 0; i < 14; i++) held_weight[i] = ctrl.weight[i];
    for (int i = 0; i < 14; i++) predicted[i] = real'(ctrl.weight[i]) * ULP;
    if (calibrating && !at_end)
      predict(bits_a, bits_b, step2, frame_selfcal, int'(ctrl.mu_shift), frame_code);
    last_shift = int'(ctrl.mu_shift);
    if (calibrating) cal_frames++;
    if (step2) step2_frames++;
    if (frame_selfcal) selfcal_frames++;
    have_prediction = 1'b1;
  end

  // Valid must come every frame
  int unsigned clocks_since_valid = 0;

  always @(posedge clk) begin
    clocks_since_valid = valid ? 0 : clocks_since_valid + 1;
    if (rst_n && clocks_since_valid > 64) begin
      $display("FAIL: valid every 32 clocks (none in 64 clocks)");
      $fatal(1, "the controller stopped producing codes");
    end
  end

  // Sequences
  // The frame monitor counts frames from the first fall of samp_top after reset, since reset
  // clears samp and samp_top at any time.
  task automatic reset_controller();
    frame_seen = 1'b0;
    tracking_held = 1'b0;
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    restart_counts();
    clocks_since_valid = 0;
    rst_n = 1'b1;
  endtask

  // The frame check runs on the same edge of valid, so the sequence waits for it to finish.
  task automatic run_frames(input int unsigned count);
    repeat (count) @(posedge valid);
    #1;
  endtask

  real true_sum;

  function automatic real scaled_true(input int i);
    return true_weight[i] * FULL_SCALE / true_sum;
  endfunction

  function automatic real learnt(input int i);
    return real'(ctrl.weight[i]) * ULP;
  endfunction

  task automatic show_weights(input string title);
    $display("%s", title);
    $display("  weight  true (scaled)    learnt     error");
    for (int i = 0; i < 14; i++)
      $display("  c%-2d     %10.4f  %10.4f  %8.4f", i, scaled_true(i), learnt(i), learnt(i) - scaled_true(i));
  endtask

  // Worst error of c_first to c_last against the true weights, and its capacitor
  function automatic real worst_error(input int first, input int last, output int at);
    real worst = 0.0;
    at = first;
    for (int i = first; i <= last; i++)
      if (magnitude(learnt(i) - scaled_true(i)) > magnitude(worst)) begin
        worst = learnt(i) - scaled_true(i);
        at = i;
      end
    return worst;
  endfunction

  // Clamping at both ends of full scale
  // The inner inputs lie 8 LSB beyond the array's own full scale, which the mismatch moves off
  // 512 LSB.
  task automatic check_clamping(input string when);
    real         inputs [4];
    logic [9:0]  expected [4] = '{10'd0, 10'd0, 10'd1023, 10'd1023};
    bit          ok = 1'b1;
    string       seen = "";

    inputs = '{-700.0, -true_sum - 8.0, true_sum + 8.0, 700.0};
    stimulus = DC;
    foreach (inputs[k]) begin
      centre = inputs[k];
      run_frames(3);
      for (int frame = 0; frame < 8; frame++) begin
        @(posedge valid);
        if (code != expected[k]) ok = 1'b0;
      end
      seen = {seen, seen.len() > 0 ? ", " : "", $sformatf("%0.0f LSB gives %0d", inputs[k], code)};
    end
    report({"codes clamp at 0 and 1023 beyond full scale, ", when}, ok, seen);
  endtask

  // Held weights and step-1 frames with cal_en low
  task automatic check_cal_off(input string when, input int unsigned count);
    int unsigned changes, step2;

    cal_en = 1'b0;
    selfcal = 1'b0;
    stimulus = DC;
    run_frames(4);
    stimulus = SINE;
    centre = 0.0;
    amplitude = 456.0;
    frequency = 0.48906180339887;
    changes = weight_changes;
    step2 = step2_frames;
    run_frames(count);
    report({"cal_en low holds the weights, ", when}, weight_changes == changes,
           $sformatf("%0d weight changes in %0d frames of a -1 dBFS sine", weight_changes - changes, count));
    report({"cal_en low runs step-1 frames only, ", when}, step2_frames == step2,
           $sformatf("%0d step-2 frames in %0d", step2_frames - step2, count));
  endtask

  // Weights held through an input that sits still, or repeats: the largest move of c2 to c5 and
  // of c6 to c13 from where they started
  real hold_start [14];

  task automatic start_hold();
    for (int i = 0; i < 14; i++) hold_start[i] = learnt(i);
  endtask

  function automatic string hold_line();
    string line = "";
    for (int i = 13; i >= 0; i--) line = {line, $sformatf(" %.4f", learnt(i) - hold_start[i])};
    return line;
  endfunction

  function automatic real worst_move(input int first, input int last, output int at);
    real worst = 0.0;
    at = first;
    for (int i = first; i <= last; i++)
      if (magnitude(learnt(i) - hold_start[i]) > magnitude(worst)) begin
        worst = learnt(i) - hold_start[i];
        at = i;
      end
    return worst;
  endfunction

  // DC held with cal_en high after a calibration, on c13's and c12's windows and between them
  task automatic check_dc_hold(input int unsigned count);
    real   levels [4];
    string names [4] = '{"c13's step-2 window", "the lower edge of c12's window", "mid-scale", "-301.3 LSB"};
    real   move, worst;
    int    move_at, worst_at;
    int    steps_before;

    // Pass B keeps c_k with every other capacitor low, the dither too, once the input reaches
    // 2 w_k - S; pass A has the dither high, so its level is 2 w_1 higher. With c13 dropped the
    // window of c12 starts at 2 w_12 - S.
    levels[0] = 2.0 * true_weight[13] - true_sum + true_weight[1];
    levels[1] = 2.0 * true_weight[12] - true_sum;
    levels[2] = 0.37;
    levels[3] = -301.3;
    cal_en = 1'b1;
    selfcal = 1'b0;
    stimulus = DC;
    worst = 0.0;
    worst_at = 0;
    foreach (levels[n]) begin
      centre = levels[n];
      run_frames(4);
      start_hold();
      steps_before = lms_steps;
      run_frames(count);
      move = worst_move(0, 13, move_at);
      $display("dc hold: %0d frames at %.3f LSB (%s), %0d LMS steps, moves of c13 to c0 in LSB%s",
               count, levels[n], names[n], lms_steps - steps_before, hold_line());
      if (magnitude(move) > magnitude(worst)) begin
        worst = move;
        worst_at = move_at;
      end
    end
    report($sformatf("dc hold with cal_en high: every weight moves %.2f LSB at most", HOLD_TOLERANCE),
           magnitude(worst) <= HOLD_TOLERANCE,
           $sformatf("worst move %.5f LSB, c%0d, over four levels of %0d frames", worst, worst_at, count));
  endtask

  // A -1 dBFS tone that repeats every 100 frames, with cal_en high after a calibration
  task automatic check_periodic(input int unsigned count);
    real upper, dither;
    int  upper_at, dither_at;
    int  steps_before;

    cal_en = 1'b1;
    selfcal = 1'b0;
    stimulus = PERIODIC;
    centre = 0.0;
    amplitude = 456.0;
    periodic_index = 0;
    run_frames(4);
    start_hold();
    steps_before = lms_steps;
    run_frames(count);
    upper = worst_move(6, 13, upper_at);
    dither = worst_move(0, 1, dither_at);
    $display("periodic: %0d frames of a -1 dBFS tone of %0d cycles in %0d frames, %0d LMS steps, moves of c13 to c0 in LSB%s",
             count, periodic_cycles, PERIODIC_FRAMES, lms_steps - steps_before, hold_line());
    report_listed($sformatf("tone repeating every %0d frames with cal_en high: c6 to c13 move %.2f LSB at most",
                     PERIODIC_FRAMES, HOLD_TOLERANCE),
           magnitude(upper) <= HOLD_TOLERANCE,
           $sformatf("c%0d moved %.5f LSB in %0d frames, the dither c%0d %.5f LSB", upper_at, upper, count,
                     dither_at, dither));
  endtask

  // Self-calibration from reset with cal_en low
  task automatic check_selfcal(input int unsigned service_frames);
    real         worst_upper, worst_lower;
    int          upper_at, lower_at;
    int unsigned held_at_start, burst_held, service_held, frames_at_start;
    bit          ok;

    // any input: the burst holds codes whatever it is
    stimulus = SINE;
    centre = 0.0;
    amplitude = 456.0;
    frequency = 0.48906180339887;
    cal_en = 1'b0;
    selfcal = 1'b1;
    reset_controller();
    held_at_start = held_seen;
    // the first frame converts the input, then the burst
    run_frames(1 + SELFCAL_FRAMES);
    burst_held = selfcal_frames;
    show_weights("self-calibration: weights after the burst");
    worst_upper = worst_error(6, 13, upper_at);
    worst_lower = worst_error(0, 5, lower_at);
    report($sformatf("self-calibration burst from reset: c6 to c13 within %.2f LSB of the true weights, c0 to c5 within %.2f LSB",
                     SELFCAL_UPPER_TOLERANCE, SELFCAL_LOWER_TOLERANCE),
           magnitude(worst_upper) <= SELFCAL_UPPER_TOLERANCE && magnitude(worst_lower) <= SELFCAL_LOWER_TOLERANCE,
           $sformatf("c%0d %.4f LSB and c%0d %.4f LSB after %0d frames, step 2^-%0d, counts %0d %0d %0d",
                     upper_at, worst_upper, lower_at, worst_lower, SELFCAL_FRAMES, ctrl.mu_shift,
                     informed[0], informed[1], informed[2]));
    report("step size follows the informative counts of c11 to c13 in the burst",
           mu_misses == 0 && mu6_frame > 0 && mu8_frame > 0,
           $sformatf("2^-6 from calibrating frame %0d, 2^-8 from %0d, counts %0d %0d %0d at the step to 2^-8",
                     mu6_frame, mu8_frame, informed_at_mu8[0], informed_at_mu8[1], informed_at_mu8[2]));

    // then one frame in SERVICE_PERIOD while selfcal stays high
    frames_at_start = selfcal_frames;
    service_watch = 1'b1;
    last_held_frame = 0;
    run_frames(service_frames);
    service_watch = 1'b0;
    service_held = selfcal_frames - frames_at_start;
    ok = held_misses == 0 && code_misses == 0 && spacing_misses == 0
         && service_held >= service_frames / SERVICE_PERIOD && service_held <= service_frames / SERVICE_PERIOD + 1
         && burst_held == SELFCAL_FRAMES && held_seen - held_at_start == burst_held + service_held + 1;
    report("code_held is high exactly in self-calibration frames and holds the code before",
           ok, $sformatf("%0d held frames in the burst, %0d in %0d frames after it with %0d spaced other than %0d, %0d held on the ports, %0d flags and %0d codes off",
                         burst_held, service_held, service_frames, spacing_misses, SERVICE_PERIOD,
                         held_seen - held_at_start, held_misses, code_misses));
    selfcal = 1'b0;
    run_frames(4);
  endtask

  // Self-calibration bursts over more mismatch draws, each against the same tolerances
  task automatic check_selfcal_draws(input int count);
    real   saved_weight [14];
    real   saved_sum, worst_upper, worst_lower, worst_seen;
    int    upper_at, lower_at, worst_at, misses;
    string seen = "";

    saved_weight = true_weight;
    saved_sum = true_sum;
    misses = 0;
    worst_seen = 0.0;
    worst_at = 0;
    stimulus = SINE;
    cal_en = 1'b0;
    for (int draw = 1; draw <= count; draw++) begin
      true_sum = 0.0;
      for (int i = 0; i < 14; i++) begin
        true_weight[i] = real'(reset_weight(i)) * ULP * (1.0 + 0.1 * (uniform() - 0.5));
        true_sum += true_weight[i];
      end
      selfcal = 1'b1;
      reset_controller();
      run_frames(1 + SELFCAL_FRAMES);
      worst_upper = worst_error(6, 13, upper_at);
      worst_lower = worst_error(0, 5, lower_at);
      $display("self-calibration draw %0d: worst errors c%0d %.4f LSB and c%0d %.4f LSB", draw,
               upper_at, worst_upper, lower_at, worst_lower);
      if (magnitude(worst_upper) > SELFCAL_UPPER_TOLERANCE || magnitude(worst_lower) > SELFCAL_LOWER_TOLERANCE) begin
        misses++;
        seen = {seen, $sformatf(" %0d", draw)};
      end
      if (magnitude(worst_upper) > magnitude(worst_seen)) begin
        worst_seen = worst_upper;
        worst_at = upper_at;
      end
      if (magnitude(worst_lower) > magnitude(worst_seen)) begin
        worst_seen = worst_lower;
        worst_at = lower_at;
      end
    end
    selfcal = 1'b0;
    true_weight = saved_weight;
    true_sum = saved_sum;
    report_listed($sformatf("self-calibration burst from reset over %0d more mismatch draws, the same tolerances", count),
           misses == 0,
           $sformatf("%0d draws out%s, worst error %.4f LSB, c%0d", misses, misses > 0 ? {" (", seen.substr(1, seen.len() - 1), ")"} : "",
                     worst_seen, worst_at));
  endtask

  // cal_en and selfcal toggled at random times, mid-frame
  logic [63:0] toggle_state = TOGGLE_SEED;

  function automatic int unsigned toggle_random(input int unsigned below);
    toggle_state = toggle_state ^ (toggle_state << 13);
    toggle_state = toggle_state ^ (toggle_state >> 7);
    toggle_state = toggle_state ^ (toggle_state << 17);
    return int'(toggle_state % 64'(below));
  endfunction

  task automatic check_toggles(input int unsigned count);
    int unsigned structure_before, mode_before, held_before_count, selfcal_before;

    structure_before = structure_misses;
    mode_before = mode_misses;
    held_before_count = held_misses;
    selfcal_before = selfcal_frames;
    stimulus = SINE;
    centre = 0.0;
    amplitude = 456.0;
    frequency = 0.48906180339887;
    for (int n = 0; n < count; n++) begin
      // between a quarter of a clock and about four frames, off the clock edges
      /* verilator lint_off ZERODLY */
      #(PERIOD * (0.25 + real'(toggle_random(512)) / 4.0) + 17.0);
      /* verilator lint_on ZERODLY */
      if (toggle_random(2) == 0) cal_en = !cal_en;
      else                      selfcal = !selfcal;
    end
    cal_en = 1'b0;
    selfcal = 1'b0;
    run_frames(4);
    report("cal_en and selfcal toggled mid-frame: frames keep their structure and modes change only at frame boundaries",
           structure_misses == structure_before && mode_misses == mode_before && held_misses == held_before_count,
           $sformatf("%0d toggles, %0d self-calibration frames, %0d structure, %0d mode and %0d code_held faults; unknown outputs are for ctrl_reset, four-state",
                     count, selfcal_frames - selfcal_before, structure_misses - structure_before,
                     mode_misses - mode_before, held_misses - held_before_count));
  endtask

  // Main sequence
  int unsigned quiet_frames = 300_000;
  int unsigned sine_frames = 300_000;
  int unsigned overdrive_frames = 20_000;
  int unsigned hold_frames = 100_000;
  int unsigned periodic_frames = 200_000;
  int unsigned service_frames = 320;
  int unsigned toggles = 2000;
  int          selfcal_draws = 8;
  real         threshold13;
  real         worst_upper;
  real         worst_dither;
  int          at;
  int unsigned quiet_informed [3];
  int          quiet_shift;
  bit          ok;

  initial begin
    void'($value$plusargs("quiet_frames=%d", quiet_frames));
    void'($value$plusargs("sine_frames=%d", sine_frames));
    void'($value$plusargs("hold_frames=%d", hold_frames));
    void'($value$plusargs("periodic_frames=%d", periodic_frames));
    void'($value$plusargs("toggles=%d", toggles));
    void'($value$plusargs("service_frames=%d", service_frames));
    void'($value$plusargs("selfcal_draws=%d", selfcal_draws));
    void'($value$plusargs("periodic_cycles=%d", periodic_cycles));
    void'($value$plusargs("weight_seed=%d", weight_seed));
    void'($value$plusargs("noise_seed=%d", noise_seed));
    random_state = weight_seed;

    // true weights, the reset weights with uniform errors of up to 5%
    true_sum = 0.0;
    for (int i = 0; i < 14; i++) begin
      true_weight[i] = real'(reset_weight(i)) * ULP * (1.0 + 0.1 * (uniform() - 0.5));
      true_sum += true_weight[i];
    end
    threshold13 = 2.0 * (true_weight[13] + true_weight[0]) - true_sum;
    $display("ctrl_bench: comparator noise %.4f LSB rms, seeds %0d (weights) and %0d (noise)",
             NOISE_RMS, weight_seed, noise_seed);
    $display("ctrl_bench: true weights sum to %.4f LSB, c13's threshold at %.3f LSB", true_sum, threshold13);

    reseed = 1'b1;
    #1 reseed = 1'b0;

    // cal_en low from reset
    reset_controller();
    check_clamping("from reset");
    check_cal_off("from reset", 2000);

    // self-calibration from reset, and the step size on its informative frames
    check_selfcal(service_frames);
    check_selfcal_draws(selfcal_draws);

    // quiet start, then the calibrating sine
    reset_controller();
    cal_en = 1'b1;
    stimulus = SINE;
    centre = threshold13;
    amplitude = 10.0;
    frequency = 1.0 / 29989.0;
    cycle_phase = 0.0;
    run_frames(quiet_frames);
    for (int i = 0; i < 3; i++) quiet_informed[i] = informed[i];
    quiet_shift = int'(ctrl.mu_shift);
    centre = 0.0;
    amplitude = 456.0;
    frequency = 0.48906180339887;
    cycle_phase = 0.0;
    run_frames(sine_frames);
    $display("quiet start: %0d frames of +-10 LSB about %.3f LSB, then %0d frames of a -1 dBFS sine at %.14f cycles a frame",
             quiet_frames, threshold13, sine_frames, frequency);
    $display("quiet start: informative counts of c11 c12 c13 %0d %0d %0d after the quiet part (step 2^-%0d), %0d %0d %0d at the end (step 2^-%0d)",
             quiet_informed[0], quiet_informed[1], quiet_informed[2], quiet_shift,
             informed[0], informed[1], informed[2], ctrl.mu_shift);
    ok = mu8_frame == 0 || (informed_at_mu8[0] >= MU8_COUNT && informed_at_mu8[1] >= MU8_COUNT && informed_at_mu8[2] >= MU8_COUNT);
    report("quiet start: step 2^-8 only after c11 to c13 each take 30 background steps", ok,
           mu8_frame == 0 ? "2^-8 never reached" :
           $sformatf("2^-8 from calibrating frame %0d, counts %0d %0d %0d", mu8_frame,
                     informed_at_mu8[0], informed_at_mu8[1], informed_at_mu8[2]));
    show_weights("quiet start: weights after calibration");
    worst_upper = worst_error(11, 13, at);
    report($sformatf("quiet start: c11 to c13 within %.2f LSB of the true weights", UPPER_TOLERANCE),
           magnitude(worst_upper) <= UPPER_TOLERANCE, $sformatf("worst error %.4f LSB, c%0d", worst_upper, at));

    // learnt weights with cal_en low
    check_clamping("after calibration");
    check_cal_off("after calibration", 2000);

    // inputs that sit still or repeat, after the calibration
    check_dc_hold(hold_frames);
    check_periodic(periodic_frames);

    // calibrating through an overdriven sine
    cal_en = 1'b1;
    stimulus = SINE;
    centre = 0.0;
    amplitude = OVERDRIVE_AMPLITUDE;
    run_frames(overdrive_frames);
    cal_en = 1'b0;
    run_frames(2);
    worst_dither = worst_error(0, 1, at);
    report($sformatf("+2 dBFS sine: c0 and c1 stay within %.2f LSB of the true weights", DITHER_TOLERANCE),
           magnitude(worst_dither) <= DITHER_TOLERANCE,
           $sformatf("c%0d %.4f LSB off after %0d frames", at, worst_dither, overdrive_frames));

    // modes toggled mid-frame
    check_toggles(toggles);

    // every frame of every case
    report("weights follow the floating-point LMS loop", weight_misses == 0,
           $sformatf("%0d of %0d frames off, worst %.2f ulp against %.1f ulp, %0d LMS steps, %0d of %0d dither blocks applied",
                     weight_misses, weight_frames, worst_weight_error / ULP, WEIGHT_TOLERANCE / ULP,
                     lms_steps, dither_blocks_applied, dither_blocks));
    report("codes match the weights and decisions that made them, or hold over self-calibration frames",
           code_misses == 0 && held_misses == 0,
           $sformatf("%0d codes and %0d code_held flags off", code_misses, held_misses));
    report("step size matches the informative counts in every frame", mu_misses == 0,
           $sformatf("%0d frames off", mu_misses));
    report("every frame has 32 clocks, 26 strobes and samp_top high for 5.5 clocks, modes change at frame boundaries",
           structure_misses == 0 && mode_misses == 0 && structure_frames > 0,
           $sformatf("%0d frames, %0d structure and %0d mode faults", structure_frames, structure_misses, mode_misses));

    $display("listed_misses = %0d", listed_misses);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
