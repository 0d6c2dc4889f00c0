// Output-cycle counter over a window of reference cycles, from the tap count and the Johnson state.
module freq_count (
  input  logic        clk_ref,
  input  logic        ref_rst_n,
  input  logic        clk_tap,
  input  logic        tap_rst_n,
  input  logic [3:0]  j,
  input  logic        start,
  input  logic [6:0]  window,      // reference cycles
  output logic        busy,
  output logic        done,
  output logic [11:0] count        // output cycles in the last window
);

  // TAP COUNTERS
  // One counter steps on the rising tap edge and one on the falling edge.
  // Each is read only in the half of the Johnson cycle where it is at rest,
  // so neither is sampled while it moves.
  logic [11:0] rise_count;
  logic [11:0] fall_count;

  always_ff @(posedge clk_tap or negedge tap_rst_n) begin
    if (!tap_rst_n)
      rise_count <= '0;
    else
      rise_count <= rise_count + 12'd1;
  end

  always_ff @(negedge clk_tap or negedge tap_rst_n) begin
    if (!tap_rst_n)
      fall_count <= '0;
    else
      fall_count <= fall_count + 12'd1;
  end

  // SAMPLE AND SYNCHRONISE
  // Only the Johnson state can be caught moving, and it moves one bit at a
  // time, so the first stage resolves to one of two neighbouring states.
  logic [3:0]  j_sample, j_sync;
  logic [11:0] rise_sample, rise_sync;
  logic [11:0] fall_sample, fall_sync;

  always_ff @(posedge clk_ref or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      j_sample    <= '0;
      j_sync      <= '0;
      rise_sample <= '0;
      rise_sync   <= '0;
      fall_sample <= '0;
      fall_sync   <= '0;
    end else begin
      j_sample    <= j;
      j_sync      <= j_sample;
      rise_sample <= rise_count;
      rise_sync   <= rise_sample;
      fall_sample <= fall_count;
      fall_sync   <= fall_sample;
    end
  end

  // PHASE DECODE
  // j3 rises entering 1000 (phase 0) and falls entering 0111 (phase 4).
  logic [2:0]  ones;
  logic [2:0]  phase;
  logic [14:0] total;

  assign ones  = 3'(j_sync[0]) + 3'(j_sync[1]) + 3'(j_sync[2]) + 3'(j_sync[3]);
  assign phase = j_sync[3] ? ones - 3'd1 : 3'd7 - ones;

  // The tap reset is released just after a rising edge, so the falling count
  // leads by one through phases 4 to 7 and equals the rising count otherwise.
  always_comb begin
    case (phase)
      3'd2, 3'd3, 3'd4, 3'd5: total = {rise_sync, phase};
      3'd6, 3'd7:             total = {fall_sync, phase} - 15'd8;
      default:                total = {fall_sync, phase};
    endcase
  end

  // WINDOW
  logic [14:0] start_total;
  logic [6:0]  remaining;
  logic [14:0] difference;

  assign difference = total - start_total;

  always_ff @(posedge clk_ref or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      busy        <= 1'b0;
      done        <= 1'b0;
      count       <= '0;
      start_total <= '0;
      remaining   <= '0;
    end else begin
      done <= 1'b0;
      if (start && window != '0) begin
        busy        <= 1'b1;
        start_total <= total;
        remaining   <= window;
      end else if (busy) begin
        remaining <= remaining - 7'd1;
        if (remaining == 7'd1) begin
          busy  <= 1'b0;
          done  <= 1'b1;
          count <= (difference[14:12] != '0) ? '1 : difference[11:0];
        end
      end
    end
  end

endmodule
