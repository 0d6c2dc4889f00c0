// Start-up, calibration, acquisition, tracking and relock sequence of the loop.
module sequencer #(
  parameter logic [4:0] RESET_COARSE    = 5'd16,
  parameter logic [9:0] RESET_FINE      = 10'd512,
  parameter logic       RESET_RUN       = 1'b0,   // start in tracking from the reset codes
  parameter int         SETTLE_CYCLES   = 32,
  parameter int         CHECK_TOLERANCE = 3,      // output cycles in a 32-cycle window
  parameter int         ACQUIRE_LIMIT   = 1024,
  parameter int         LOCK_LIMIT      = 512,
  parameter int         ATTEMPTS        = 2,      // calibrations before the fail status
  parameter int         LANDING_CYCLES  = 64      // least time in each pair of landing gains
) (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        freeze,

  // register events
  input  logic        power_down,
  input  logic        recalibrate,
  input  logic        warm,
  input  logic        ndiv_written,
  input  logic        override_enable,
  input  logic        adapt_enable,
  input  logic [4:0]  ndiv,
  input  logic [4:0]  warm_coarse,
  input  logic [9:0]  warm_fine,
  input  logic [4:0]  override_coarse,
  input  logic [9:0]  override_fine,

  // band search and gain trim
  output logic        search_start,
  output logic        trim_start,
  output logic        cancel,
  output logic [4:0]  trim_band,
  input  logic        search_apply,
  input  logic [4:0]  search_coarse,
  input  logic        search_done,
  input  logic [4:0]  search_band,
  input  logic        trim_apply,
  input  logic [4:0]  trim_coarse,
  input  logic [9:0]  trim_fine,
  input  logic        trim_done,
  input  logic [1:0]  trim_result,
  input  logic [9:0]  first_code,
  input  logic        band_step_valid,

  // frequency check
  output logic        count_start,
  output logic [6:0]  count_window,
  input  logic        count_done,
  input  logic [11:0] count,

  // loop
  output logic        load,
  output logic [4:0]  load_coarse,
  output logic [9:0]  load_fine,
  output logic        load_gains,
  output logic        run,
  output logic [1:0]  gear,
  output logic [1:0]  landing,
  output logic        handover_enable,
  output logic        adapt,
  output logic        lock_enable,
  input  logic        window_end,
  input  logic        balanced,
  input  logic        one_sided,
  input  logic        lock_found,
  input  logic        lock_lost,
  input  logic        handover,

  // outputs
  output logic        dither_enable,
  output logic        restart,
  output logic        power_on,
  output logic        gate_request,
  input  logic        gate_open,
  output logic        tracking,
  output logic        calibration_fail,
  output logic [3:0]  state_code
);

  typedef enum logic [3:0] {
    SETTLE     = 4'd0,
    CLOSE      = 4'd1,
    SEARCH     = 4'd2,
    TRIM       = 4'd3,
    CHECK      = 4'd4,
    RESTART    = 4'd5,
    ACQUIRE    = 4'd6,
    LOCKING    = 4'd7,
    TRACK      = 4'd8,
    HOLD       = 4'd9,
    FAIL       = 4'd10,
    OVERRIDE   = 4'd11,
    PRESET     = 4'd12,
    WARM       = 4'd13,
    POWER_DOWN = 4'd14
  } state_t;

  localparam logic [1:0] RESULT_GOOD  = 2'd0;
  localparam logic [1:0] RESULT_BELOW = 2'd1;
  localparam logic [1:0] RESULT_ABOVE = 2'd2;

  localparam logic [10:0] CLOSE_MINIMUM = 11'd6;    // request into the tap domain and back
  localparam logic [10:0] CLOSE_LIMIT   = 11'd32;   // a stopped tap never answers

  state_t      state;
  state_t      after_close;
  logic [10:0] timer;
  logic [1:0]  attempts;
  logic        band_moved;
  logic        hold_open;      // reference lost while tracking: the gate stays open
  logic        resume_check;   // after a hold, relock through the frequency check
  logic        check_waiting;
  logic        balanced_before;  // the last balance window was balanced too
  logic [1:0]  one_sided_before; // one-sided windows just before this one
  logic [1:0]  landing_stage;    // landing gains left since the last handover

  assign state_code = state;

  // FREQUENCY CHECK
  logic signed [13:0] check_error;
  logic [13:0]        check_size;
  logic               check_pass;

  assign check_error  = signed'({2'b00, count}) - signed'({4'd0, ndiv, 5'd0});
  assign check_size   = check_error < 0 ? 14'(-check_error) : 14'(check_error);
  assign check_pass   = check_size <= 14'(CHECK_TOLERANCE);
  assign count_start  = state == CHECK && !check_waiting;
  assign count_window = count_start ? 7'd32 : 7'd0;

  // STATE OUTPUTS
  assign run             = state == ACQUIRE || state == LOCKING || state == TRACK;
  assign lock_enable     = run;
  assign handover_enable = state == TRACK && band_step_valid;
  assign landing         = (state == TRACK) ? landing_stage : 2'd0;
  assign adapt           = state == TRACK && adapt_enable && gear == 2'd0;
  assign cancel          = state != SEARCH && state != TRIM;

  // REGISTERED OUTPUTS
  // These leave the logic or cross into the tap domain, so they come
  // straight from flops and never carry a decoding glitch.
  //
  // The code lines hold fine[9:3] as whole cells, so every code that is not a
  // whole cell needs the dither, also while checking, holding or overridden.
  // It stops only for the band search and gain trim, whose trial codes (128,
  // 512 and 896) are whole cells, so that their counts see the cells alone
  // and the DSM starts them empty, and in power-down. It is on from reset,
  // because a preset start runs at its reset code with no reference edge to
  // clock this flop.
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      dither_enable    <= 1'b1;
      restart          <= 1'b0;
      power_on         <= 1'b1;
      gate_request     <= 1'b0;
      tracking         <= 1'b0;
      calibration_fail <= 1'b0;
    end else begin
      dither_enable    <= state != SEARCH && state != TRIM && state != POWER_DOWN;
      restart          <= state == RESTART;
      power_on         <= state != POWER_DOWN;
      gate_request     <= state == TRACK || (state == HOLD && hold_open);
      tracking         <= state == TRACK;
      calibration_fail <= state == FAIL;
    end
  end

  // EVENTS
  // A register event closes the gate before anything else moves. Settling,
  // the preset start and power-down take no event but a power down.
  logic quiet;
  logic go_close;
  state_t event_target;

  assign quiet = state == SETTLE || state == PRESET || state == POWER_DOWN;

  always_comb begin
    go_close     = 1'b0;
    event_target = SEARCH;
    if (power_down && state != POWER_DOWN && !(state == CLOSE && after_close == POWER_DOWN)) begin
      go_close     = 1'b1;
      event_target = POWER_DOWN;
    end else if (!quiet && override_enable && state != OVERRIDE
                 && !(state == CLOSE && after_close == OVERRIDE)) begin
      go_close     = 1'b1;
      event_target = OVERRIDE;
    end else if (!quiet && state != OVERRIDE && !freeze) begin
      if (recalibrate) begin
        go_close     = 1'b1;
        event_target = SEARCH;
      end else if (warm) begin
        go_close     = 1'b1;
        event_target = WARM;
      end else if (ndiv_written) begin
        go_close     = 1'b1;
        event_target = CHECK;
      end
    end
  end

  // GEARS
  // Two balanced windows in a row take the gains one gear down, and three
  // one-sided windows in a row one gear up while acquiring. One balanced
  // window is not enough, because a loop slewing through zero phase gives one
  // on its way past. Tracking never gears up, because random jitter alone
  // gives one-sided windows there.
  //
  // A handover in tracking lands with the filter's two pairs of fixed landing
  // gains, which absorb the error of the band step without a long slew. Each
  // pair holds for LANDING_CYCLES and until two fresh balanced windows, and
  // gear 2 follows. Windows from before the handover never count.
  logic gear_down;
  logic gear_up;
  logic landing_end;

  assign gear_down   = run && balanced && balanced_before && gear != 2'd0 && landing == 2'd0;
  assign gear_up     = (state == ACQUIRE || state == LOCKING) && one_sided && one_sided_before >= 2'd2
                       && gear != 2'd3;
  assign landing_end = landing != 2'd0 && balanced && balanced_before && timer >= 11'(LANDING_CYCLES);

  // FAILED ATTEMPT
  // Another band search, or the fail status with the codes parked at the
  // reset band, where the tap clock keeps the flags alive.
  task automatic attempt_failed();
    attempts <= attempts + 2'd1;
    gear     <= '0;
    if (attempts + 2'd1 >= 2'(ATTEMPTS)) begin
      state       <= FAIL;
      load        <= 1'b1;
      load_coarse <= RESET_COARSE;
      load_fine   <= RESET_FINE;
    end else begin
      state        <= SEARCH;
      search_start <= 1'b1;
    end
  endtask

  // SEQUENCE
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      state         <= RESET_RUN ? PRESET : SETTLE;
      after_close   <= SEARCH;
      timer         <= '0;
      attempts      <= '0;
      band_moved    <= 1'b0;
      hold_open     <= 1'b0;
      resume_check  <= 1'b0;
      check_waiting    <= 1'b0;
      balanced_before  <= 1'b0;
      one_sided_before <= '0;
      gear             <= '0;
      landing_stage    <= '0;
      search_start  <= 1'b0;
      trim_start    <= 1'b0;
      trim_band     <= '0;
      load          <= 1'b0;
      load_coarse   <= RESET_COARSE;
      load_fine     <= RESET_FINE;
      load_gains    <= 1'b0;
    end else begin
      search_start <= 1'b0;
      trim_start   <= 1'b0;
      load         <= 1'b0;
      load_gains   <= 1'b0;
      timer        <= (timer == '1) ? timer : timer + 11'd1;

      if (window_end) begin
        balanced_before  <= balanced && !gear_down && !landing_end;
        one_sided_before <= (!one_sided || gear_up) ? 2'd0
                            : (one_sided_before == 2'd3) ? one_sided_before : one_sided_before + 2'd1;
      end
      if (gear_down)
        gear <= gear - 2'd1;
      else if (gear_up)
        gear <= gear + 2'd1;

      // HANDOVER LANDING
      if (state != TRACK) begin
        landing_stage <= '0;
      end else if (landing_end) begin
        landing_stage <= landing_stage - 2'd1;
        timer         <= '0;
      end
      if (state == TRACK && handover) begin
        landing_stage   <= 2'd2;
        gear            <= 2'd2;
        timer           <= '0;
        balanced_before <= 1'b0;
      end

      if (go_close) begin
        state       <= CLOSE;
        after_close <= event_target;
        timer       <= '0;
        gear        <= '0;
        if (event_target != POWER_DOWN && event_target != OVERRIDE)
          attempts <= '0;
      end else if (freeze && !quiet && state != HOLD && state != FAIL && state != OVERRIDE) begin
        // The codes are already frozen by the filter's hold input.
        state        <= HOLD;
        hold_open    <= state == TRACK;
        resume_check <= state == CHECK || state == RESTART || state == ACQUIRE
                        || state == LOCKING || state == TRACK;
        gear         <= '0;
      end else begin
        case (state)
          SETTLE: begin
            if (freeze)
              timer <= '0;
            else if (timer >= 11'(SETTLE_CYCLES - 1)) begin
              state       <= CLOSE;
              after_close <= SEARCH;
              timer       <= '0;
            end
          end

          PRESET: begin
            if (!freeze)
              state <= TRACK;
          end

          POWER_DOWN: begin
            if (!power_down) begin
              state <= SETTLE;
              timer <= '0;
            end
          end

          CLOSE: begin
            if ((timer >= CLOSE_MINIMUM && !gate_open) || timer >= CLOSE_LIMIT) begin
              timer <= '0;
              state <= after_close;
              case (after_close)
                SEARCH: search_start <= 1'b1;
                WARM: begin
                  load        <= 1'b1;
                  load_coarse <= warm_coarse;
                  load_fine   <= warm_fine;
                  load_gains  <= 1'b1;
                end
                CHECK: check_waiting <= 1'b0;
                default: ;
              endcase
            end
          end

          SEARCH: begin
            if (search_apply) begin
              load        <= 1'b1;
              load_coarse <= search_coarse;
              load_fine   <= 10'd512;
            end
            if (search_done) begin
              state      <= TRIM;
              trim_band  <= search_band;
              trim_start <= 1'b1;
              band_moved <= 1'b0;
            end
          end

          TRIM: begin
            if (trim_apply) begin
              load        <= 1'b1;
              load_coarse <= trim_coarse;
              load_fine   <= trim_fine;
            end
            if (trim_done) begin
              if (trim_result == RESULT_GOOD) begin
                state       <= RESTART;
                timer       <= '0;
                load        <= 1'b1;
                load_coarse <= trim_band;
                load_fine   <= first_code;
              end else if (!band_moved && trim_result == RESULT_BELOW && trim_band != 5'd0) begin
                trim_band  <= trim_band - 5'd1;
                trim_start <= 1'b1;
                band_moved <= 1'b1;
              end else if (!band_moved && trim_result == RESULT_ABOVE && trim_band != 5'd31) begin
                trim_band  <= trim_band + 5'd1;
                trim_start <= 1'b1;
                band_moved <= 1'b1;
              end else begin
                attempt_failed();
              end
            end
          end

          WARM: begin
            if (timer >= 11'd3) begin
              state         <= CHECK;
              check_waiting <= 1'b0;
            end
          end

          CHECK: begin
            if (count_start)
              check_waiting <= 1'b1;
            else if (count_done) begin
              check_waiting <= 1'b0;
              timer         <= '0;
              if (check_pass) begin
                state <= RESTART;
              end else begin
                state        <= SEARCH;
                search_start <= 1'b1;
              end
            end
          end

          RESTART: begin
            balanced_before  <= 1'b0;
            one_sided_before <= '0;
            if (timer >= 11'd1) begin
              state <= ACQUIRE;
              gear  <= 2'd3;
              timer <= '0;
            end
          end

          ACQUIRE: begin
            if (gear_down && gear == 2'd1) begin
              state <= LOCKING;
              timer <= '0;
            end else if (timer >= 11'(ACQUIRE_LIMIT)) begin
              attempt_failed();
            end
          end

          LOCKING: begin
            if (gear_up) begin
              state <= ACQUIRE;
            end else if (lock_found) begin
              state    <= TRACK;
              attempts <= '0;
            end else if (timer >= 11'(LOCK_LIMIT)) begin
              attempt_failed();
            end
          end

          TRACK: begin
            if (lock_lost) begin
              state       <= CLOSE;
              after_close <= CHECK;
              timer       <= '0;
              gear        <= '0;
            end
          end

          HOLD: begin
            if (!freeze) begin
              state       <= CLOSE;
              if (resume_check)
                after_close <= CHECK;
              else
                after_close <= SEARCH;
              timer       <= '0;
              hold_open   <= 1'b0;
            end
          end

          OVERRIDE: begin
            if (!override_enable) begin
              state       <= CLOSE;
              after_close <= SEARCH;
              timer       <= '0;
            end else begin
              load        <= 1'b1;
              load_coarse <= override_coarse;
              load_fine   <= override_fine;
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
