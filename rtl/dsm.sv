// First-order delta-sigma dither of one fine cell by the three fine-code bits below the cells.
module dsm (
  input  logic       clk_tap,
  input  logic       rst_n,
  input  logic       enable,    // from the reference domain
  input  logic [2:0] fine_low,  // fine[2:0], from the reference domain
  output logic       dith       // one more cell of 8 LSB
);

  // ENABLE SYNCHRONISER
  logic [1:0] enable_sync;

  always_ff @(posedge clk_tap or negedge rst_n) begin
    if (!rst_n)
      enable_sync <= '0;
    else
      enable_sync <= {enable_sync[0], enable};
  end

  // FINE SAMPLE
  // dith adds one cell of 8 LSB, so over every 8 tap cycles it adds fine[2:0]
  // LSB to the fine[9:3] cells of the code lines. fine_low is sampled here
  // with no synchroniser. A tap edge that meets a change of fine_low can take
  // one mixed word, a dither error below one cell for a single tap cycle,
  // which the loop absorbs like any other phase step. The sample can go
  // metastable, so it only feeds the accumulator and never the dither line
  // itself. The cells move on the reference edge and the dither follows two
  // tap cycles later, so a code that crosses a cell boundary is off by up to
  // 7 LSB for those two cycles, a few femtoseconds of phase.
  logic [2:0] fine_sample;

  always_ff @(posedge clk_tap or negedge rst_n) begin
    if (!rst_n)
      fine_sample <= '0;
    else
      fine_sample <= fine_low;
  end

  // ACCUMULATOR
  logic [2:0] accumulator;
  logic [2:0] sum;
  logic       carry;

  assign {carry, sum} = {1'b0, accumulator} + {1'b0, fine_sample};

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
