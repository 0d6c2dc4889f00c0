// Sequential restoring divider, one quotient bit a cycle.
module divider #(
  parameter int WIDTH = 26,          // numerator and quotient
  parameter int DIVISOR_WIDTH = 14
) (
  input  logic                     clk_ref,
  input  logic                     rst_n,
  input  logic                     start,
  input  logic [WIDTH-1:0]         numerator,
  input  logic [DIVISOR_WIDTH-1:0] divisor,
  output logic                     busy,
  output logic                     done,      // pulse, quotient valid from here on
  output logic [WIDTH-1:0]         quotient
);

  localparam int COUNT_WIDTH = $clog2(WIDTH + 1);

  logic [WIDTH-1:0]         dividend;
  logic [DIVISOR_WIDTH-1:0] remainder;
  logic [DIVISOR_WIDTH:0]   shifted;
  logic [DIVISOR_WIDTH-1:0] divisor_held;
  logic [COUNT_WIDTH-1:0]   bits_left;

  assign shifted = {remainder[DIVISOR_WIDTH-1:0], dividend[WIDTH-1]};

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      busy         <= 1'b0;
      done         <= 1'b0;
      quotient     <= '0;
      dividend     <= '0;
      remainder    <= '0;
      divisor_held <= '0;
      bits_left    <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        busy         <= 1'b1;
        dividend     <= numerator;
        remainder    <= '0;
        divisor_held <= divisor;
        quotient     <= '0;
        bits_left    <= COUNT_WIDTH'(WIDTH);
      end else if (busy) begin
        dividend <= dividend << 1;
        if (shifted >= {1'b0, divisor_held}) begin
          remainder <= DIVISOR_WIDTH'(shifted - {1'b0, divisor_held});
          quotient  <= {quotient[WIDTH-2:0], 1'b1};
        end else begin
          remainder <= shifted[DIVISOR_WIDTH-1:0];
          quotient  <= {quotient[WIDTH-2:0], 1'b0};
        end
        bits_left <= bits_left - 1'b1;
        if (bits_left == COUNT_WIDTH'(1)) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end

endmodule
