// Self-checking testbench of the controller RTL around the real-number sampler, array and comparator
`timescale 1ns / 1ps

module ctrl_bench;

  localparam real PERIOD = 312.5;
  localparam real ULP = 1.0 / 65536.0;
  localparam real FULL_SCALE = 512.0;
  localparam real CORRECTION_LIMIT = 524287.0 / 65536.0;

  // comp_noise at tt, 110.9 uV, over 1.953 mV a differential LSB
  localparam real NOISE_RMS = 110.9 / 1953.0;

  // The float loop is restarted from the RTL's weights every frame, so the two differ only by one
  // frame's rounding: half an ulp in the step, half an ulp in the rescaling product, and the
  // rescaling of a sum that carries up to 12 rounded steps, 6 ulp for a weight of 512 LSB.
  localparam real WEIGHT_TOLERANCE = 8.0 * ULP;

  // An error in an upper weight leaves twice its size as DNL at the capacitor's threshold, so
  // 0.15 LSB holds that DNL to the 0.3 LSB aimed at after calibration.
  localparam real UPPER_TOLERANCE = 0.15;

  // A third of the frames of a +2 dBFS sine have a pass at an end of the range. Were they used,
  // c1 would end 0.08 LSB low here. At 2^-8 the dither's weight wanders by about 0.01 LSB rms.
  localparam real OVERDRIVE_AMPLITUDE = 512.0 * 1.2589;
  localparam real DITHER_TOLERANCE = 0.04;

  localparam logic [13:0] STEP1_SEARCH = 14'b11_1111_1111_1110;
  localparam logic [13:0] STEP2_SEARCH = 14'b11_1111_1111_1101;
  localparam logic [13:0] RESCALED = 14'b11_1111_1111_1100;
  localparam logic [63:0] NOISE_SEED = 64'd20260611;
  localparam logic [63:0] WEIGHT_SEED = 64'd7215;

  // Controller and blocks
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        cal_en = 1'b0;
  logic        reseed = 1'b0;
  logic        comp, samp, samp_top, comp_clk, drv_en, valid;
  logic [13:0] dac;
  logic [9:0]  code;
  real         true_weight [14];
  real         vin = 0.0;
  real         held, level;

  always #(PERIOD / 2) clk = ~clk;

  sar_ctrl ctrl (.*);

  sampler_model sampler (.samp_top, .vin, .fit0(0.0), .fit1(1.0), .fit2(0.0), .fit3(0.0),
                         .track0(0.0), .track1(0.0), .track2(0.0), .held);
  array_model array (.dac, .weight(true_weight), .level);
  comparator_model comparator (.strobe(comp_clk), .level, .held, .offset(0.0), .noise_rms(NOISE_RMS),
                               .seed(NOISE_SEED), .reseed, .comp);

  `include "sar_weights.svh"

  // Random numbers, xorshift64*
  logic [63:0] random_state = WEIGHT_SEED;

  function automatic real uniform();
    random_state = random_state ^ (random_state >> 12);
    random_state = random_state ^ (random_state << 25);
    random_state = random_state ^ (random_state >> 27);
    return (real'((random_state * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  // Check results
  int failures = 0;

  task automatic report(input string name, input bit ok, input string detail);
    if (!ok) failures++;
    $display("%s: %s (%s)", ok ? "PASS" : "FAIL", name, detail);
  endtask

  // Stimulus
  // vin changes as tracking starts and the sampler holds it at the fall of samp_top. The sine's
  // phase is kept modulo one cycle to stay exact over hundreds of thousands of frames.
  typedef enum int {DC, SINE, WINDOWS} stimulus_kind;

  stimulus_kind stimulus = DC;
  real          centre = 0.0;
  real          amplitude = 0.0;
  real          frequency = 0.0;
  real          cycle_phase = 0.0;
  real          window_centre [3];

  always @(posedge samp)
    case (stimulus)
      SINE: begin
        vin = centre + amplitude * $sin(6.283185307179586 * cycle_phase);
        cycle_phase += frequency;
        cycle_phase -= $floor(cycle_phase);
      end
      WINDOWS: vin = window_centre[int'($floor(3.0 * uniform()))] + 0.8 * (uniform() - 0.5);
      default: vin = centre;
    endcase

  // Bench state of every frame
  // Each valid marks a result whose weights are not yet updated, so the weights seen at one
  // valid are compared with the float loop's prediction made at the previous one.
  real         predicted [14];
  logic [25:0] held_weight [14];
  bit          have_prediction = 1'b0;
  int unsigned frames = 0;
  int unsigned cal_frames = 0;
  int unsigned step2_frames = 0;
  int unsigned weight_frames = 0;
  int unsigned weight_misses = 0;
  int unsigned code_misses = 0;
  int unsigned mu_misses = 0;
  int unsigned weight_changes = 0;
  real         worst_weight_error = 0.0;
  int unsigned informed [3];
  int unsigned mu6_frame = 0;
  int unsigned mu8_frame = 0;
  int unsigned informed_at_mu8 [3];

  function automatic int unsigned fewest_informed();
    int unsigned fewest = informed[0];
    for (int i = 1; i < 3; i++)
      if (informed[i] < fewest) fewest = informed[i];
    return fewest;
  endfunction

  function automatic int expected_shift();
    if (fewest_informed() >= 30) return 8;
    if (fewest_informed() >= 15) return 6;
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
  endtask

  // Code from the weights and decisions that made it
  function automatic logic [9:0] expected_code(input logic [13:0] bits_a, input logic [13:0] bits_b,
                                               input logic [13:0] searched);
    longint half_sum = 0;
    longint rounded;
    for (int i = 0; i < 14; i++)
      if (bits_a[i] && bits_b[i])
        half_sum += longint'(ctrl.weight[i]);
      else if (!bits_a[i] && !bits_b[i] && searched[i])
        half_sum -= longint'(ctrl.weight[i]);
    rounded = ((half_sum + 32768) >>> 16) + 512;
    if (rounded < 0) return 10'd0;
    if (rounded > 1023) return 10'd1023;
    return 10'(rounded);
  endfunction

  // Floating-point LMS step and rescaling, on the same decisions and step size as the RTL
  // The rescaling takes the sum before a weight is clamped at zero, as the RTL does. Early in
  // calibration at 2^-4 a small weight can be pushed below zero, and the sum is then off by the
  // clamped amount for one frame.
  task automatic predict(input logic [13:0] bits_a, input logic [13:0] bits_b, input bit step2,
                         input int shift);
    real weight [14];
    real difference = 0.0;
    real sum = 0.0;
    real upper_scale;
    real error, step, correction;
    int  dither;

    dither = step2 ? 1 : 0;
    upper_scale = FULL_SCALE - real'(nominal_weight(0)) * ULP - real'(nominal_weight(1)) * ULP;
    for (int i = 0; i < 14; i++) begin
      weight[i] = real'(ctrl.weight[i]) * ULP;
      if (bits_b[i] && !bits_a[i]) difference += weight[i];
      if (bits_a[i] && !bits_b[i]) difference -= weight[i];
    end
    error = 2.0 * difference - 2.0 * weight[dither];

    // c2 to c13 take the LMS step in step 2 and are rescaled, the dither follows the mean difference
    for (int i = 2; i < 14; i++) begin
      if (step2 && bits_b[i] != bits_a[i]) begin
        step = error * (real'(bits_b[i]) - real'(bits_a[i])) / real'(1 << shift);
        sum += weight[i] - step;
        weight[i] = weight[i] > step ? weight[i] - step : 0.0;
      end else begin
        sum += weight[i];
      end
    end
    weight[dither] += error / real'(1 << shift);
    if (weight[dither] < 0.0) weight[dither] = 0.0;
    correction = upper_scale - sum;
    if (correction > CORRECTION_LIMIT) correction = CORRECTION_LIMIT;
    if (correction < -CORRECTION_LIMIT) correction = -CORRECTION_LIMIT;
    for (int i = 0; i < 14; i++)
      predicted[i] = i < 2 ? weight[i] : weight[i] * (1.0 + correction / FULL_SCALE);
  endtask

  always @(posedge valid) begin : frame_check
    logic [13:0] bits_a, bits_b, searched, differ;
    bit          step2, calibrating, weights_ok;
    int          shift;
    real         deviation;

    bits_a      = ctrl.result_a;
    bits_b      = ctrl.result_b;
    step2       = ctrl.result_step2;
    calibrating = ctrl.result_cal;
    searched    = step2 ? STEP2_SEARCH : STEP1_SEARCH;
    frames++;

    // weights against the float loop's prediction, and held weights
    if (have_prediction) begin
      weight_frames++;
      weights_ok = 1'b1;
      for (int i = 0; i < 14; i++) begin
        deviation = real'(ctrl.weight[i]) * ULP - predicted[i];
        if (deviation < 0.0) deviation = -deviation;
        if (deviation > worst_weight_error) worst_weight_error = deviation;
        if (deviation > WEIGHT_TOLERANCE) weights_ok = 1'b0;
        if (ctrl.weight[i] != held_weight[i]) weight_changes++;
      end
      if (!weights_ok) begin
        weight_misses++;
        if (weight_misses <= 3)
          $display("  frame %0d: weights leave the float loop by more than %.1f ulp", frames,
                   WEIGHT_TOLERANCE / ULP);
      end
    end

    // code
    if (code !== expected_code(bits_a, bits_b, searched)) begin
      code_misses++;
      if (code_misses <= 3)
        $display("  frame %0d: code %0d, weights and decisions give %0d", frames, code,
                 expected_code(bits_a, bits_b, searched));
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
    if (calibrating) begin
      if (bits_b == searched || bits_a == 14'd0)
        for (int i = 0; i < 14; i++) predicted[i] = real'(ctrl.weight[i]) * ULP;
      else
        predict(bits_a, bits_b, step2, int'(ctrl.mu_shift));
      cal_frames++;
      differ = (bits_a ^ bits_b) & (step2 ? RESCALED : 14'd0);
      for (int i = 13; i >= 0; i--)
        if (differ[i]) begin
          if (i >= 11) informed[i - 11]++;
          break;
        end
    end else begin
      for (int i = 0; i < 14; i++) predicted[i] = real'(ctrl.weight[i]) * ULP;
    end
    if (step2) step2_frames++;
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
  task automatic reset_controller();
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    restart_counts();
    clocks_since_valid = 0;
    rst_n = 1'b1;
  endtask

  task automatic run_frames(input int unsigned count);
    repeat (count) @(posedge valid);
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

  // Clamping at both ends of full scale
  task automatic check_clamping(input string when);
    real         inputs [4] = '{-700.0, -520.0, 520.0, 700.0};
    logic [9:0]  expected [4] = '{10'd0, 10'd0, 10'd1023, 10'd1023};
    bit          ok = 1'b1;
    string       seen = "";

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
    stimulus = DC;
    run_frames(2);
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

  // Main sequence
  int unsigned quiet_frames = 300_000;
  int unsigned sine_frames = 300_000;
  int unsigned schedule_frames = 3000;
  int unsigned overdrive_frames = 20_000;
  real         threshold13;
  real         worst_upper;
  real         worst_dither;
  int unsigned quiet_informed [3];
  int          quiet_shift;
  bit          ok;

  initial begin
    void'($value$plusargs("quiet_frames=%d", quiet_frames));
    void'($value$plusargs("sine_frames=%d", sine_frames));

    // true weights, nominal with uniform errors of up to 5%
    true_sum = 0.0;
    for (int i = 0; i < 14; i++) begin
      true_weight[i] = real'(nominal_weight(i)) * ULP * (1.0 + 0.1 * (uniform() - 0.5));
      true_sum += true_weight[i];
    end
    threshold13 = 2.0 * (true_weight[13] + true_weight[0]) - true_sum;
    $display("ctrl_bench: comparator noise %.4f LSB rms, seeds %0d (weights) and %0d (noise)",
             NOISE_RMS, WEIGHT_SEED, NOISE_SEED);
    $display("ctrl_bench: true weights sum to %.4f LSB, c13's threshold at %.3f LSB", true_sum, threshold13);

    reseed = 1'b1;
    #1 reseed = 1'b0;

    // cal_en low from reset
    reset_controller();
    check_clamping("from reset");
    check_cal_off("from reset", 2000);

    // step size on informative frames, with inputs in the windows of c11 to c13
    // Each window centre is the capacitor's threshold with every capacitor above it dropped.
    for (int i = 0; i < 3; i++)
      window_centre[i] = 2.0 * true_weight[11 + i] + true_weight[0] - true_sum;
    reset_controller();
    cal_en = 1'b1;
    stimulus = WINDOWS;
    run_frames(schedule_frames);
    cal_en = 1'b0;
    run_frames(2);
    report("step size follows the informative counts of c11 to c13", mu_misses == 0 && mu6_frame > 0 && mu8_frame > 0,
           $sformatf("2^-6 from calibrating frame %0d, 2^-8 from %0d, counts %0d %0d %0d at the step to 2^-8, %0d frames off",
                     mu6_frame, mu8_frame, informed_at_mu8[0], informed_at_mu8[1], informed_at_mu8[2], mu_misses));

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
    $display("quiet start: informative frames of c11 c12 c13 %0d %0d %0d after the quiet part (step 2^-%0d), %0d %0d %0d at the end (step 2^-%0d)",
             quiet_informed[0], quiet_informed[1], quiet_informed[2], quiet_shift,
             informed[0], informed[1], informed[2], ctrl.mu_shift);
    ok = mu8_frame == 0 || (informed_at_mu8[0] >= 30 && informed_at_mu8[1] >= 30 && informed_at_mu8[2] >= 30);
    report("quiet start: step 2^-8 only after c11 to c13 are each informed 30 times", ok,
           mu8_frame == 0 ? "2^-8 never reached" :
           $sformatf("2^-8 from calibrating frame %0d, counts %0d %0d %0d", mu8_frame,
                     informed_at_mu8[0], informed_at_mu8[1], informed_at_mu8[2]));
    show_weights("quiet start: weights after calibration");
    worst_upper = 0.0;
    for (int i = 11; i < 14; i++)
      if ((learnt(i) - scaled_true(i)) ** 2 > worst_upper ** 2) worst_upper = learnt(i) - scaled_true(i);
    report($sformatf("quiet start: c11 to c13 within %.2f LSB of the true weights", UPPER_TOLERANCE),
           worst_upper ** 2 <= UPPER_TOLERANCE ** 2, $sformatf("worst error %.4f LSB", worst_upper));

    // learnt weights with cal_en low
    check_clamping("after calibration");
    check_cal_off("after calibration", 2000);

    // calibrating through an overdriven sine
    cal_en = 1'b1;
    stimulus = SINE;
    centre = 0.0;
    amplitude = OVERDRIVE_AMPLITUDE;
    run_frames(overdrive_frames);
    cal_en = 1'b0;
    run_frames(2);
    worst_dither = 0.0;
    for (int i = 0; i < 2; i++)
      if ((learnt(i) - scaled_true(i)) ** 2 > worst_dither ** 2) worst_dither = learnt(i) - scaled_true(i);
    report($sformatf("+2 dBFS sine: c0 and c1 stay within %.2f LSB of the true weights", DITHER_TOLERANCE),
           worst_dither ** 2 <= DITHER_TOLERANCE ** 2,
           $sformatf("worst error %.4f LSB after %0d frames", worst_dither, overdrive_frames));

    // every frame of every case
    report("weights follow the floating-point LMS loop", weight_misses == 0,
           $sformatf("%0d of %0d frames off, worst %.2f ulp against %.1f ulp", weight_misses, weight_frames,
                     worst_weight_error / ULP, WEIGHT_TOLERANCE / ULP));
    report("codes match the weights and decisions that made them", code_misses == 0,
           $sformatf("%0d codes off", code_misses));
    report("step size matches the informative counts in every frame", mu_misses == 0,
           $sformatf("%0d frames off", mu_misses));

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
