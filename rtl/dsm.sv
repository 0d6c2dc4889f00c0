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
  // dith switches one more cell of 8 LSB for the tap cycle after each carry,
  // so with fine_low held it is high on exactly fine_low of every 8 tap
  // cycles, fine_low LSB on average. fine_low comes from the reference domain
  // with no synchroniser. A tap edge that meets a change of it can take one
  // mixed word, and the accumulator keeps the error as a phase step of under
  // 8 LSB for one tap cycle. fine_sample feeds only the adder, so a metastable
  // sample has a whole tap cycle to settle before dith takes the carry.
  //
  // The fc cells move on the reference edge, but dith follows new fine_low
  // bits only from the second tap edge after it, one to two tap cycles later.
  // Until then the code is off by the change of fine[2:0], which is 7 LSB when
  // a one-LSB step crosses a cell boundary, a phase step of several ps at
  // 2.5 GHz that the loop has to absorb.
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
