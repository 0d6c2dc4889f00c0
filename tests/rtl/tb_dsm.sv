// Known-answer testbench for the delta-sigma dither of the fine cell.
module tb_dsm;
  timeunit 1ns;
  timeprecision 1ps;

  logic       clk_tap;
  logic       rst_n    = 1'b1;
  logic [2:0] fine_low = '0;
  logic       enable   = 1'b1;
  logic       dith;
  int         failures = 0;

  dsm dut (
    .clk_tap  (clk_tap),
    .rst_n    (rst_n),
    .enable   (enable),
    .fine_low (fine_low),
    .dith     (dith)
  );

  // 690 MHz tap clock
  initial clk_tap = 1'b0;
  always #0.725 clk_tap = !clk_tap;

  // HELPERS
  task automatic check(input string name, input int got, input int want);
    if (got == want) begin
      $display("PASS %s: %0d", name, got);
    end else begin
      $display("FAIL %s: %0d, expected %0d", name, got, want);
      failures++;
    end
  endtask

  // Count the ones of dith over a number of tap cycles.
  task automatic count_ones(input int count, output int ones);
    ones = 0;
    repeat (count) begin
      @(negedge clk_tap);
      if (dith === 1'b1)
        ones++;
    end
  endtask

  int ones;
  int longest_run;
  int run_length;

  initial begin
    // RESET
    #0.2 rst_n = 1'b0;
    #0.2 check("dith low in reset", int'(dith === 1'b0), 1);
    @(negedge clk_tap);
    rst_n = 1'b1;

    // MEAN OVER 8 AND 64 TAP CYCLES
    // Every window of 8 cycles holds exactly fine_low ones, whatever the
    // accumulator held when fine_low changed. The window start is moved on by
    // 3 cycles for each value to vary that phase.
    for (int value = 0; value < 8; value++) begin
      fine_low = value[2:0];
      repeat (2 + 3 * value) @(negedge clk_tap);
      count_ones(8, ones);
      check($sformatf("ones in 8 cycles, fine_low = %0d", value), ones, value);
      count_ones(64, ones);
      check($sformatf("ones in 64 cycles, fine_low = %0d", value), ones, 8 * value);
    end

    // SPREAD
    // A first-order modulator spreads the ones, so fine_low = 1 gives isolated
    // ones and fine_low = 7 isolated zeros.
    fine_low = 3'd1;
    repeat (4) @(negedge clk_tap);
    longest_run = 0;
    run_length  = 0;
    repeat (64) begin
      @(negedge clk_tap);
      run_length  = (dith === 1'b1) ? run_length + 1 : 0;
      longest_run = (run_length > longest_run) ? run_length : longest_run;
    end
    check("longest run of ones, fine_low = 1", longest_run, 1);

    fine_low = 3'd7;
    repeat (4) @(negedge clk_tap);
    longest_run = 0;
    run_length  = 0;
    repeat (64) begin
      @(negedge clk_tap);
      run_length  = (dith === 1'b0) ? run_length + 1 : 0;
      longest_run = (run_length > longest_run) ? run_length : longest_run;
    end
    check("longest run of zeros, fine_low = 7", longest_run, 1);

    // ENABLE
    // Off, the dither is low whatever fine_low holds. It starts again within
    // the two synchroniser cycles, from an empty accumulator.
    fine_low = 3'd7;
    enable   = 1'b0;
    repeat (3) @(negedge clk_tap);
    count_ones(64, ones);
    check("no dither while disabled, fine_low = 7", ones, 0);
    fine_low = 3'd4;
    enable   = 1'b1;
    repeat (2) @(negedge clk_tap);
    count_ones(8, ones);
    check("ones in the first 8 cycles after enable, fine_low = 4", ones, 4);

    if (failures == 0) begin
      $display("tb_dsm: all checks passed");
      $finish;
    end else begin
      $fatal(1, "tb_dsm: %0d checks failed", failures);
    end
  end

endmodule
