// Binary search for the coarse band whose mid-code frequency is nearest the target.
module band_search #(
  parameter int SETTLE_CYCLES = 4     // two for the DAC, two for the counter's sampling pipeline
) (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        start,
  input  logic        cancel,
  input  logic [4:0]  ndiv,
  input  logic        count_done,
  input  logic [11:0] count,
  output logic        count_start,
  output logic [6:0]  count_window,
  output logic        apply,          // pulse: coarse has a new trial band
  output logic [4:0]  coarse,
  output logic        busy,
  output logic        done,           // pulse
  output logic [4:0]  band
);

  typedef enum logic [1:0] {IDLE, SETTLE, COUNT, FINISH} state_t;

  state_t      state;
  logic [2:0]  step;                  // bit under trial, 4 down to 0
  logic [4:0]  result;
  logic [2:0]  settle;
  logic [12:0] below_count;           // last band found below the target, per 32 cycles
  logic [12:0] above_count;           // last band found at or above it
  logic        found_below;
  logic        found_above;

  // STEP SIZES
  // Steps on bits 4 to 2 count 16 cycles, the last two count 32.
  logic        long_window;
  logic [12:0] scaled_count;
  logic [12:0] target;
  logic [4:0]  trial;

  assign long_window  = step < 3'd2;
  assign scaled_count = long_window ? {1'b0, count} : {count, 1'b0};
  assign target       = {3'd0, ndiv, 5'd0};
  assign trial        = result | (5'd1 << step);

  assign busy         = state != IDLE;
  assign count_start  = state == SETTLE && settle == '0;
  assign count_window = !count_start ? 7'd0 : long_window ? 7'd32 : 7'd16;

  // NEARER OF THE LAST TWO
  // The band just above the result was the last one rejected, so both
  // neighbours of the target have a count whenever both exist.
  logic [4:0]  chosen;
  logic [12:0] below_gap;
  logic [12:0] above_gap;

  assign below_gap = target - below_count;
  assign above_gap = above_count - target;

  always_comb begin
    if (!found_below)
      chosen = 5'd0;
    else if (!found_above || result == 5'd31)
      chosen = result;
    else
      chosen = (above_gap < below_gap) ? result + 5'd1 : result;
  end

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      step        <= '0;
      result      <= '0;
      settle      <= '0;
      below_count <= '0;
      above_count <= '0;
      found_below <= 1'b0;
      found_above <= 1'b0;
      apply       <= 1'b0;
      coarse      <= '0;
      done        <= 1'b0;
      band        <= '0;
    end else begin
      apply <= 1'b0;
      done  <= 1'b0;
      if (cancel) begin
        state <= IDLE;
      end else begin
        case (state)
          IDLE: begin
            if (start) begin
              state       <= SETTLE;
              step        <= 3'd4;
              result      <= '0;
              settle      <= 3'(SETTLE_CYCLES);
              found_below <= 1'b0;
              found_above <= 1'b0;
              coarse      <= 5'd16;
              apply       <= 1'b1;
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
              if (scaled_count < target) begin
                result      <= trial;
                below_count <= scaled_count;
                found_below <= 1'b1;
              end else begin
                above_count <= scaled_count;
                found_above <= 1'b1;
              end
              if (step == '0) begin
                state <= FINISH;
              end else begin
                step   <= step - 3'd1;
                settle <= 3'(SETTLE_CYCLES);
                state  <= SETTLE;
                apply  <= 1'b1;
                coarse <= ((scaled_count < target) ? trial : result) | (5'd1 << (step - 3'd1));
              end
            end
          end

          FINISH: begin
            state <= IDLE;
            done  <= 1'b1;
            band  <= chosen;
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
