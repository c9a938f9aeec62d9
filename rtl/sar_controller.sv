// SAR sequencer, start-up calibration and digital correction for newsar.
module sar_controller (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        comp,
  output logic        sample,
  output logic        sample_cal,
  output logic        cal_en,
  output logic        latch_en,
  output logic        quiet,
  output logic [13:0] lower_p,
  output logic [13:0] lower_n,
  output logic [5:0]  trim,
  output logic [9:0]  code,
  output logic        valid,
  output logic        cal_done,
  output logic        cal_fault
);

  // FIXED POINT
  // Main weights are held in 1/64 LSB and the sub unit in 1/256 LSB. Sums are
  // kept in 1/2048 LSB, where an eighth sub unit equals the sub unit code.
  localparam int WEIGHT_FRACTION = 6;
  localparam int SUB_FRACTION    = 8;
  localparam int SUM_FRACTION    = 11;
  localparam int SUM_WIDTH       = 24;
  localparam int WEIGHT_WIDTH    = 15;
  localparam int SUB_WIDTH       = 15;
  localparam int EIGHTH_WIDTH    = 9;
  localparam int MAIN_SHIFT      = SUM_FRACTION - WEIGHT_FRACTION;

  // CODE SCALE
  // One unit capacitor weighs 83/16 LSB, so that the array's range overfills
  // codes 0 to 1023 while +/-0.95 V still lands inside codes 1 to 1022 with
  // 3.5 Cu of top-plate parasitic.
  localparam int UNIT = 332;
  localparam logic [WEIGHT_WIDTH-1:0] WEIGHT_C4 = WEIGHT_WIDTH'(7 * UNIT);
  localparam logic [WEIGHT_WIDTH-1:0] WEIGHT_C5 = WEIGHT_WIDTH'(4 * UNIT);
  localparam logic [WEIGHT_WIDTH-1:0] WEIGHT_C6 = WEIGHT_WIDTH'(2 * UNIT);
  localparam logic [WEIGHT_WIDTH-1:0] WEIGHT_C7 = WEIGHT_WIDTH'(UNIT);

  // twice 16 x C7 in 1/256 LSB, so that the quotient comes out rounded
  localparam int SUB_DIVIDEND = 2 * 16 * UNIT * (1 << (SUB_FRACTION - WEIGHT_FRACTION));
  localparam int DIVIDE_STEPS = 10;   // quotient bits, a sub unit below 4 LSB

  // rounding half of a stored weight, taken on the P+N sum
  localparam logic signed [SUM_WIDTH-1:0] WEIGHT_ROUND = 1 << MAIN_SHIFT;

  // mid-scale plus the rounding half, in sum units
  localparam logic signed [SUM_WIDTH-1:0] CODE_BIAS = (512 << SUM_FRACTION) + (1 << (SUM_FRACTION - 1));

  // CAPACITOR INDICES
  localparam logic [3:0] C1 = 4'd0, C2 = 4'd1, C3 = 4'd2, C4 = 4'd3, C5 = 4'd4,
                         C6 = 4'd5, C7 = 4'd6, S4 = 4'd7, S2 = 4'd8, S1 = 4'd9,
                         SX = 4'd10, STA = 4'd11, STB = 4'd12, SQ = 4'd13;

  typedef enum logic [3:0] {
    TRIM, OFFSET_A, OFFSET_B, SUB_P, SUB_N, C3_P, C3_N, C2_P, C2_N, C1_P, C1_N, CONVERT
  } phase_t;

  typedef enum logic [1:0] {STORE_NONE, STORE_C3, STORE_C2, STORE_C1} store_t;

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic       run;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign run = reset_sync[1];

  // STATE
  phase_t                          phase;
  logic [3:0]                      step;             // edge number in the frame
  logic [3:0]                      cap;              // capacitor being decided
  logic [2:0]                      trim_bit;
  logic                            decisions_high, decisions_low;
  logic signed [SUM_WIDTH-1:0]     main_sum, main_first;
  logic signed [EIGHTH_WIDTH-1:0]  eighth_sum, eighth_first;
  logic [10:0]                     offset_a, offset_b;
  logic [6:0]                      deferred;         // C3_P sub-DAC decisions
  store_t                          store;
  logic                            result_pending;

  logic [WEIGHT_WIDTH-1:0]         weight_c1, weight_c2, weight_c3;
  logic [SUB_WIDTH-1:0]            weight_sub;

  logic                            divide_start, divide_busy, divide_overflow;
  logic [4:0]                      divide_count;
  logic [SUB_WIDTH:0]              divide_dividend;  // shifts out the quotient
  logic [SUB_WIDTH-1:0]            divide_remainder;
  logic [EIGHTH_WIDTH:0]           divide_divisor;

  logic                            replay_busy;
  logic [2:0]                      replay_index;
  logic [6:0]                      replay_decisions; // deferred, shifted out from the top

  logic                            offset_busy;
  logic [3:0]                      offset_index;
  logic signed [SUM_WIDTH-1:0]     code_bias;

  // FRAME DECODE
  logic [3:0] frame_length, first_cap, last_cap, target;
  logic [3:0] open_step;        // sampling ends, latch enabled
  logic [3:0] start_step;       // first bit-cycled capacitor set up
  logic       measure, sub_frame, c3_frame, deferred_frame, to_p;
  logic       last, capture, cycling;
  phase_t     next_phase;

  // Calibration frames sample a constant, so their precharge is one cycle
  // against two for the input. Measurement frames lower their capacitor one
  // edge after the gates open, never on the same edge. The offset frames and
  // the sub-DAC frames keep two cycles: an offset frame ends with both top
  // plates near 0.41 V, and at the slow corner one cycle leaves up to 1.5 mV
  // of the restore step in the next frame's sample, which biases the stored
  // offset and can saturate a sub-DAC frame.
  always_comb begin
    frame_length = 4'd13;
    first_cap    = C1;
    last_cap     = SQ;
    target       = C7;
    open_step    = 4'd1;
    start_step   = 4'd2;
    case (phase)
      TRIM:               begin frame_length = 4'd8; open_step = 4'd2; end
      OFFSET_A, OFFSET_B: begin frame_length = 4'd13; last_cap = S1; open_step = 4'd2; end
      CONVERT:            begin last_cap = S1; open_step = 4'd2; end
      SUB_P, SUB_N:       begin frame_length = 4'd11; first_cap = S4; open_step = 4'd2; start_step = 4'd3; end
      C3_P, C3_N:         begin frame_length = 4'd12; first_cap = C4; target = C3; end
      C2_P, C2_N:         begin frame_length = 4'd14; first_cap = C3; target = C2; end
      C1_P, C1_N:         begin frame_length = 4'd15; first_cap = C2; target = C1; end
      default:            ;
    endcase
  end

  // Icarus has no inside operator, so the phase sets rely on the enum order.
  assign measure        = phase >= SUB_P && phase <= C1_N;
  assign sub_frame      = phase == SUB_P || phase == SUB_N;
  assign to_p           = phase == SUB_P || phase == C3_P || phase == C2_P || phase == C1_P;
  assign last           = step == frame_length;
  assign capture        = phase != TRIM && step > start_step;
  assign cycling        = capture && !last;

  // C3 equals C4 + C5 + C6 by design, so the C3 frames skip C7 and leave
  // only the small mismatch to the sub-DAC. With C7 in, the sub-DAC would
  // resolve a whole C7 and the error of the stored sub unit would add to C3.
  assign c3_frame = phase == C3_P || phase == C3_N;

  // The sub unit is still being divided out during C3_P, so its sub-DAC
  // decisions are kept and added once the weight is known.
  assign deferred_frame = phase == C3_P && (cap >= S4 || last);

  always_comb
    case (phase)
      TRIM:     next_phase = OFFSET_A;
      OFFSET_A: next_phase = OFFSET_B;
      OFFSET_B: next_phase = SUB_P;
      SUB_P:    next_phase = SUB_N;
      SUB_N:    next_phase = C3_P;
      C3_P:     next_phase = C3_N;
      C3_N:     next_phase = C2_P;
      C2_P:     next_phase = C2_N;
      C2_N:     next_phase = C1_P;
      C1_P:     next_phase = C1_N;
      default:  next_phase = CONVERT;
    endcase

  // WEIGHTS
  // Conversion order is C1 .. S1, so a conversion decision index equals its
  // capacitor index. The final decision weighs half the last capacitor.
  logic signed [SUM_WIDTH-1:0] weight [14];
  logic [EIGHTH_WIDTH-1:0]     eighths [14];
  logic signed [SUM_WIDTH-1:0] final_weight;
  logic [EIGHTH_WIDTH-1:0]     final_eighths;

  always_comb begin
    weight[C1]  = SUM_WIDTH'(weight_c1) <<< MAIN_SHIFT;
    weight[C2]  = SUM_WIDTH'(weight_c2) <<< MAIN_SHIFT;
    weight[C3]  = SUM_WIDTH'(weight_c3) <<< MAIN_SHIFT;
    weight[C4]  = SUM_WIDTH'(WEIGHT_C4) <<< MAIN_SHIFT;
    weight[C5]  = SUM_WIDTH'(WEIGHT_C5) <<< MAIN_SHIFT;
    weight[C6]  = SUM_WIDTH'(WEIGHT_C6) <<< MAIN_SHIFT;
    weight[C7]  = SUM_WIDTH'(WEIGHT_C7) <<< MAIN_SHIFT;
    weight[S4]  = SUM_WIDTH'(weight_sub) <<< 5;
    weight[S2]  = SUM_WIDTH'(weight_sub) <<< 4;
    weight[S1]  = SUM_WIDTH'(weight_sub) <<< 3;
    weight[SX]  = SUM_WIDTH'(weight_sub) <<< 3;
    weight[STA] = SUM_WIDTH'(weight_sub) <<< 2;
    weight[STB] = SUM_WIDTH'(weight_sub) <<< 2;
    weight[SQ]  = SUM_WIDTH'(weight_sub) <<< 1;

    for (int k = 0; k < 14; k++) eighths[k] = '0;
    eighths[S4]  = 9'd32;
    eighths[S2]  = 9'd16;
    eighths[S1]  = 9'd8;
    eighths[SX]  = 9'd8;
    eighths[STA] = 9'd4;
    eighths[STB] = 9'd4;
    eighths[SQ]  = 9'd2;

    final_eighths = (last_cap == S1) ? 9'd4 : 9'd1;
    final_weight  = (last_cap == S1) ? SUM_WIDTH'(weight_sub) <<< 2 : SUM_WIDTH'(weight_sub);
  end

  // DECISION STEP
  // The magnitude of the next decision is registered one edge ahead, and both
  // signs are summed so that the late comparator input only selects one.
  logic signed [SUM_WIDTH-1:0]     main_magnitude, main_up, main_down, main_next;
  logic [EIGHTH_WIDTH-1:0]         eighth_magnitude;
  logic signed [EIGHTH_WIDTH-1:0]  eighth_up, eighth_down, eighth_next;
  logic [3:0]                      cap_next, magnitude_index;
  logic                            magnitude_load, magnitude_final, magnitude_main;

  assign cap_next        = (cap == C6 && c3_frame)   ? S4
                         : (cap == S1 && !sub_frame) ? STA : cap + 4'd1;
  assign magnitude_load  = step == start_step || cycling;
  assign magnitude_index = cycling ? cap_next : first_cap;
  assign magnitude_final = cycling && cap == last_cap;
  assign magnitude_main  = !sub_frame && !(phase == C3_P && (magnitude_final || magnitude_index >= S4));

  assign main_up      = main_sum + main_magnitude;
  assign main_down    = main_sum - main_magnitude;
  assign eighth_up    = eighth_sum + $signed(eighth_magnitude);
  assign eighth_down  = eighth_sum - $signed(eighth_magnitude);
  // The select is written as AND-OR because synthesis folds a conditional
  // between two sums into one adder with comp on its operand.
  assign main_next    = (main_up & {SUM_WIDTH{comp}}) | (main_down & {SUM_WIDTH{!comp}});
  assign eighth_next  = (eighth_up & {EIGHTH_WIDTH{comp}}) | (eighth_down & {EIGHTH_WIDTH{!comp}});

  // STORED WEIGHT
  // Mean of the P and N weights from the two frames that have just ended. The
  // N frame sum starts at the rounding half of the stored weight.
  logic signed [SUM_WIDTH-1:0] both_sum, rounded_weight;
  logic [WEIGHT_WIDTH-1:0]     stored_weight;

  always_comb begin
    both_sum       = main_sum - main_first;
    rounded_weight = both_sum >>> (MAIN_SHIFT + 1);
    if (rounded_weight < 0)
      stored_weight = '0;
    else if (rounded_weight >= (SUM_WIDTH'(1) <<< WEIGHT_WIDTH))
      stored_weight = '1;
    else
      stored_weight = rounded_weight[WEIGHT_WIDTH-1:0];
  end

  // CORRECTED CODE
  logic signed [SUM_WIDTH-1:0] code_fine;
  logic [9:0]                  code_clipped;

  always_comb begin
    code_fine = main_sum + code_bias;
    if (code_fine < 0)
      code_clipped = 10'd0;
    else if (code_fine >= (SUM_WIDTH'(1024) <<< SUM_FRACTION))
      code_clipped = 10'd1023;
    else
      code_clipped = code_fine[SUM_FRACTION +: 10];
  end

  // SEQUENCER
  always_ff @(posedge clk or negedge run)
    if (!run) begin
      phase          <= TRIM;
      step           <= 4'd1;
      cap            <= C1;
      trim_bit       <= 3'd5;
      decisions_high <= 1'b1;
      decisions_low  <= 1'b1;
      main_sum          <= '0;
      eighth_sum        <= '0;
      eighth_first      <= '0;
      main_magnitude    <= '0;
      eighth_magnitude  <= '0;
      offset_a       <= '0;
      offset_b       <= '0;
      deferred       <= '0;
      store          <= STORE_NONE;
      result_pending <= 1'b0;
      divide_start   <= 1'b0;
      sample         <= 1'b0;
      sample_cal     <= 1'b1;
      cal_en         <= 1'b1;
      quiet          <= 1'b1;           // the trim search runs quiet
      latch_en       <= 1'b0;
      lower_p        <= '0;
      lower_n        <= '0;
      trim           <= 6'd32;
      code           <= '0;
      valid          <= 1'b0;
      cal_fault      <= 1'b0;
    end else begin
      step         <= last ? 4'd1 : step + 4'd1;
      store        <= STORE_NONE;
      divide_start <= 1'b0;
      valid        <= 1'b0;

      // output of the previous conversion
      if (result_pending) begin
        code           <= code_clipped;
        valid          <= 1'b1;
        result_pending <= 1'b0;
      end

      // sampling and latch enable
      if (step == open_step) begin
        sample      <= 1'b0;
        sample_cal  <= phase == TRIM;
        latch_en    <= 1'b1;
        main_sum    <= (measure && !to_p) ? WEIGHT_ROUND : '0;
        eighth_sum  <= '0;
      end

      // offset trim search
      if (phase == TRIM && step == 4'd2) begin
        trim     <= 6'b100000;
        trim_bit <= 3'd5;
      end
      if (phase == TRIM && step >= 4'd3) begin
        trim[trim_bit] <= comp;
        if (trim_bit != 3'd0) trim[trim_bit - 3'd1] <= 1'b1;
        trim_bit <= trim_bit - 3'd1;
      end

      // measured capacitor
      if (measure && step == start_step) begin
        if (to_p) lower_p[target] <= 1'b1;
        else      lower_n[target] <= 1'b1;
      end

      // bit cycling
      if (step == start_step) cap <= first_cap;
      if (cycling) begin
        if (comp) lower_p[cap] <= 1'b1;
        else      lower_n[cap] <= 1'b1;
        cap <= cap_next;
      end
      if (magnitude_load) begin
        main_magnitude   <= '0;
        eighth_magnitude <= '0;
        if (sub_frame)
          eighth_magnitude <= magnitude_final ? final_eighths : eighths[magnitude_index];
        else if (magnitude_main)
          main_magnitude <= magnitude_final ? final_weight : weight[magnitude_index];
      end
      if (capture) begin
        main_sum   <= main_next;
        eighth_sum <= eighth_next;
      end
      if (phase == OFFSET_A && capture) offset_a <= {offset_a[9:0], comp};
      if (phase == OFFSET_B && capture) offset_b <= {offset_b[9:0], comp};
      if (capture && deferred_frame)    deferred <= {deferred[5:0], comp};

      // saturation check
      if (phase != CONVERT && (capture || (phase == TRIM && step >= 4'd3))) begin
        decisions_high <= decisions_high & comp;
        decisions_low  <= decisions_low & !comp;
      end

      // end of frame
      if (last) begin
        latch_en       <= 1'b0;
        lower_p        <= '0;
        lower_n        <= '0;
        phase          <= next_phase;
        decisions_high <= 1'b1;
        decisions_low  <= 1'b1;
        if (phase != CONVERT && ((decisions_high & comp) | (decisions_low & !comp)))
          cal_fault <= 1'b1;
        if (divide_overflow) cal_fault <= 1'b1;
        if (next_phase != CONVERT) sample_cal <= 1'b1;
        else begin
          sample     <= 1'b1;
          sample_cal <= 1'b0;
          cal_en     <= 1'b0;
        end
        // The preamp's quiet setting slows its outputs, which changes how much
        // of the latch's offset reaches a decision. The trim search runs
        // quiet, so that the measurement frames start near zero offset; the
        // offset frames measure what is left in the conversion setting.
        quiet <= next_phase >= SUB_P && next_phase <= C1_N;
        if (to_p) eighth_first <= eighth_next;
        case (phase)
          SUB_N:   divide_start   <= 1'b1;
          C3_N:    store          <= STORE_C3;
          C2_N:    store          <= STORE_C2;
          C1_N:    store          <= STORE_C1;
          CONVERT: result_pending <= 1'b1;
          default: ;
        endcase
      end
    end

  // SUB UNIT DIVIDER
  // The sub unit is 64 x 332 / M in 1/256 LSB, where M is the P+N weight of
  // C7 in eighth sub units. A restoring divider gives it during C3_P. Only
  // the low ten quotient bits are formed, so that the weight is ready before
  // C3_N needs it. A larger quotient saturates and sets cal_fault.
  logic signed [EIGHTH_WIDTH-1:0]  sub_difference;
  logic [EIGHTH_WIDTH:0]           divisor_twice;
  logic [SUB_WIDTH:0]              divide_load, divide_head;
  logic [SUB_WIDTH:0]              divide_shifted;
  logic                            divide_bit;

  assign sub_difference = eighth_sum - eighth_first;
  assign divisor_twice  = (sub_difference > 0)
                        ? {1'b0, sub_difference[EIGHTH_WIDTH-2:0], 1'b0} : 10'd2;
  assign divide_load    = (SUB_WIDTH+1)'(SUB_DIVIDEND) + (SUB_WIDTH+1)'(divisor_twice >> 1);
  assign divide_head    = divide_load >> DIVIDE_STEPS;
  assign divide_shifted = {divide_remainder, divide_dividend[SUB_WIDTH]};
  assign divide_bit     = divide_shifted >= (SUB_WIDTH+1)'(divide_divisor);

  always_ff @(posedge clk or negedge run)
    if (!run) begin
      weight_sub       <= 15'd176;           // 1.06 Cu sub-DAC
      divide_busy      <= 1'b0;
      divide_overflow  <= 1'b0;
      divide_count     <= '0;
      divide_dividend  <= '0;
      divide_remainder <= '0;
      divide_divisor   <= '0;
    end else if (divide_start) begin
      divide_busy      <= 1'b1;
      divide_count     <= 5'(DIVIDE_STEPS);
      divide_dividend  <= divide_load << (SUB_WIDTH + 1 - DIVIDE_STEPS);
      divide_remainder <= SUB_WIDTH'(divide_head);
      divide_overflow  <= divide_head >= (SUB_WIDTH+1)'(divisor_twice);
      divide_divisor   <= divisor_twice;
    end else if (divide_busy) begin
      divide_remainder <= SUB_WIDTH'(divide_bit ? divide_shifted - (SUB_WIDTH+1)'(divide_divisor)
                                                : divide_shifted);
      divide_dividend  <= {divide_dividend[SUB_WIDTH-1:0], divide_bit};
      divide_count     <= divide_count - 5'd1;
      if (divide_count == 5'd1) begin
        divide_busy <= 1'b0;
        weight_sub  <= divide_overflow ? SUB_WIDTH'((1 << DIVIDE_STEPS) - 1)
                                       : SUB_WIDTH'({divide_dividend[DIVIDE_STEPS-2:0], divide_bit});
      end
    end

  // DEFERRED C3_P DECISIONS
  // Adds the kept S4, S2, S1, Sta, Stb, Sq and final decisions of C3_P to its
  // result once the sub unit is known, one decision an edge during C3_N.
  // The weight halves after every step except between Sta and Stb.
  logic signed [SUM_WIDTH-1:0] replay_weight;

  always_ff @(posedge clk or negedge run)
    if (!run) begin
      main_first    <= '0;
      replay_busy   <= 1'b0;
      replay_index  <= '0;
      replay_weight <= '0;
      replay_decisions <= '0;
    end else begin
      if (last && to_p) main_first <= main_next;
      if (phase == C3_N && step == 4'd1) begin
        replay_busy   <= 1'b1;
        replay_index  <= '0;
        replay_weight <= SUM_WIDTH'(weight_sub) <<< 5;
        replay_decisions <= deferred;
      end
      if (replay_busy) begin
        main_first    <= replay_decisions[6] ? main_first + replay_weight
                                             : main_first - replay_weight;
        replay_decisions <= replay_decisions << 1;
        replay_index  <= replay_index + 3'd1;
        if (replay_index != 3'd3) replay_weight <= replay_weight >>> 1;
        if (replay_index == 3'd6) replay_busy <= 1'b0;
      end
    end

  // WEIGHT REGISTERS AND OFFSET DECODE
  // Each offset decision pair adds the mean of its two signs times the weight.
  // The decode starts once C1 is stored and takes its weight one edge before
  // subtracting it from the code bias.
  logic                        offset_bit_a, offset_bit_b;
  logic                        offset_add, offset_subtract;
  logic signed [SUM_WIDTH-1:0] offset_magnitude;

  assign offset_bit_a = offset_a[4'd10 - offset_index];
  assign offset_bit_b = offset_b[4'd10 - offset_index];

  always_ff @(posedge clk or negedge run)
    if (!run) begin
      weight_c1        <= WEIGHT_WIDTH'(46 * UNIT);
      weight_c2        <= WEIGHT_WIDTH'(25 * UNIT);
      weight_c3        <= WEIGHT_WIDTH'(13 * UNIT);
      offset_busy      <= 1'b0;
      offset_index     <= '0;
      offset_add       <= 1'b0;
      offset_subtract  <= 1'b0;
      offset_magnitude <= '0;
      code_bias        <= CODE_BIAS;
      cal_done         <= 1'b0;
    end else begin
      case (store)
        STORE_C3: weight_c3 <= stored_weight;
        STORE_C2: weight_c2 <= stored_weight;
        STORE_C1: begin
          weight_c1    <= stored_weight;
          offset_busy  <= 1'b1;
          offset_index <= '0;
        end
        default: ;
      endcase

      offset_add <= offset_busy;
      if (offset_busy) begin
        offset_subtract  <= offset_bit_a;
        offset_magnitude <= (offset_bit_a != offset_bit_b) ? '0
                          : (offset_index == 4'd10)        ? SUM_WIDTH'(weight_sub) <<< 2
                          : weight[offset_index];
        offset_index <= offset_index + 4'd1;
        if (offset_index == 4'd10) offset_busy <= 1'b0;
      end
      if (offset_add) begin
        code_bias <= offset_subtract ? code_bias - offset_magnitude : code_bias + offset_magnitude;
        if (!offset_busy) cal_done <= 1'b1;
      end
    end

endmodule
