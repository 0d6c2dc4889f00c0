// DCO gain measurement, first fine code, loop gains and their adaptation in tracking.
module gain_trim #(
  parameter int         SETTLE_CYCLES  = 4,   // two for the DAC, two for the counter's sampling pipeline
  parameter logic [5:0] RESET_KP       = 6'd16,
  parameter logic [9:0] RESET_KI       = 10'd124,
  parameter int         ADAPT_DEADBAND = 32   // equal pairs in a 4096-cycle window
) (
  input  logic        clk_ref,
  input  logic        rst_n,

  // calibration
  input  logic        start,
  input  logic        cancel,
  input  logic [4:0]  band,
  input  logic [4:0]  ndiv,
  input  logic [12:0] target_crossover,   // kHz
  input  logic [12:0] target_zero,        // kHz
  input  logic [7:0]  sigma_j,            // 1/16 ps
  input  logic        count_done,
  input  logic [11:0] count,
  output logic        count_start,
  output logic [6:0]  count_window,
  output logic        apply,              // pulse: new trial codes
  output logic [4:0]  coarse,
  output logic [9:0]  fine,
  output logic        busy,
  output logic        done,               // pulse
  output logic [1:0]  result,
  output logic [9:0]  first_code,
  output logic [9:0]  band_step,          // fine LSB between adjacent bands
  output logic        band_step_valid,

  // gains
  input  logic        load_gains,
  input  logic [5:0]  load_kp,
  input  logic [9:0]  load_ki,
  input  logic        adapt,
  input  logic        up,
  input  logic [11:0] adapt_target,       // equal consecutive decisions in 4096
  output logic [5:0]  kp,                 // proportional cells of 1/4 fine LSB
  output logic [9:0]  ki                  // integral steps of 1/2048 fine LSB
);

  localparam logic [1:0] RESULT_GOOD    = 2'd0;
  localparam logic [1:0] RESULT_BELOW   = 2'd1;   // target under the band's range
  localparam logic [1:0] RESULT_ABOVE   = 2'd2;
  localparam logic [1:0] RESULT_NO_GAIN = 2'd3;

  // Trial codes are whole cells of 8 LSB, since the dither is off while they count.
  localparam logic [9:0] CODE_LOW  = 10'd128;
  localparam logic [9:0] CODE_HIGH = 10'd896;
  localparam logic [9:0] CODE_MID  = 10'd512;

  // The fine curve bows by up to 2 % of a band, so the band is measured at
  // its middle code first and then at the end of the half that holds the
  // target. The first code and the gain come from that half alone.
  //
  // KP = KP_SCALE * N * g * sigma_j / (count span) / 2**29, with g the
  // crossover times sin(PM0) in kHz and KP_SCALE = 8 * 2 pi * sqrt(pi/2)
  // * 64 windows * 384 codes * 1e3 Hz/kHz * 1e-12/16 s per sigma_j LSB * 2**29.
  localparam logic [15:0] KP_SCALE = 16'd51951;
  // KI = KP * zero * KI_SCALE / 2**24, with 256 * 2 pi * 1e3 / 250 MHz.
  localparam logic [16:0] KI_SCALE = 17'd107945;

  // MEASUREMENT SEQUENCE
  typedef enum logic [2:0] {IDLE, SETTLE, COUNT, ARITHMETIC, FINISH} state_t;

  state_t      state;
  logic [1:0]  point;                // 0: middle code, 1: end of the half, 2: next band
  logic [2:0]  settle;
  logic [11:0] count_mid;
  logic [11:0] count_side;
  logic [11:0] count_next;
  logic        lower_half;           // target under the middle code's count
  logic [4:0]  next_band;
  logic [12:0] count_span;           // 384 codes of the half, 64 cycles
  logic        no_gain;
  logic        trim_start;
  logic [11:0] target_count;

  assign next_band    = (band == 5'd31) ? 5'd30 : band + 5'd1;
  assign busy         = state != IDLE;
  assign count_start  = state == SETTLE && settle == '0;
  assign count_window = count_start ? 7'd64 : 7'd0;
  assign count_span   = lower_half ? 13'(count_mid) - 13'(count_side) : 13'(count_side) - 13'(count_mid);
  assign no_gain      = count_span[12] || count_span < 13'd2;
  assign target_count = {1'b0, ndiv, 6'd0};
  assign trim_start   = start && !busy && !cancel;

  // SHARED MULTIPLIER
  // Two bits of the multiplier a cycle, LSB first, with 3A taken when the
  // operands load. Every product takes 11 steps after its start cycle.
  localparam int A_WIDTH       = 30;
  localparam int B_WIDTH       = 22;
  localparam int PRODUCT_WIDTH = A_WIDTH + B_WIDTH;

  logic                     multiply_start;
  logic [A_WIDTH-1:0]       multiplicand;
  logic [B_WIDTH-1:0]       multiplier;
  logic [A_WIDTH-1:0]       held_a;
  logic [A_WIDTH+1:0]       held_a3;
  logic [A_WIDTH+1:0]       addend;
  logic [A_WIDTH+1:0]       partial;
  logic [PRODUCT_WIDTH-1:0] product;
  logic [3:0]               digits_left;
  logic                     multiply_done;
  logic [1:0]               digit;

  assign digit = product[1:0];

  always_comb begin
    case (digit)
      2'd0:    addend = '0;
      2'd1:    addend = {2'b00, held_a};
      2'd2:    addend = {1'b0, held_a, 1'b0};
      default: addend = held_a3;
    endcase
  end

  assign partial = {2'b00, product[PRODUCT_WIDTH-1:B_WIDTH]} + addend;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      held_a        <= '0;
      held_a3       <= '0;
      product       <= '0;
      digits_left   <= '0;
      multiply_done <= 1'b0;
    end else begin
      multiply_done <= 1'b0;
      if (multiply_start) begin
        held_a      <= multiplicand;
        held_a3     <= {2'b00, multiplicand} + {1'b0, multiplicand, 1'b0};
        product     <= {{A_WIDTH{1'b0}}, multiplier};
        digits_left <= 4'(B_WIDTH / 2);
      end else if (digits_left != '0) begin
        product     <= {partial, product[B_WIDTH-1:2]};
        digits_left <= digits_left - 4'd1;
        if (digits_left == 4'd1)
          multiply_done <= 1'b1;
      end
    end
  end

  // SQUARE ROOT
  // Digit by digit, one bit a cycle, by subtraction only.
  logic [25:0] crossover_square;
  logic        root_start;
  logic [27:0] radicand;
  logic [27:0] radicand_left;        // bit pairs not yet brought down
  logic [14:0] root_rest;
  logic [13:0] root;
  logic [3:0]  root_steps;
  logic        root_busy;
  logic        root_done;
  logic [16:0] root_partial;
  logic [16:0] root_trial;

  assign root_partial = {root_rest, radicand_left[27:26]};
  assign root_trial   = {1'b0, root, 2'b01};

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      root          <= '0;
      root_rest     <= '0;
      radicand_left <= '0;
      root_steps    <= '0;
      root_busy     <= 1'b0;
      root_done     <= 1'b0;
    end else begin
      root_done <= 1'b0;
      if (root_start) begin
        root          <= '0;
        root_rest     <= '0;
        radicand_left <= radicand;
        root_steps    <= 4'd13;
        root_busy     <= 1'b1;
      end else if (root_busy) begin
        radicand_left <= radicand_left << 2;
        if (root_partial >= root_trial) begin
          root_rest <= 15'(root_partial - root_trial);
          root      <= {root[12:0], 1'b1};
        end else begin
          root_rest <= root_partial[14:0];
          root      <= {root[12:0], 1'b0};
        end
        root_steps <= root_steps - 4'd1;
        if (root_steps == '0) begin
          root_busy <= 1'b0;
          root_done <= 1'b1;
        end
      end
    end
  end

  // SHARED DIVIDER
  // g = fu^2 / sqrt(fu^2 + fz^2) first, then the reciprocal 2**20 / count
  // span once the second window is in.
  typedef enum logic [3:0] {
    CALC_IDLE, CALC_CROSSOVER_SQUARE, CALC_ZERO_SQUARE, CALC_ROOT, CALC_G, CALC_NG, CALC_OPERAND,
    CALC_SPAN, CALC_RECIPROCAL, CALC_KP, CALC_ZERO_GAIN, CALC_KI, CALC_CODE, CALC_NEXT, CALC_STEP
  } calc_t;

  calc_t       calc;
  logic        divide_start;
  logic        divide_busy;
  logic        divide_done;
  logic [25:0] numerator;
  logic [13:0] divisor;
  logic [25:0] quotient;
  logic [12:0] g;
  logic [20:0] reciprocal;

  assign numerator  = (calc == CALC_G) ? crossover_square : 26'h100000;
  assign divisor    = (calc == CALC_G) ? ((root == '0) ? 14'd1 : root) : {2'b00, count_span[11:0]};
  assign g          = (quotient[25:13] != '0) ? '1 : quotient[12:0];
  assign reciprocal = quotient[20:0];

  divider #(
    .WIDTH         (26),
    .DIVISOR_WIDTH (14)
  ) shared_divider (
    .clk_ref,
    .rst_n,
    .start     (divide_start),
    .numerator,
    .divisor,
    .busy      (divide_busy),
    .done      (divide_done),
    .quotient
  );

  // OPERANDS
  // 384 / 2**20 = 3 / 2**13, so the code and step products are three times a
  // count gap by the reciprocal. The gap goes in as its magnitude and the code
  // product takes its sign back afterwards.
  logic signed [14:0] target_gap;    // N * 64 less the middle code's count
  logic signed [15:0] step_gap;      // next band less the middle code
  logic signed [15:0] gap;
  logic [15:0]        gap_magnitude;
  logic [16:0]        gap_tripled;
  logic               tracking_ki;   // KI for an adapted KP, not a calibration
  logic [5:0]         kp_trimmed;
  logic [5:0]         kp_for_ki;

  assign target_gap    = signed'({4'd0, ndiv, 6'd0}) - signed'({3'd0, count_mid});
  assign step_gap      = signed'({4'd0, count_next}) - signed'({4'd0, count_mid});
  assign gap           = (calc == CALC_STEP) ? step_gap : 16'(target_gap);
  assign gap_magnitude = gap[15] ? 16'(-gap) : gap;
  assign gap_tripled   = {1'b0, gap_magnitude} + {gap_magnitude, 1'b0};
  assign kp_for_ki     = tracking_ki ? kp : kp_trimmed;

  // Products that feed the next step straight from the product register.
  logic [A_WIDTH-1:0] chained;
  logic [25:0]        kp_scaled;

  assign chained   = product[A_WIDTH-1:0];
  assign kp_scaled = product[41:16];

  always_comb begin
    case (calc)
      CALC_CROSSOVER_SQUARE: begin multiplicand = 30'(target_crossover);  multiplier = 22'(target_crossover); end
      CALC_ZERO_SQUARE:      begin multiplicand = 30'(target_zero);       multiplier = 22'(target_zero);      end
      CALC_NG:               begin multiplicand = 30'(g);                 multiplier = 22'(ndiv);             end
      CALC_OPERAND:          begin multiplicand = chained;                multiplier = 22'(sigma_j);          end
      CALC_RECIPROCAL:       begin multiplicand = chained;                multiplier = 22'(KP_SCALE);         end
      CALC_KP:               begin multiplicand = 30'(kp_scaled);         multiplier = 22'(reciprocal);       end
      CALC_ZERO_GAIN:        begin multiplicand = 30'(target_zero);       multiplier = 22'(KI_SCALE);         end
      CALC_KI:               begin multiplicand = chained;                multiplier = 22'(kp_for_ki);        end
      CALC_CODE, CALC_STEP:  begin multiplicand = 30'(gap_tripled);       multiplier = 22'(reciprocal);       end
      default:               begin multiplicand = '0;                     multiplier = '0;                    end
    endcase
  end

  // RESULTS
  // Every word is rounded from an exact product.
  logic [47:0]        kp_rounded;
  logic [11:0]        ki_whole;
  logic [9:0]         ki_value;
  logic signed [38:0] code_scaled;
  logic signed [26:0] code_offset;
  logic signed [27:0] first_signed;
  logic [26:0]        step_size;
  logic [23:0]        end_margin;    // five thirds of a count in fine LSB, 640 / span
  logic               range_bottom;
  logic               range_top;
  logic               code_negative;
  logic [9:0]         ki_trimmed;
  logic [1:0]         code_result;
  logic [9:0]         code_first;
  logic               gains_ready;
  logic               ki_ready;
  logic               ki_pending;
  logic               kp_adapted;

  assign kp_rounded   = (product[47:0] + 48'h100000000) >> 33;
  assign ki_whole     = 12'((product[35:0] + 36'd8388608) >> 24);
  assign ki_value     = (ki_whole > 12'd1023) ? 10'd1023 : ki_whole[9:0];
  assign code_scaled  = code_negative ? -signed'(product[38:0]) : signed'(product[38:0]);
  assign code_offset  = 27'((code_scaled + 39'sd4096) >>> 13);
  assign first_signed = 28'(code_offset) + 28'sd512;
  assign step_size    = 27'((product[39:0] + 40'd4096) >> 13);
  assign end_margin   = ({reciprocal, 2'b00} + 24'(reciprocal)) >> 13;
  assign range_bottom = band == 5'd0 && first_signed >= -signed'(28'(end_margin));
  assign range_top    = band == 5'd31 && first_signed <= 28'sd1023 + signed'(28'(end_margin));
  assign gains_ready  = calc == CALC_STEP && multiply_done;
  assign ki_ready     = calc == CALC_KI && multiply_done && tracking_ki;

  // ARITHMETIC SEQUENCE
  // The terms that need only the registers are worked out while the first two
  // windows count, and those that need the first two counts while the third
  // counts, so only the band step is left when the last count comes in.
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      calc             <= CALC_IDLE;
      multiply_start   <= 1'b0;
      divide_start     <= 1'b0;
      crossover_square <= '0;
      tracking_ki      <= 1'b0;
      ki_pending       <= 1'b0;
      code_negative    <= 1'b0;
      kp_trimmed       <= '0;
      ki_trimmed       <= '0;
      code_result      <= RESULT_GOOD;
      code_first       <= '0;
    end else begin
      multiply_start <= 1'b0;
      divide_start   <= 1'b0;

      if (trim_start) begin
        calc           <= CALC_CROSSOVER_SQUARE;
        multiply_start <= 1'b1;
        tracking_ki    <= 1'b0;
        ki_pending     <= 1'b0;
      end else if (calc != CALC_IDLE && ((cancel && !tracking_ki) || (load_gains && tracking_ki))) begin
        calc <= CALC_IDLE;
      end else begin
        case (calc)
          CALC_IDLE: begin
            if (ki_pending && !load_gains) begin
              calc           <= CALC_ZERO_GAIN;
              multiply_start <= 1'b1;
              tracking_ki    <= 1'b1;
              ki_pending     <= 1'b0;
            end
          end

          CALC_CROSSOVER_SQUARE: begin
            if (multiply_done) begin
              crossover_square <= product[25:0];
              calc             <= CALC_ZERO_SQUARE;
              multiply_start   <= 1'b1;
            end
          end

          CALC_ZERO_SQUARE: if (multiply_done) calc <= CALC_ROOT;

          CALC_ROOT: begin
            if (root_done) begin
              calc         <= CALC_G;
              divide_start <= 1'b1;
            end
          end

          CALC_G: begin
            if (divide_done) begin
              calc           <= CALC_NG;
              multiply_start <= 1'b1;
            end
          end

          CALC_NG: begin
            if (multiply_done) begin
              calc           <= CALC_OPERAND;
              multiply_start <= 1'b1;
            end
          end

          CALC_OPERAND: if (multiply_done) calc <= CALC_SPAN;

          // The product of N, g and sigma_j waits here for the second count.
          CALC_SPAN: begin
            if (point == 2'd2) begin
              if (no_gain) begin
                calc <= CALC_IDLE;
              end else begin
                calc           <= CALC_RECIPROCAL;
                divide_start   <= 1'b1;
                multiply_start <= 1'b1;
              end
            end
          end

          // The scale product takes 12 cycles and the division 27, so the
          // multiplier is free again when the reciprocal is ready.
          CALC_RECIPROCAL: begin
            if (divide_done) begin
              calc           <= CALC_KP;
              multiply_start <= 1'b1;
            end
          end

          CALC_KP: begin
            if (multiply_done) begin
              kp_trimmed     <= (kp_rounded > 48'd32) ? 6'd32 : (kp_rounded == '0) ? 6'd1 : kp_rounded[5:0];
              calc           <= CALC_ZERO_GAIN;
              multiply_start <= 1'b1;
            end
          end

          CALC_ZERO_GAIN: begin
            if (multiply_done) begin
              calc           <= CALC_KI;
              multiply_start <= 1'b1;
            end
          end

          CALC_KI: begin
            if (multiply_done) begin
              ki_trimmed <= ki_value;
              if (tracking_ki) begin
                calc <= CALC_IDLE;
              end else begin
                calc           <= CALC_CODE;
                multiply_start <= 1'b1;
                code_negative  <= target_gap < 0;
              end
            end
          end

          // At the ends of the whole range there is no band to move to, so a
          // code past the end by no more than its own count error is clamped.
          // A target that no code reaches then fails in acquisition.
          CALC_CODE: begin
            if (multiply_done) begin
              calc <= CALC_NEXT;
              if (first_signed < 0) begin
                code_result <= range_bottom ? RESULT_GOOD : RESULT_BELOW;
                code_first  <= '0;
              end else if (first_signed > 28'sd1023) begin
                code_result <= range_top ? RESULT_GOOD : RESULT_ABOVE;
                code_first  <= '1;
              end else begin
                code_result <= RESULT_GOOD;
                code_first  <= first_signed[9:0];
              end
            end
          end

          CALC_NEXT: begin
            if (state == ARITHMETIC) begin
              calc           <= CALC_STEP;
              multiply_start <= 1'b1;
            end
          end

          CALC_STEP: if (multiply_done) calc <= CALC_IDLE;

          default: calc <= CALC_IDLE;
        endcase
      end

      if (load_gains)
        ki_pending <= 1'b0;
      if (kp_adapted)
        ki_pending <= 1'b1;
    end
  end

  // The square root starts as the second square comes out.
  assign root_start = calc == CALC_ZERO_SQUARE && multiply_done;
  assign radicand   = 28'(product[25:0]) + 28'(crossover_square);

  // MEASUREMENT
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      state           <= IDLE;
      point           <= '0;
      settle          <= '0;
      count_mid       <= '0;
      count_side      <= '0;
      count_next      <= '0;
      lower_half      <= 1'b0;
      apply           <= 1'b0;
      coarse          <= '0;
      fine            <= '0;
      done            <= 1'b0;
      result          <= RESULT_GOOD;
      first_code      <= '0;
      band_step       <= '0;
      band_step_valid <= 1'b0;
    end else begin
      apply <= 1'b0;
      done  <= 1'b0;
      if (cancel) begin
        state <= IDLE;
      end else begin
        case (state)
          IDLE: begin
            if (start) begin
              state      <= SETTLE;
              point      <= 2'd0;
              settle     <= 3'(SETTLE_CYCLES);
              coarse     <= band;
              fine       <= CODE_MID;
              apply      <= 1'b1;
            end
          end

          SETTLE: begin
            if (settle == '0)
              state <= COUNT;
            else
              settle <= settle - 3'd1;
          end

          COUNT: begin
            if (count_done) begin
              settle <= 3'(SETTLE_CYCLES);
              case (point)
                2'd0: begin
                  count_mid  <= count;
                  lower_half <= target_count < count;
                  fine       <= (target_count < count) ? CODE_LOW : CODE_HIGH;
                  point      <= 2'd1;
                  apply      <= 1'b1;
                  state      <= SETTLE;
                end
                2'd1: begin
                  count_side <= count;
                  coarse     <= next_band;
                  fine       <= CODE_MID;
                  point      <= 2'd2;
                  apply      <= 1'b1;
                  state      <= SETTLE;
                end
                default: begin
                  count_next <= count;
                  state      <= ARITHMETIC;
                end
              endcase
            end
          end

          ARITHMETIC: begin
            if (no_gain) begin
              result <= RESULT_NO_GAIN;
              state  <= FINISH;
            end else if (gains_ready) begin
              result          <= code_result;
              first_code      <= code_first;
              band_step       <= (step_size > 27'd1023) ? 10'd1023 : step_size[9:0];
              band_step_valid <= step_size >= 27'd128 && step_size <= 27'd768;
              state           <= FINISH;
            end
          end

          FINISH: begin
            state <= IDLE;
            done  <= 1'b1;
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

  // GAINS AND ADAPTATION
  // Once tracking, KP steps by an eighth towards the share of equal
  // consecutive decisions set in adapt_target, and KI follows it from the
  // shared multiplier about 30 cycles later. KP never adapts below a quarter
  // of its calibrated value. Where the detector's own noise outweighs the
  // DCO's, the share stays under the target at every KP and the adaptation
  // would otherwise run KP down to one cell.
  logic [5:0]  kp_floor;
  logic [11:0] adapt_cycle;
  logic [12:0] equal_pairs;
  logic        previous_up;
  logic [5:0]  kp_step;
  logic [6:0]  kp_raised;
  logic [12:0] adapt_high;
  logic [12:0] adapt_low;

  function automatic logic [5:0] quarter(input logic [5:0] value);
    logic [5:0] shifted;
    shifted = value >> 2;
    return (shifted == '0) ? 6'd1 : shifted;
  endfunction

  assign kp_step    = (kp[5:3] == '0) ? 6'd1 : {3'd0, kp[5:3]};
  assign kp_raised  = 7'(kp) + 7'(kp_step);
  assign adapt_high = 13'(adapt_target) + 13'(ADAPT_DEADBAND);
  assign adapt_low  = (adapt_target > 12'(ADAPT_DEADBAND)) ? 13'(adapt_target) - 13'(ADAPT_DEADBAND) : '0;
  assign kp_adapted = adapt && !load_gains && adapt_cycle == '1
                      && (equal_pairs > adapt_high || equal_pairs < adapt_low);

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      kp          <= RESET_KP;
      ki          <= RESET_KI;
      kp_floor    <= quarter(RESET_KP);
      adapt_cycle <= '0;
      equal_pairs <= '0;
      previous_up <= 1'b0;
    end else begin
      previous_up <= up;

      if (load_gains) begin
        kp       <= load_kp;
        ki       <= load_ki;
        kp_floor <= quarter(load_kp);
      end else if (gains_ready) begin
        kp       <= kp_trimmed;
        ki       <= ki_trimmed;
        kp_floor <= quarter(kp_trimmed);
      end else if (ki_ready) begin
        ki <= ki_value;
      end

      if (!adapt || load_gains) begin
        adapt_cycle <= '0;
        equal_pairs <= '0;
      end else begin
        adapt_cycle <= adapt_cycle + 12'd1;
        if (adapt_cycle == '1) begin
          equal_pairs <= '0;
          if (equal_pairs > adapt_high)
            kp <= (kp_raised > 7'd32) ? 6'd32 : kp_raised[5:0];
          else if (equal_pairs < adapt_low)
            kp <= (kp < kp_floor + kp_step) ? kp_floor : kp - kp_step;
        end else if (adapt_cycle != '0 && up == previous_up) begin
          equal_pairs <= equal_pairs + 13'd1;
        end
      end
    end
  end

  // LINT SINK
  logic unused;
  assign unused = ^{divide_busy, product[PRODUCT_WIDTH-1:48], kp_rounded[47:6], ki_whole[11:10]};

endmodule
