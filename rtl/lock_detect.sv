// Lock and loss-of-lock detector from the frequency count and the detector balance.
module lock_detect #(
  parameter int LOCK_TOLERANCE = 1,    // output cycles in a 32-cycle window
  parameter int LOSS_TOLERANCE = 4,
  parameter int LOSS_ONE_SIDED = 16    // 16-cycle windows of one sign in a row
) (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        up,
  input  logic [4:0]  ndiv,
  input  logic        count_done,
  input  logic [11:0] count,
  output logic        count_start,
  output logic [6:0]  count_window,
  output logic        window_end,      // pulse at the end of every 16-cycle window
  output logic        balanced,        // pulse: a balanced window
  output logic        one_sided,       // pulse: a window of one sign only
  output logic        locked,
  output logic        lost             // pulse
);

  // BALANCE
  logic [3:0] balance_cycle;
  logic [4:0] ups;
  logic [4:0] ups_next;
  logic       balance_end;
  logic       window_balanced;
  logic       window_one_sided;
  logic       last_balanced;
  logic [4:0] one_sided_run;
  logic       run_up;          // sign of the one-sided run

  assign ups_next         = ups + 5'(up);
  assign balance_end      = balance_cycle == 4'd15;
  assign window_balanced  = ups_next >= 5'd4 && ups_next <= 5'd12;
  assign window_one_sided = ups_next == 5'd0 || ups_next == 5'd16;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      balance_cycle <= '0;
      ups           <= '0;
      window_end    <= 1'b0;
      balanced      <= 1'b0;
      one_sided     <= 1'b0;
      last_balanced <= 1'b0;
      one_sided_run <= '0;
      run_up        <= 1'b0;
    end else if (!enable) begin
      balance_cycle <= '0;
      ups           <= '0;
      window_end    <= 1'b0;
      balanced      <= 1'b0;
      one_sided     <= 1'b0;
      last_balanced <= 1'b0;
      one_sided_run <= '0;
      run_up        <= 1'b0;
    end else begin
      balance_cycle <= balance_cycle + 4'd1;
      window_end    <= balance_end;
      balanced      <= balance_end && window_balanced;
      one_sided     <= balance_end && window_one_sided;
      if (balance_end) begin
        ups           <= '0;
        last_balanced <= window_balanced;
        // A window of the other sign starts a new run, because a loop that
        // swings through zero phase is still pulling in.
        run_up <= ups_next[4];
        if (!window_one_sided)
          one_sided_run <= '0;
        else if (one_sided_run != '0 && ups_next[4] != run_up)
          one_sided_run <= 5'd1;
        else if (one_sided_run != '1)
          one_sided_run <= one_sided_run + 5'd1;
      end else begin
        ups <= ups_next;
      end
    end
  end

  // FREQUENCY WINDOWS
  logic               waiting;
  logic signed [13:0] error;
  logic [13:0]        error_size;
  logic               frequency_good;
  logic               frequency_far;
  logic [1:0]         good_run;
  logic [1:0]         far_run;

  assign count_start    = enable && !waiting;
  assign count_window   = count_start ? 7'd32 : 7'd0;
  assign error          = signed'({2'b00, count}) - signed'({4'd0, ndiv, 5'd0});
  assign error_size     = error < 0 ? 14'(-error) : 14'(error);
  assign frequency_good = error_size <= 14'(LOCK_TOLERANCE);
  assign frequency_far  = error_size > 14'(LOSS_TOLERANCE);

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      waiting  <= 1'b0;
      good_run <= '0;
      far_run  <= '0;
    end else if (!enable) begin
      waiting  <= 1'b0;
      good_run <= '0;
      far_run  <= '0;
    end else if (count_start) begin
      waiting <= 1'b1;
    end else if (count_done) begin
      waiting  <= 1'b0;
      good_run <= frequency_good ? (good_run == 2'd3 ? good_run : good_run + 2'd1) : 2'd0;
      far_run  <= frequency_far ? (far_run == 2'd3 ? far_run : far_run + 2'd1) : 2'd0;
    end
  end

  // LOCK FLAG
  logic loss;

  // Random jitter alone gives runs of one sign a few tens of cycles long in
  // a 4 MHz loop, so a one-sided loss needs 256 cycles. A frequency error
  // shows up sooner in the count.
  assign loss = far_run >= 2'd2 || one_sided_run >= 5'(LOSS_ONE_SIDED);

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      locked <= 1'b0;
      lost   <= 1'b0;
    end else if (!enable) begin
      locked <= 1'b0;
      lost   <= 1'b0;
    end else begin
      lost <= locked && loss;
      if (locked && loss)
        locked <= 1'b0;
      else if (!locked && good_run >= 2'd2 && last_balanced)
        locked <= 1'b1;
    end
  end

endmodule
