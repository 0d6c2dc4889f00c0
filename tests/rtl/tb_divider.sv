// Known-answer testbench for the sequential divider.
module tb_divider;
  timeunit 1ns;
  timeprecision 1ps;

  logic        clk_ref   = 1'b0;
  logic        rst_n     = 1'b1;
  logic        start     = 1'b0;
  logic [20:0] numerator = '0;
  logic [11:0] divisor   = '0;
  logic        busy, done;
  logic [20:0] quotient;
  int          failures  = 0;

  divider #(
    .WIDTH         (21),
    .DIVISOR_WIDTH (12)
  ) dut (
    .clk_ref   (clk_ref),
    .rst_n     (rst_n),
    .start     (start),
    .numerator (numerator),
    .divisor   (divisor),
    .busy      (busy),
    .done      (done),
    .quotient  (quotient)
  );

  always #2 clk_ref = !clk_ref;

  task automatic divide(input int top, input int bottom);
    int cycles;
    @(negedge clk_ref);
    numerator = 21'(top);
    divisor   = 12'(bottom);
    start     = 1'b1;
    @(negedge clk_ref);
    start     = 1'b0;
    cycles    = 1;
    while (!done) begin
      @(negedge clk_ref);
      cycles++;
    end
    if (int'(quotient) == top / bottom && cycles == 22) begin
      $display("PASS %0d / %0d = %0d in %0d cycles", top, bottom, quotient, cycles);
    end else begin
      $display("FAIL %0d / %0d = %0d in %0d cycles, expected %0d in 22", top, bottom, quotient, cycles, top / bottom);
      failures++;
    end
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #1 rst_n = 1'b1;
    divide(1048576, 49);
    divide(1048576, 1);
    divide(1048576, 4095);
    divide(2097151, 4095);
    divide(1000, 1001);
    divide(123456, 321);
    divide(0, 7);

    if (failures == 0) begin
      $display("tb_divider: all checks passed");
      $finish;
    end else begin
      $fatal(1, "tb_divider: %0d checks failed", failures);
    end
  end

endmodule
