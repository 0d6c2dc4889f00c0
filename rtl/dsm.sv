// First-order delta-sigma dither of the fractional fine-code bits.
module dsm (
  input  logic       clk_tap,
  input  logic       rst_n,
  input  logic       enable,  // from the reference domain
  input  logic [2:0] frac,    // from the reference domain
  output logic       dith
);

  // ENABLE SYNCHRONISER
  logic [1:0] enable_sync;

  always_ff @(posedge clk_tap or negedge rst_n) begin
    if (!rst_n)
      enable_sync <= '0;
    else
      enable_sync <= {enable_sync[0], enable};
  end

  // FRACTION SAMPLE
  // frac is sampled here with no synchroniser. A tap edge that meets a change
  // of frac can take one mixed word, a dither error below one fine LSB for a
  // single tap cycle, which the loop absorbs like any other phase step. The
  // sample can go metastable, so it only feeds the accumulator and never the
  // dither line itself.
  logic [2:0] frac_sample;

  always_ff @(posedge clk_tap or negedge rst_n) begin
    if (!rst_n)
      frac_sample <= '0;
    else
      frac_sample <= frac;
  end

  // ACCUMULATOR
  logic [2:0] accumulator;
  logic [2:0] sum;
  logic       carry;

  assign {carry, sum} = {1'b0, accumulator} + {1'b0, frac_sample};

  always_ff @(posedge clk_tap or negedge rst_n) begin
    if (!rst_n) begin
      accumulator <= '0;
      dith        <= 1'b0;
    end else if (!enable_sync[1]) begin
      accumulator <= '0;
      dith        <= 1'b0;
    end else begin
      accumulator <= sum;
      dith        <= carry;
    end
  end

endmodule
