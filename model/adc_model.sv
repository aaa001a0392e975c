// Real-number model of the converter around the controller RTL.
// The sampler, array and comparator are behavioural, with parameters that the model bench takes
// from block simulations, and the controller is rtl/sar_ctrl.sv itself. A record runs a given
// number of conversions of one stimulus and captures their codes or a code histogram, so the
// clock-by-clock work stays in SystemVerilog and cocotb only sets parameters and reads results.
`timescale 1ns / 1ps

module adc_model (
  // controls
  input  logic        rst_n,
  input  logic        cal_en,
  input  logic        selfcal,
  input  logic        start,
  input  int          frames,
  input  int          capture,
  output logic        done,

  // stimulus, in LSB of the differential input
  input  int          stimulus,
  input  real         centre,
  input  real         amplitude,
  input  real         frequency,
  input  real         phase,

  // block parameters
  input  int          table_select,
  input  int          table_index,
  input  real         table_value,
  input  logic        table_write,
  input  real         offset,
  input  real         noise_rms,
  input  logic [63:0] seed,
  input  real         fit0, fit1, fit2, fit3,
  input  real         track0, track1, track2,

  // results
  input  int          read_select,
  input  int          read_index,
  output real         read_value
);

  localparam real PERIOD = 312.5;
  localparam int RECORD_LENGTH = 65536;

  typedef enum int {DC = 0, SINE = 1, RAMP = 2, LIST = 3} stimulus_kind;
  typedef enum int {WEIGHTS = 0, LEVELS = 1} table_kind;
  typedef enum int {NONE = 0, CODES = 1, HISTOGRAM = 2} capture_kind;
  typedef enum int {READ_CODE = 0, READ_HITS = 1, READ_WEIGHT = 2, READ_UPDATES = 3,
                    READ_INFORMATIVE = 4, READ_TRUE_WEIGHT = 5,
                    READ_EXACT_CODE = 6, READ_EXACT_HITS = 7} read_kind;

  logic        clk = 1'b0;
  logic        comp, samp, samp_top, comp_clk, drv_en, valid, code_held;
  logic [13:0] dac;
  logic [9:0]  code;

  always #(PERIOD / 2) clk = ~clk;

  sar_ctrl ctrl (.*);

  // Blocks
  real  true_weight [14];
  real  vin = 0.0;
  real  held, level;
  real  levels [16];
  logic reseed = 1'b0;

  always @(posedge table_write)
    if (table_select == WEIGHTS) true_weight[table_index] = table_value;
    else                         levels[table_index] = table_value;

  sampler_model sampler (.samp_top, .samp, .level, .vin, .fit0, .fit1, .fit2, .fit3, .track0, .track1, .track2, .held);
  array_model array (.dac, .weight(true_weight), .level);
  comparator_model comparator (.strobe(comp_clk), .level, .held, .offset, .noise_rms, .seed, .reseed, .comp);

  // Stimulus
  // The sine's phase is accumulated modulo one cycle so that it keeps its precision over
  // hundreds of thousands of frames. The input moves on once a frame, as in time, whether the
  // frame samples it or holds a self-calibration code.
  real cycle_phase = 0.0;
  int  sample_count = 0;

  always @(posedge start) begin
    cycle_phase  = phase;
    sample_count = 0;
  end

  always @(posedge ctrl.top_track) begin
    case (stimulus)
      SINE: begin
        vin = centre + amplitude * $sin(6.283185307179586 * cycle_phase);
        cycle_phase += frequency;
        cycle_phase -= $floor(cycle_phase);
      end
      RAMP:    vin = centre + amplitude * real'(sample_count);
      LIST:    vin = levels[sample_count % 16];
      default: vin = centre;
    endcase
    sample_count++;
  end

  // The noise restarts from the record's seed at the record's first sample, so a seed gives the
  // same noise to the same frames whatever the record before it.
  bit   reseed_armed = 1'b0;

  always @(posedge start) reseed_armed = 1'b1;

  always @(negedge samp_top)
    if (reseed_armed && sample_count > 0) begin
      reseed_armed = 1'b0;
      reseed = 1'b1;
      #1 reseed = 1'b0;
    end

  // Code with exact weights
  // The decisions do not depend on the digital weights, so the same frame weighed with the
  // true weights, scaled to 512 LSB, gives the code that exact calibration would give.
  logic [13:0] searched;
  logic [9:0]  exact_code;
  real         weight_sum, half_sum, rounded;

  always @(posedge valid) begin
    searched   = ctrl.result_step2 ? 14'b11_1111_1111_1101 : 14'b11_1111_1111_1110;
    weight_sum = 0.0;
    half_sum   = 0.0;
    for (int i = 0; i < 14; i++) weight_sum += true_weight[i];
    for (int i = 0; i < 14; i++)
      if (searched[i])
        half_sum += (real'(ctrl.result_a[i]) + real'(ctrl.result_b[i]) - 1.0) * true_weight[i];
    rounded = $floor(half_sum * 512.0 / weight_sum + 512.5);
    exact_code = rounded < 0.0 ? 10'd0 : rounded > 1023.0 ? 10'd1023 : 10'(int'(rounded));
  end

  // Record
  // Each code is matched to the sample it came from, so a record holds exactly the codes of
  // the samples taken after its start.
  logic [9:0]  codes [RECORD_LENGTH];
  logic [9:0]  exact_codes [RECORD_LENGTH];
  int unsigned hits [1024];
  int unsigned exact_hits [1024];
  int          held_index = -1;
  int          result_index = -1;
  int          counted = 0;

  always @(posedge start) begin
    done         = 1'b0;
    counted      = 0;
    held_index   = -1;
    result_index = -1;
    for (int i = 0; i < 1024; i++) begin
      hits[i]       = 0;
      exact_hits[i] = 0;
    end
  end

  always @(negedge samp_top) held_index = sample_count - 1;

  always @(posedge ctrl.top_track) result_index = held_index;

  // A record counts frames, but the held codes of self-calibration frames are not conversions of
  // the input and are never captured. Records that capture run with self-calibration off.
  always @(posedge clk) begin
    if (valid && !done && result_index >= 0) begin
      if (capture == CODES && !code_held && counted < RECORD_LENGTH) begin
        codes[counted]       = code;
        exact_codes[counted] = exact_code;
      end else if (capture == HISTOGRAM && !code_held) begin
        hits[code]++;
        exact_hits[exact_code]++;
      end
      counted++;
      if (counted >= frames) done = 1'b1;
    end
  end

  // Informative frames and steps
  // A step-2 frame informs capacitor k when k is the most significant of c2 to c13 whose
  // decisions differ between the passes. A differing one of them steps when the controller
  // takes the frame's LMS step on it, and the dither weights step when a block of background
  // frames is applied. Both are counted on the falling edge after the controller decided, in cycle 15.
  int unsigned updates [14];
  int unsigned informative [14];
  logic [13:0] differ;

  always @(negedge rst_n)
    for (int i = 0; i < 14; i++) begin
      updates[i]     = 0;
      informative[i] = 0;
    end

  always @(negedge clk)
    if (ctrl.cycle == 5'd15 && ctrl.frame_used) begin
      differ = (ctrl.result_a ^ ctrl.result_b) & (ctrl.result_step2 ? 14'b11_1111_1111_1100 : 14'd0);
      for (int i = 13; i >= 0; i--)
        if (differ[i]) begin
          informative[i]++;
          break;
        end
      for (int i = 0; i < 14; i++)
        if (differ[i] && ctrl.update_mask[i]) updates[i]++;
    end

  always @(negedge clk)
    if (ctrl.cycle == 5'd15 && ctrl.background_used && ctrl.dither_apply)
      for (int i = 0; i < 2; i++) updates[i]++;

  // Results
  always_comb
    case (read_select)
      READ_CODE:        read_value = real'(codes[read_index]);
      READ_HITS:        read_value = real'(hits[read_index]);
      READ_WEIGHT:      read_value = real'(ctrl.weight[read_index]) / 65536.0;
      READ_UPDATES:     read_value = real'(updates[read_index]);
      READ_INFORMATIVE: read_value = real'(informative[read_index]);
      READ_TRUE_WEIGHT: read_value = true_weight[read_index];
      READ_EXACT_CODE:  read_value = real'(exact_codes[read_index]);
      READ_EXACT_HITS:  read_value = real'(exact_hits[read_index]);
      default:          read_value = 0.0;
    endcase

endmodule
