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

  localparam logic [9:0] CODE_LOW  = 10'd128;
  localparam logic [9:0] CODE_HIGH = 10'd896;
  localparam logic [9:0] CODE_MID  = 10'd512;

  // KP = KP_SCALE * N * g * sigma_j / (count difference), over 2**28, with g
  // the crossover times sin(PM0) in kHz: 8 * 2 pi * sqrt(pi/2) * 64 windows
  // * 768 codes * 1e3 Hz/kHz * 1e-12/16 s per sigma_j LSB.
  localparam logic [15:0] KP_SCALE = 16'd51951;
  // KI = KP * zero * KI_SCALE / 2**24, with 256 * 2 pi * 1e3 / 250 MHz.
  localparam logic [16:0] KI_SCALE = 17'd107945;

  function automatic logic [9:0] integral_gain(input logic [5:0] proportional, input logic [12:0] zero);
    logic [11:0] whole;
    whole = 12'((36'(proportional) * 36'(zero) * 36'(KI_SCALE) + 36'd8388608) >> 24);
    return (whole > 12'd1023) ? 10'd1023 : whole[9:0];
  endfunction

  // CROSSOVER TERM
  // g = fu^2 / sqrt(fu^2 + fz^2) is worked out at the start of each trim,
  // while the first window counts, so it is ready long before the gains.
  logic [25:0] crossover_square;
  logic [27:0] radicand;
  logic [27:0] radicand_left;        // bit pairs not yet brought down
  logic [14:0] root_rest;
  logic [13:0] root;
  logic [3:0]  root_steps;
  logic        root_busy;
  logic        root_done;
  logic        g_busy;
  logic        g_done;
  logic [25:0] g_quotient;
  logic [12:0] g;

  assign crossover_square = 26'(target_crossover) * 26'(target_crossover);
  assign radicand         = 28'(crossover_square) + 28'(26'(target_zero) * 26'(target_zero));

  // digit-by-digit square root, one bit a cycle, by subtraction only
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
      g             <= '0;
    end else begin
      root_done <= 1'b0;
      if (start && !busy) begin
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
      if (g_done)
        g <= (g_quotient[25:13] != '0) ? '1 : g_quotient[12:0];
    end
  end

  divider #(
    .WIDTH         (26),
    .DIVISOR_WIDTH (14)
  ) crossover_divider (
    .clk_ref,
    .rst_n,
    .start     (root_done),
    .numerator (crossover_square),
    .divisor   (root == '0 ? 14'd1 : root),
    .busy      (g_busy),
    .done      (g_done),
    .quotient  (g_quotient)
  );

  // MEASUREMENT SEQUENCE
  typedef enum logic [2:0] {IDLE, SETTLE, COUNT, RECIPROCAL, PRODUCTS, GAINS, FINISH} state_t;

  state_t      state;
  logic [1:0]  point;                // 0: low code, 1: high code, 2: next band
  logic [2:0]  settle;
  logic [11:0] count_low;
  logic [11:0] count_high;
  logic [11:0] count_next;
  logic [4:0]  next_band;

  assign next_band    = (band == 5'd31) ? 5'd30 : band + 5'd1;
  assign busy         = state != IDLE;
  assign count_start  = state == SETTLE && settle == '0;
  assign count_window = count_start ? 7'd64 : 7'd0;

  // RECIPROCAL OF THE GAIN
  logic [12:0] count_span;           // high minus low code, 64 cycles
  logic        reciprocal_start;
  logic        reciprocal_busy;
  logic        reciprocal_done;
  logic [20:0] reciprocal;           // 2**20 / count_span

  assign count_span = 13'(count_high) - 13'(count_low);

  divider #(
    .WIDTH         (21),
    .DIVISOR_WIDTH (12)
  ) gain_divider (
    .clk_ref,
    .rst_n,
    .start     (reciprocal_start),
    .numerator (21'h100000),
    .divisor   (count_span[11:0]),
    .busy      (reciprocal_busy),
    .done      (reciprocal_done),
    .quotient  (reciprocal)
  );

  // PRODUCTS
  // 768 / 2**20 = 3 / 2**12 and 384 / 2**20 = 3 / 2**13, so the code and
  // step products need only a multiply by the reciprocal. Each wide product
  // has a register of its own to keep the paths short, and their inputs are
  // steady long before the gains are taken.
  logic signed [14:0] target_gap;    // N * 64 less the low-code count
  logic signed [15:0] step_gap;      // twice (next band less low code) less the span
  logic signed [36:0] code_product;
  logic signed [37:0] step_product;
  logic [25:0]        kp_operand;
  logic [25:0]        kp_scaled;
  logic [46:0]        kp_product;
  logic signed [38:0] code_scaled;
  logic signed [39:0] step_scaled;
  logic signed [26:0] code_offset;
  logic [26:0]        step_size;
  logic [14:0]        kp_rounded;
  logic signed [27:0] first_signed;

  assign target_gap = signed'({4'd0, ndiv, 6'd0}) - signed'({3'd0, count_low});
  assign step_gap   = signed'({3'd0, count_next, 1'b0}) - signed'({3'd0, count_low, 1'b0})
                      - signed'({3'd0, count_span});

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      code_product <= '0;
      step_product <= '0;
      kp_operand   <= '0;
      kp_scaled    <= '0;
      kp_product   <= '0;
    end else begin
      code_product <= 37'(target_gap) * signed'({16'd0, reciprocal});
      step_product <= 38'(step_gap) * signed'({17'd0, reciprocal});
      kp_operand   <= 26'(ndiv) * 26'(g) * 26'(sigma_j);
      kp_scaled    <= 26'((42'(kp_operand) * 42'(KP_SCALE)) >> 16);
      kp_product   <= 47'(kp_scaled) * 47'(reciprocal);
    end
  end

  assign code_scaled  = 39'(code_product) * 39'sd3;
  assign step_scaled  = 40'(step_product) * 40'sd3;
  assign code_offset  = 27'((code_scaled + 39'sd2048) >>> 12);
  assign step_size    = (step_scaled < 0) ? 27'((-step_scaled + 40'sd4096) >>> 13)
                                          : 27'((step_scaled + 40'sd4096) >>> 13);
  assign kp_rounded   = 15'((kp_product + 47'h80000000) >> 32);
  assign first_signed = 28'(code_offset) + 28'sd128;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      state            <= IDLE;
      point            <= '0;
      settle           <= '0;
      count_low        <= '0;
      count_high       <= '0;
      count_next       <= '0;
      apply            <= 1'b0;
      coarse           <= '0;
      fine             <= '0;
      done             <= 1'b0;
      result           <= RESULT_GOOD;
      first_code       <= '0;
      band_step        <= '0;
      band_step_valid  <= 1'b0;
      reciprocal_start <= 1'b0;
    end else begin
      apply            <= 1'b0;
      done             <= 1'b0;
      reciprocal_start <= 1'b0;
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
              fine       <= CODE_LOW;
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
                  count_low <= count;
                  fine      <= CODE_HIGH;
                  point     <= 2'd1;
                  apply     <= 1'b1;
                  state     <= SETTLE;
                end
                2'd1: begin
                  count_high <= count;
                  coarse     <= next_band;
                  fine       <= CODE_MID;
                  point      <= 2'd2;
                  apply      <= 1'b1;
                  state      <= SETTLE;
                end
                default: begin
                  count_next <= count;
                  state      <= RECIPROCAL;
                end
              endcase
            end
          end

          RECIPROCAL: begin
            if (count_span[12] || count_span < 13'd4) begin
              result <= RESULT_NO_GAIN;
              state  <= FINISH;
            end else if (!reciprocal_busy && !reciprocal_start && !reciprocal_done) begin
              reciprocal_start <= 1'b1;
            end else if (reciprocal_done) begin
              state <= PRODUCTS;
            end
          end

          // one cycle for the products to settle in their registers
          PRODUCTS: state <= GAINS;

          GAINS: begin
            state <= FINISH;
            if (first_signed < 0) begin
              result     <= RESULT_BELOW;
              first_code <= '0;
            end else if (first_signed > 28'sd1023) begin
              result     <= RESULT_ABOVE;
              first_code <= '1;
            end else begin
              result     <= RESULT_GOOD;
              first_code <= first_signed[9:0];
            end
            band_step       <= (step_size > 27'd1023) ? 10'd1023 : step_size[9:0];
            band_step_valid <= step_size >= 27'd128 && step_size <= 27'd768;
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
  // consecutive decisions set in adapt_target, and KI follows it.
  logic [11:0] adapt_cycle;
  logic [12:0] equal_pairs;
  logic        previous_up;
  logic [5:0]  kp_step;
  logic        recompute_ki;
  logic [12:0] adapt_high;
  logic [12:0] adapt_low;
  logic [5:0]  kp_trimmed;

  assign kp_step    = (kp[5:3] == '0) ? 6'd1 : {3'd0, kp[5:3]};
  assign adapt_high = 13'(adapt_target) + 13'(ADAPT_DEADBAND);
  assign adapt_low  = (adapt_target > 12'(ADAPT_DEADBAND)) ? 13'(adapt_target) - 13'(ADAPT_DEADBAND) : '0;
  assign kp_trimmed = (kp_rounded > 15'd32) ? 6'd32 : (kp_rounded == '0) ? 6'd1 : kp_rounded[5:0];

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      kp           <= RESET_KP;
      ki           <= RESET_KI;
      adapt_cycle  <= '0;
      equal_pairs  <= '0;
      previous_up  <= 1'b0;
      recompute_ki <= 1'b0;
    end else begin
      recompute_ki <= 1'b0;
      previous_up  <= up;

      if (load_gains) begin
        kp <= load_kp;
        ki <= load_ki;
      end else if (state == GAINS) begin
        kp           <= kp_trimmed;
        recompute_ki <= 1'b1;
      end else if (recompute_ki) begin
        ki <= integral_gain(kp, target_zero);
      end

      if (!adapt || load_gains) begin
        adapt_cycle <= '0;
        equal_pairs <= '0;
      end else begin
        adapt_cycle <= adapt_cycle + 12'd1;
        if (adapt_cycle == '1) begin
          equal_pairs <= '0;
          if (equal_pairs > adapt_high) begin
            kp           <= (kp + kp_step > 6'd32) ? 6'd32 : kp + kp_step;
            recompute_ki <= 1'b1;
          end else if (equal_pairs < adapt_low) begin
            kp           <= (kp <= kp_step) ? 6'd1 : kp - kp_step;
            recompute_ki <= 1'b1;
          end
        end else if (adapt_cycle != '0 && up == previous_up) begin
          equal_pairs <= equal_pairs + 13'd1;
        end
      end
    end
  end

  // LINT SINK
  logic unused;
  assign unused = g_busy;

endmodule
