// Self-checking bench of the SAR controller around a behavioural array and comparator.
`timescale 1ps/1ps

module logic_bench;

  localparam real VREF         = 1.0;
  localparam real LSB_VOLTS    = 2.0 / 1024.0;
  localparam real BRIDGE       = 1.5;    // Cu
  localparam real PARASITIC    = 2.0;    // Cu per side
  localparam real TRIM_STEP    = 0.9e-3; // V per trim code
  localparam real UNIT_LSB     = 332.0 / 64.0;
  localparam int  HALF_PERIOD  = 4808;   // ps, 104 MHz
  localparam int  RAMP_INPUTS  = 97;
  localparam int  CAL_LIMIT    = 400;    // edges allowed for calibration
  localparam int  FIRST_CODE_LIMIT = 160; // edges from reset release to the first code
  localparam int  CODE_LIMIT   = 1;      // code error allowed, LSB
  localparam real C3_LIMIT     = 0.15;   // stored C3 error allowed, LSB
  localparam real SUB_LIMIT    = 0.05;   // stored sub unit error allowed, LSB
  localparam real SLOPE_LIMIT  = 1.0e-3; // code slope error allowed on the ramp
  localparam real CLIP_MARGIN  = 5.0e-3; // V beyond the array's range that must clip
  localparam real C3_MIDWAY    = 0.063;  // Cu added to C3 in the midway case

  // CONTROLLER
  logic        clk_adc = 1'b0;
  logic        clk;
  logic        rst_n = 1'b0;
  logic        comp = 1'b0;
  logic        sample, sample_cal, cal_en, latch_en, quiet;
  logic [13:0] lower_p, lower_n;
  logic [5:0]  trim;
  logic [9:0]  code;
  logic        valid, cal_done, cal_fault;

  always #HALF_PERIOD clk_adc = ~clk_adc;
  assign clk = ~clk_adc;

  sar_controller dut (
    .clk, .rst_n, .comp, .sample, .sample_cal, .cal_en, .latch_en, .quiet,
    .lower_p, .lower_n, .trim, .code, .valid, .cal_done, .cal_fault
  );

  // BEHAVIOURAL ARRAY
  // Coupling of each bottom plate to its top plate in Cu, index order as the
  // controller's lower bits. Sub-DAC entries are their units times the sub unit.
  real coupling_p [14], coupling_n [14];
  real total_p, total_n;
  real range_p, range_n;
  real offset_raw, offset_residual;
  real vin, held;

  function automatic real side_drop(input logic [13:0] lowered, input bit p_side);
    real sum = 0.0;
    for (int k = 0; k < 14; k++)
      if (lowered[k]) sum += p_side ? coupling_p[k] : coupling_n[k];
    return VREF * sum / (p_side ? total_p : total_n);
  endfunction

  function automatic real top_difference();
    if (sample)     return vin;
    if (sample_cal) return 0.0;
    return held - side_drop(lower_p, 1'b1) + side_drop(lower_n, 1'b0);
  endfunction

  // The residual offset is left out while sample_cal holds the top plates,
  // that is during the trim search, so that the trim cannot remove it.
  always @(posedge clk_adc)
    if (latch_en)
      comp <= top_difference() + offset_raw - (real'(trim) - 32.0) * TRIM_STEP
              + ((sample || sample_cal) ? 0.0 : offset_residual) > 0.0;

  // SAMPLED INPUTS
  real sampled [$];
  int  next_input;
  real inputs [$];

  always @(negedge sample_cal) held = 0.0;

  // a reset that cuts a sampling phase short must not queue an input
  always @(negedge sample) if (rst_n) begin
    held = vin;
    sampled.push_back(vin);
    if (next_input < inputs.size() - 1) next_input++;
    vin = inputs[next_input];
  end

  // CASE SETUP
  real sub_unit_p, sub_unit_n;
  real truth_lsb;
  real truth [8];   // C1 .. C7, sub unit; in LSB

  // An exact array has whole units and equal sides, so that only the frame
  // quantisation is left in its stored weights.
  task automatic build_array(input real sub_dac, input real c1_extra, input real c3_extra,
                             input bit exact);
    real base_p [7] = '{46.10, 24.95, 13.03, 7.003, 3.998, 2.002, 0.999};
    real base_n [7] = '{45.94, 25.08, 12.97, 6.997, 4.003, 1.998, 1.001};
    real whole [7]  = '{46.0, 25.0, 13.0, 7.0, 4.0, 2.0, 1.0};
    real units [7]  = '{4.0, 2.0, 1.0, 1.0, 0.5, 0.5, 0.25};
    sub_unit_p = sub_dac / 8.0 * (exact ? 1.0 : 1.004);
    sub_unit_n = sub_dac / 8.0 * (exact ? 1.0 : 0.997);
    for (int k = 0; k < 7; k++) begin
      coupling_p[k] = exact ? whole[k] : base_p[k];
      coupling_n[k] = exact ? whole[k] : base_n[k];
    end
    coupling_p[0] += c1_extra;
    coupling_n[0] += c1_extra;
    coupling_p[2] += c3_extra;
    coupling_n[2] += c3_extra;
    for (int k = 0; k < 7; k++) begin
      coupling_p[7 + k] = units[k] * sub_unit_p;
      coupling_n[7 + k] = units[k] * sub_unit_n;
    end
    total_p = PARASITIC + BRIDGE * (1.0 - sub_unit_p);
    total_n = PARASITIC + BRIDGE * (1.0 - sub_unit_n);
    for (int k = 0; k < 7; k++) begin
      total_p += coupling_p[k];
      total_n += coupling_n[k];
    end

    // every capacitor that a conversion can lower, S4 to S1 included
    range_p = side_drop(14'h03ff, 1'b1);
    range_n = side_drop(14'h03ff, 1'b0);

    // the digital scale is set by C7 at exactly 83/16 LSB
    truth_lsb = VREF * (coupling_p[6] / total_p + coupling_n[6] / total_n) / 2.0 / UNIT_LSB;
    for (int k = 0; k < 7; k++)
      truth[k] = VREF * (coupling_p[k] / total_p + coupling_n[k] / total_n) / 2.0 / truth_lsb;
    truth[7] = VREF * (sub_unit_p / total_p + sub_unit_n / total_n) / 2.0 / truth_lsb;
  endtask

  // INPUT SETS
  task automatic ramp_inputs();
    inputs.delete();
    for (int i = 0; i < RAMP_INPUTS; i++)
      inputs.push_back(-0.95 + 1.9 * real'(i) / real'(RAMP_INPUTS - 1));
  endtask

  task automatic clip_inputs();
    real levels [9] = '{-1.2, -1.0, -0.99, -0.5, 0.0, 0.5, 0.99, 1.0, 1.2};
    inputs.delete();
    foreach (levels[i]) inputs.push_back(levels[i]);
  endtask

  // FRAME MONITOR
  // Frames are counted by the rising edge of latch_en from reset release: 1 is
  // the trim search, 2 and 3 the offset frames, 4 and 5 the sub-DAC frames, 6
  // to 11 the C3, C2 and C1 frames, and every later one a conversion.
  string       case_name;
  int          frame;
  int          precharge;         // cycles with a gate on and latch_en low
  int          sq_lowered;
  int          frame_errors;
  bit          gates_before, latch_before;
  logic [13:0] lower_p_before, lower_n_before;
  bit          counting;

  function automatic int expected_precharge(input int index);
    if (index >= 12) return 2;
    return index >= 6 ? 1 : 2;
  endfunction

  task automatic frame_error(input string message);
    if (frame_errors < 3) $display("%s: frame %0d %s", case_name, frame, message);
    frame_errors++;
  endtask

  task automatic reset_monitor();
    frame          = 0;
    precharge      = 0;
    sq_lowered     = 0;
    frame_errors   = 0;
    gates_before   = 1'b1;
    latch_before   = 1'b0;
    lower_p_before = '0;
    lower_n_before = '0;
  endtask

  always @(negedge clk) if (counting && rst_n) begin
    if (latch_en && !latch_before) begin
      frame++;
      if (frame > 1 && precharge != expected_precharge(frame))
        frame_error($sformatf("had %0d precharge cycles, expected %0d", precharge,
                              expected_precharge(frame)));
      sq_lowered = 0;
    end
    if (!latch_en && latch_before) begin
      if (sq_lowered != ((frame >= 4 && frame <= 11) ? 1 : 0))
        frame_error($sformatf("lowered Sq %0d times", sq_lowered));
      precharge = 0;
    end

    // the input gate in conversions, the calibration gate before them
    if (!latch_en && (sample || sample_cal)) begin
      precharge++;
      if (frame >= 11 ? (!sample || sample_cal) : (sample || !sample_cal))
        frame_error($sformatf("precharges with sample %b and sample_cal %b", sample, sample_cal));
    end

    // A bottom plate that moves while a gate is still on, or on the edge that
    // turns it off, loses charge to the gate.
    if ((lower_p | lower_n) != '0 && (sample || sample_cal || gates_before))
      frame_error("lowers a capacitor while a gate is on or turning off");

    if (lower_p[13] && !lower_p_before[13]) sq_lowered++;
    if (lower_n[13] && !lower_n_before[13]) sq_lowered++;

    gates_before   = sample || sample_cal;
    latch_before   = latch_en;
    lower_p_before = lower_p;
    lower_n_before = lower_n;
  end

  // CASE RUN
  int  failures = 0;
  int  cases = 0;
  int  worst_first = 0;
  int  edges;
  int  first_code;

  always @(posedge clk) if (counting) edges++;

  task automatic run_case(input string name, input real sub_dac, input real offset,
                          input real c1_extra, input real c3_extra,
                          input real residual_lsb, input bit check_c3,
                          input bit expect_fault = 1'b0, input bit exact = 1'b0,
                          input bit clip_set = 1'b0);
    int  checked = 0;
    int  clipped = 0;
    longint checksum = 0;
    int  case_failures = 0;
    int  count;
    real worst = 0.0;
    real stored [8];
    real ideal, error, input_v, c3_limit;
    int  ideal_code;
    int  slope_count = 0;
    real slope = 0.0;
    real ideal_sum = 0.0, code_sum = 0.0, cross_sum = 0.0, square_sum = 0.0;

    if (clip_set) clip_inputs();
    else          ramp_inputs();
    count = inputs.size();

    // reset, released half a cycle away from the controller edge
    rst_n = 1'b0;
    repeat (2) @(posedge clk_adc);
    build_array(sub_dac, c1_extra, c3_extra, exact);
    offset_raw      = offset;
    offset_residual = residual_lsb * truth_lsb;
    sampled.delete();
    next_input = 0;
    vin        = inputs[0];
    held       = 0.0;
    first_code = -1;
    case_name  = name;
    reset_monitor();
    repeat (2) @(posedge clk_adc);
    edges    = 0;
    counting = 1'b1;
    rst_n    = 1'b1;

    // calibration
    while (!cal_done && edges < CAL_LIMIT) @(negedge clk);
    if (!cal_done) begin
      $display("%s: calibration did not finish within %0d edges", name, CAL_LIMIT);
      case_failures++;
    end
    if (cal_fault !== expect_fault) begin
      $display("%s: cal_fault is %b", name, cal_fault);
      case_failures++;
    end

    // conversions, which a saturated calibration is not expected to get right
    if (expect_fault) checked = count;
    while (checked < count && edges < CAL_LIMIT + 14 * (count + 4)) begin
      @(negedge clk);
      if (valid) begin
        if (first_code < 0) begin
          first_code = edges;
          if (!cal_done) begin
            $display("%s: first code before cal_done", name);
            case_failures++;
          end
        end
        if (sampled.size() == 0) begin
          $display("%s: code without a sampled input", name);
          case_failures++;
          checked++;
        end else begin
          input_v = sampled.pop_front();
          checksum += longint'(checked + 1) * longint'(code);
          ideal = 512.0 + input_v / truth_lsb;
          ideal_code = $rtoi(ideal + 0.5 + 2048.0) - 2048;
          if (ideal_code < 0) ideal_code = 0;
          if (ideal_code > 1023) ideal_code = 1023;
          error = real'(code) - ideal;
          if (error < 0.0) error = -error;
          if (error > worst && ideal_code > 0 && ideal_code < 1023) worst = error;
          if (ideal_code > 0 && ideal_code < 1023) begin
            slope_count++;
            ideal_sum  += ideal;
            code_sum   += real'(code);
            cross_sum  += ideal * real'(code);
            square_sum += ideal * ideal;
          end
          if (int'(code) - ideal_code > CODE_LIMIT || ideal_code - int'(code) > CODE_LIMIT) begin
            $display("%s: code %0d against ideal %.2f", name, code, ideal);
            case_failures++;
          end

          // beyond the array's own range every decision falls one way
          if (input_v > range_p + CLIP_MARGIN || input_v < -range_n - CLIP_MARGIN) begin
            clipped++;
            if (code !== (input_v > 0.0 ? 10'd1023 : 10'd0)) begin
              $display("%s: %.3f V beyond the range gives code %0d", name, input_v, code);
              case_failures++;
            end
          end
          checked++;
        end
      end
    end
    counting = 1'b0;
    if (checked < count) begin
      $display("%s: %0d of %0d codes missing", name, count - checked, count);
      case_failures += count - checked;
    end
    if (clip_set && !expect_fault && clipped < 6) begin
      $display("%s: only %0d inputs lie beyond the range", name, clipped);
      case_failures++;
    end
    if (first_code < 0) first_code = expect_fault ? 0 : edges;
    if (!expect_fault && first_code > FIRST_CODE_LIMIT) begin
      $display("%s: first code at edge %0d", name, first_code);
      case_failures++;
    end
    if (frame < 12) begin
      $display("%s: only %0d frames seen", name, frame);
      case_failures++;
    end
    case_failures += frame_errors;

    // A code unit other than 83/16 LSB shows as a slope away from one, which
    // the 1 LSB code check alone passes near mid-scale.
    if (!expect_fault && !clip_set && slope_count < 2) begin
      $display("%s: %0d codes inside the range, too few for a slope", name, slope_count);
      case_failures++;
    end else if (!expect_fault && !clip_set) begin
      slope = (real'(slope_count) * cross_sum - ideal_sum * code_sum)
              / (real'(slope_count) * square_sum - ideal_sum * ideal_sum);
      if (slope - 1.0 > SLOPE_LIMIT || 1.0 - slope > SLOPE_LIMIT) begin
        $display("%s: code slope %.5f against the ideal code", name, slope);
        case_failures++;
      end
    end

    // stored weights
    stored[0] = real'(dut.weight_c1) / 64.0;
    stored[1] = real'(dut.weight_c2) / 64.0;
    stored[2] = real'(dut.weight_c3) / 64.0;
    stored[3] = 7.0 * UNIT_LSB;
    stored[4] = 4.0 * UNIT_LSB;
    stored[5] = 2.0 * UNIT_LSB;
    stored[6] = UNIT_LSB;
    stored[7] = real'(dut.weight_sub) / 256.0;
    c3_limit = exact ? truth[7] / 8.0 : C3_LIMIT;
    if (check_c3 && (stored[2] - truth[2] > c3_limit || truth[2] - stored[2] > c3_limit)) begin
      $display("%s: stored C3 %.4f against %.4f", name, stored[2], truth[2]);
      case_failures++;
    end

    // whole units on an exact array, within the frame quantisation
    if (exact)
      for (int k = 0; k < 2; k++)
        if (stored[k] - truth[k] > truth[7] / 8.0 || truth[k] - stored[k] > truth[7] / 8.0) begin
          $display("%s: stored C%0d %.4f against %.4f", name, k + 1, stored[k], truth[k]);
          case_failures++;
        end

    // a sub unit error hides inside the code tolerance, so it is held on its own
    if (!expect_fault && (stored[7] - truth[7] > SUB_LIMIT || truth[7] - stored[7] > SUB_LIMIT)) begin
      $display("%s: stored sub unit %.4f against %.4f", name, stored[7], truth[7]);
      case_failures++;
    end

    $display("case %s", name);
    $display("%s_c1_error_lsb = %.4f", name, stored[0] - truth[0]);
    $display("%s_c2_error_lsb = %.4f", name, stored[1] - truth[1]);
    $display("%s_c3_error_lsb = %.4f", name, stored[2] - truth[2]);
    $display("%s_c4_error_lsb = %.4f", name, stored[3] - truth[3]);
    $display("%s_c5_error_lsb = %.4f", name, stored[4] - truth[4]);
    $display("%s_c6_error_lsb = %.4f", name, stored[5] - truth[5]);
    $display("%s_sub_unit_error_lsb = %.4f", name, stored[7] - truth[7]);
    $display("%s_sub_unit_lsb = %.4f", name, truth[7]);
    $display("%s_weight_sum_lsb = %.4f", name,
             stored[0] + stored[1] + stored[2] + stored[3] + stored[4] + stored[5] + stored[6]
             + 7.5 * stored[7]);
    $display("%s_offset_lsb = %.4f", name, real'(dut.CODE_BIAS - dut.code_bias) / 2048.0);
    $display("%s_trim = %0d", name, trim);
    $display("%s_gain = %.5f", name, LSB_VOLTS / truth_lsb);
    if (!expect_fault) begin
      $display("%s_worst_code_error_lsb = %.3f", name, worst);
      $display("%s_first_code_cycles = %0d", name, first_code);
    end
    if (!expect_fault && !clip_set) $display("%s_code_slope = %.5f", name, slope);
    if (clip_set) $display("%s_clipped_inputs = %0d", name, clipped);
    $display("%s_failures = %0d", name, case_failures);

    // registers for the model comparison, in cases that the model can repeat
    if (residual_lsb == 0.0)
      $display("csv: %s,%.2f,%.3f,%.3f,%.4f,%0d,%s,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d", name,
               sub_dac, offset * 1.0e3, c1_extra, c3_extra, exact,
               expect_fault ? "none" : clip_set ? "clip" : "ramp",
               dut.weight_c1, dut.weight_c2, dut.weight_c3, dut.weight_sub, dut.code_bias,
               trim, cal_fault, checksum);

    cases++;
    failures += case_failures;
    if (first_code > worst_first) worst_first = first_code;
  endtask

  initial begin
    run_case("offset_pos25", 1.1,  25.0e-3, 0.0, 0.0,   0.0,  1'b0);
    run_case("offset_neg25", 1.1, -25.0e-3, 0.0, 0.0,   0.0,  1'b0);
    run_case("sub_1p0",      1.0,   3.0e-3, 0.0, 0.0,   0.0,  1'b0);
    run_case("sub_1p1",      1.1,   3.0e-3, 0.0, 0.0,   0.0,  1'b0);
    run_case("sub_1p2",      1.2,   3.0e-3, 0.0, 0.0,   0.0,  1'b0);
    run_case("c1_heavy",     1.1,   3.0e-3, 0.2, 0.0,   0.0,  1'b0);
    run_case("c3_heavy",     1.1,   3.0e-3, 0.0, 0.02,  0.95, 1'b1);
    run_case("c3_light",     1.1,   3.0e-3, 0.0, -0.02, -0.95, 1'b1);
    run_case("offset_pos40", 1.1,  40.0e-3, 0.0, 0.0,   0.0,  1'b0, 1'b1);

    // The sub-DAC at 1.0 Cu and a light C1 give the smallest sum of weights,
    // and the residual offset moves it towards one end.
    run_case("clip_low",     1.0,   3.0e-3, -0.3, 0.0,  0.5,  1'b0, 1'b0, 1'b0, 1'b1);
    run_case("clip_high",    1.0,   3.0e-3, -0.3, 0.0, -0.5,  1'b0, 1'b0, 1'b0, 1'b1);

    // C3 residue at 1.9 quarter sub units, just short of midway between two
    // odd quarters, where a frame that ends on Stb keeps 0.9 of a quarter
    run_case("c3_midway",    1.06,  0.01e-3, 0.0, C3_MIDWAY, 0.0, 1'b1, 1'b0, 1'b1);

    // Whole units and equal sides, so that the stored weights must come out
    // as 46, 25 and 13 times 332, and the end set with no residual offset.
    run_case("exact_ramp",   1.0,   3.0e-3, 0.0, 0.0,   0.0,  1'b1, 1'b0, 1'b1);
    run_case("exact_clip",   1.0,   3.0e-3, 0.0, 0.0,   0.0,  1'b1, 1'b0, 1'b1, 1'b1);

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $display("first_code_cycles = %0d", worst_first);
    $finish;
  end

endmodule
