// Enable of the output clock gate, taken into the tap domain.
module out_gate (
  input  logic clk_ref,
  input  logic ref_rst_n,
  input  logic clk_tap,
  input  logic tap_rst_n,
  input  logic open_request,    // reference domain
  output logic en_gate,         // to the ICG cell in the output buffer
  output logic gate_open        // en_gate seen back in the reference domain
);

  // REQUEST INTO THE TAP DOMAIN
  // The ICG latch makes the gated clock clean. Its enable comes from a tap
  // flop so that it never changes close to a sampling edge of that latch.
  logic request_meta;

  always_ff @(posedge clk_tap or negedge tap_rst_n) begin
    if (!tap_rst_n) begin
      request_meta <= 1'b0;
      en_gate      <= 1'b0;
    end else begin
      request_meta <= open_request;
      en_gate      <= request_meta;
    end
  end

  // STATE BACK TO THE REFERENCE DOMAIN
  logic open_meta;

  always_ff @(posedge clk_ref or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      open_meta <= 1'b0;
      gate_open <= 1'b0;
    end else begin
      open_meta <= en_gate;
      gate_open <= open_meta;
    end
  end

endmodule
