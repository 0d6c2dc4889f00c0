// Proportional-integral loop filter with gears, band handover and retimed thermometer codes.
module pi_filter #(
  parameter logic [4:0] RESET_COARSE = 5'd16,
  parameter logic [9:0] RESET_FINE   = 10'd512
) (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        hold,             // reference lost: every code stays as it is
  input  logic        run,
  input  logic        load,
  input  logic [4:0]  load_coarse,
  input  logic [9:0]  load_fine,
  input  logic        up,               // feedback late: raise the frequency
  input  logic [1:0]  gear,             // 0 in tracking, 3 at the start of acquisition
  input  logic [1:0]  landing,          // fixed landing gains after a handover, 2 then 1
  input  logic [5:0]  kp,               // proportional cells of 1/4 fine LSB, at most 32
  input  logic [9:0]  ki,               // integral steps of 1/2048 fine LSB
  input  logic        handover_enable,
  input  logic [9:0]  band_step,        // fine LSB, 128 to 768, taken on every load
  output logic        handover,         // pulse
  output logic [4:0]  coarse,
  output logic [9:0]  fine,             // fine[2:0] goes to the DSM
  output logic [30:0] ct,               // band b drives ct[b-1:0]
  output logic [126:0] fc,              // fine[9:3] as cells of 8 LSB
  output logic [31:0] pp                // proportional bank
);

  // WORD FORMAT
  // The integral is fine[9:0] and 11 guard bits, unsigned. Sums are formed two
  // bits wider and signed so that both ends saturate.
  localparam int WIDTH = 21;
  localparam int SUM_WIDTH = WIDTH + 2;
  localparam logic signed [SUM_WIDTH-1:0] TOP = {2'b00, {WIDTH{1'b1}}};

  localparam logic [9:0] HANDOVER_HIGH = 10'd896;   // an eighth of the range from either end
  localparam logic [9:0] HANDOVER_LOW  = 10'd128;
  localparam logic [9:0] STEP_MINIMUM  = 10'd128;
  localparam logic [9:0] STEP_MAXIMUM  = 10'd768;

  // The landing gains do not scale with the trimmed KP. The error they must
  // absorb is the band step's, up to about 100 fine LSB, however far the
  // adaptation has taken KP. The first pair takes up the step within tens of
  // cycles, and the second brings the ripple of the integral down to a few
  // LSB, which the smallest gear 2 can take without a slew.
  localparam logic [9:0]  LANDING_KP_FIRST  = 10'd512;    // cells, 64 LSB either side
  localparam logic [14:0] LANDING_KI_FIRST  = 15'd8192;   // 4 LSB a cycle
  localparam logic [9:0]  LANDING_KP_SECOND = 10'd128;    // 16 LSB either side
  localparam logic [14:0] LANDING_KI_SECOND = 15'd1024;   // 1/2 LSB a cycle

  function automatic logic [WIDTH-1:0] saturate(input logic signed [SUM_WIDTH-1:0] value);
    if (value < 0)
      return '0;
    else if (value > TOP)
      return '1;
    else
      return value[WIDTH-1:0];
  endfunction

  function automatic logic [31:0] bank_units(input logic [5:0] cells);
    return (cells >= 6'd32) ? '1 : (32'd1 << cells) - 32'd1;
  endfunction

  function automatic logic [30:0] coarse_units(input logic [4:0] band);
    return 31'((32'd1 << band) - 32'd1);
  endfunction

  function automatic logic [126:0] fine_cells(input logic [6:0] upper);
    return 127'((128'd1 << upper) - 128'd1);
  endfunction

  // GEARS
  // Gear g multiplies KP by 2**g and KI by 1, 4, 16 or 32. KI is also held to
  // at most 1/8 of the proportional step, so KP/KI never falls below
  // 8 cycles, over three times the 2.5-cycle latency.
  logic [5:0]  kp_bank;
  logic [9:0]  kp_geared;
  logic [9:0]  kp_total;
  logic [14:0] ki_geared;
  logic [14:0] ki_limit;
  logic [14:0] ki_total;

  assign kp_bank   = (kp > 6'd32) ? 6'd32 : kp;
  assign kp_geared = 10'(kp_bank) << gear;

  always_comb begin
    case (gear)
      2'd0:    ki_geared = 15'(ki);
      2'd1:    ki_geared = 15'(ki) << 2;
      2'd2:    ki_geared = 15'(ki) << 4;
      default: ki_geared = 15'(ki) << 5;
    endcase
  end

  assign ki_limit = 15'(kp_geared) << 5;

  always_comb begin
    case (landing)
      2'd0: begin
        kp_total = kp_geared;
        ki_total = (ki_geared > ki_limit) ? ki_limit : ki_geared;
      end
      2'd1: begin
        kp_total = LANDING_KP_SECOND;
        ki_total = LANDING_KI_SECOND;
      end
      default: begin
        kp_total = LANDING_KP_FIRST;
        ki_total = LANDING_KI_FIRST;
      end
    endcase
  end

  // PATHS
  // The bank carries KP cells while up. In a higher gear the rest of the
  // proportional step goes into the code word while up. The word also carries
  // minus half the whole step at all times, so the DAC swings symmetrically
  // about the integral and a calibrated first code needs no correction.
  // The word is rounded to a whole fine LSB, the finest step that the cells
  // and the DSM set, so that truncation puts no offset under the integral.
  logic [WIDTH-1:0]            integral;
  logic [4:0]                  coarse_stage;
  logic [9:0]                  sum_code;
  logic                        bank_on;

  logic [WIDTH-1:0]            integral_moved;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [WIDTH-1:0]            integral_next;   // only its code is kept on a handover
  logic [WIDTH-1:0]            word_next;       // guard bits stay in the integral
  /* verilator lint_on UNUSEDSIGNAL */
  logic signed [SUM_WIDTH-1:0] rise_move;
  logic signed [SUM_WIDTH-1:0] fall_move;
  logic                        step_up;
  logic                        step_down;

  function automatic logic [WIDTH-1:0] add_saturated(input logic [WIDTH-1:0] value,
                                                     input logic signed [SUM_WIDTH-1:0] step);
    return saturate(signed'({2'b00, value}) + step);
  endfunction

  // BAND HANDOVER
  // Coarse moves one band and the integral moves by the band step on the
  // same edge, so the loop only sees the error of that estimate. Each
  // direction keeps its own step, because the two start from opposite ends
  // of the fine curve.
  logic [9:0] step_rise;
  logic [9:0] step_fall;

  assign rise_move = -signed'({2'd0, step_rise, 11'd0});
  assign fall_move = signed'({2'd0, step_fall, 11'd0});

  // LATE SELECT
  // up arrives half a reference cycle before the edge that takes it, so both
  // outcomes are formed from flops and up only selects between them.
  logic [WIDTH-1:0]            next_if_up,  next_if_down;
  logic                        rise_if_up,  rise_if_down;
  logic                        fall_if_up,  fall_if_down;
  logic [WIDTH-1:0]            moved_if_up, moved_if_down;
  logic [WIDTH-1:0]            word_if_up,  word_if_down;
  logic signed [SUM_WIDTH-1:0] half_step;       // and half an LSB to round the word

  assign half_step     = -(signed'(23'(kp_total)) << 8) + 23'sd1024;
  assign next_if_up    = add_saturated(integral, signed'(23'(ki_total)));
  assign next_if_down  = add_saturated(integral, -signed'(23'(ki_total)));
  assign rise_if_up    = handover_enable && next_if_up[20:11] >= HANDOVER_HIGH && coarse_stage != 5'd31;
  assign rise_if_down  = handover_enable && next_if_down[20:11] >= HANDOVER_HIGH && coarse_stage != 5'd31;
  assign fall_if_up    = handover_enable && next_if_up[20:11] < HANDOVER_LOW && coarse_stage != 5'd0;
  assign fall_if_down  = handover_enable && next_if_down[20:11] < HANDOVER_LOW && coarse_stage != 5'd0;
  assign moved_if_up   = add_saturated(next_if_up, rise_if_up ? rise_move : fall_if_up ? fall_move : '0);
  assign moved_if_down = add_saturated(next_if_down, rise_if_down ? rise_move : fall_if_down ? fall_move : '0);
  assign word_if_up    = add_saturated(moved_if_up, (signed'(23'(kp_total - 10'(kp_bank))) << 9) + half_step);
  assign word_if_down  = add_saturated(moved_if_down, half_step);

  assign integral_next  = up ? next_if_up : next_if_down;
  assign step_up        = up ? rise_if_up : rise_if_down;
  assign step_down      = up ? fall_if_up : fall_if_down;
  assign integral_moved = up ? moved_if_up : moved_if_down;
  assign word_next      = up ? word_if_up : word_if_down;

  // BAND STEP LEARNING
  // The calibrated step is measured once, in one band and with a coarse
  // count, and the steps differ from band to band. After each handover the
  // integral is read again once the loop has spent LEARN_CYCLES in gear 0,
  // and the distance it has really moved replaces that direction's step.
  // A reading outside the calibration's own limits is dropped.
  localparam int LEARN_CYCLES = 256;

  logic               learning;
  logic               learning_rise;
  logic [7:0]         learn_count;
  logic [9:0]         code_before;     // integral code on the handover edge
  logic signed [10:0] moved;
  logic               moved_valid;

  assign moved       = learning_rise ? signed'({1'b0, code_before}) - signed'({1'b0, integral[20:11]})
                                     : signed'({1'b0, integral[20:11]}) - signed'({1'b0, code_before});
  assign moved_valid = moved >= signed'({1'b0, STEP_MINIMUM}) && moved <= signed'({1'b0, STEP_MAXIMUM});

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      step_rise     <= '0;
      step_fall     <= '0;
      learning      <= 1'b0;
      learning_rise <= 1'b0;
      learn_count   <= '0;
      code_before   <= '0;
    end else if (!hold) begin
      if (load) begin
        step_rise <= band_step;
        step_fall <= band_step;
        learning  <= 1'b0;
      end else if (!run) begin
        learning <= 1'b0;
      end else if (step_up || step_down) begin
        learning      <= 1'b1;
        learning_rise <= step_up;
        learn_count   <= '0;
        code_before   <= integral_next[20:11];
      end else if (learning && gear == 2'd0 && landing == 2'd0) begin
        learn_count <= learn_count + 8'd1;
        if (learn_count == 8'(LEARN_CYCLES - 1)) begin
          learning <= 1'b0;
          if (moved_valid && learning_rise)
            step_rise <= moved[9:0];
          else if (moved_valid)
            step_fall <= moved[9:0];
        end
      end
    end
  end

  // FIRST STAGE
  // up is taken on the first rising edge after the detector's retiming flop
  // and the codes leave the second stage on the next edge, 2 cycles in all.
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      integral     <= {RESET_FINE, 11'd0};
      coarse_stage <= RESET_COARSE;
      sum_code     <= RESET_FINE;
      bank_on      <= 1'b0;
      handover     <= 1'b0;
    end else if (!hold) begin
      handover <= 1'b0;
      if (load) begin
        integral     <= {load_fine, 11'd0};
        coarse_stage <= load_coarse;
        sum_code     <= load_fine;
        bank_on      <= 1'b0;
      end else if (run) begin
        integral     <= integral_moved;
        sum_code     <= word_next[20:11];
        bank_on      <= up;
        handover     <= step_up || step_down;
        if (step_up)
          coarse_stage <= coarse_stage + 5'd1;
        else if (step_down)
          coarse_stage <= coarse_stage - 5'd1;
      end else begin
        bank_on <= 1'b0;
      end
    end
  end

  // RETIMING STAGE
  // A load reaches the outputs on its own edge.
  logic [4:0]  coarse_source;
  logic [9:0]  code_source;
  logic        bank_source;


  assign coarse_source = load ? load_coarse : coarse_stage;
  assign code_source   = load ? load_fine : sum_code;
  assign bank_source   = load ? 1'b0 : bank_on;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      coarse <= RESET_COARSE;
      fine   <= RESET_FINE;
      ct     <= coarse_units(RESET_COARSE);
      fc     <= fine_cells(RESET_FINE[9:3]);
      pp     <= '0;
    end else if (!hold) begin
      coarse <= coarse_source;
      fine   <= code_source;
      ct     <= coarse_units(coarse_source);
      fc     <= fine_cells(code_source[9:3]);
      pp     <= bank_source ? bank_units(kp_bank) : '0;
    end
  end

endmodule
