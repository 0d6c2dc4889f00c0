// Known-answer testbench for the output-cycle counter.
module tb_freq_count;
  timeunit 1ns;
  timeprecision 1ps;

  logic        clk_ref   = 1'b0;
  logic        rst_n     = 1'b1;
  logic        start     = 1'b0;
  logic [6:0]  window    = '0;
  logic [63:0] frequency_bits = $realtobits(4.0e9);
  logic        busy, done;
  logic [11:0] count;
  logic        dco_clock, clk_tap;
  logic [3:0]  j;
  logic [1:0]  ref_sync, tap_sync;
  int          failures  = 0;
  real         sweep [8] = '{2.3e9, 2.5013e9, 3.1417e9, 3.9991e9, 4.0e9, 4.4e9, 5.5031e9, 7.0e9};

  dco_model dco (
    .frequency_bits (frequency_bits),
    .clock          (dco_clock),
    .j              (j),
    .clk_tap        (clk_tap)
  );

  // The tap reaches the counters 60 ps after the Johnson state changes, as
  // the tap buffer and the counter's clock-to-output would have it, so a
  // counter read too close to its own edge shows up as a count off by 8.
  logic clk_tap_late;
  assign #0.06 clk_tap_late = clk_tap;

  // The counter takes the top level's synchronised resets.
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) ref_sync <= '0; else ref_sync <= {ref_sync[0], 1'b1};
  always_ff @(posedge clk_tap_late or negedge rst_n)
    if (!rst_n) tap_sync <= '0; else tap_sync <= {tap_sync[0], 1'b1};

  freq_count dut (
    .clk_ref   (clk_ref),
    .ref_rst_n (ref_sync[1]),
    .clk_tap   (clk_tap_late),
    .tap_rst_n (tap_sync[1]),
    .j         (j),
    .start     (start),
    .window    (window),
    .busy      (busy),
    .done      (done),
    .count     (count)
  );

  always #2 clk_ref = !clk_ref;

  // HELPERS
  task automatic check(input string name, input int got, input int want);
    if (got == want) begin
      $display("PASS %s: %0d", name, got);
    end else begin
      $display("FAIL %s: %0d, expected %0d", name, got, want);
      failures++;
    end
  endtask

  // One window: the count must be the floor or the ceiling of the exact
  // number of output cycles.
  task automatic measure(input real frequency, input int cycles);
    real exact;
    int  low;
    int  high;
    frequency_bits = $realtobits(frequency);
    repeat (6) @(negedge clk_ref);
    window = 7'(cycles);
    start  = 1'b1;
    @(negedge clk_ref);
    start  = 1'b0;
    window = '0;
    @(posedge done);
    #0.1;
    exact = real'(cycles) * 4.0e-9 * frequency;
    low   = int'($floor(exact));
    high  = int'($ceil(exact));
    if (int'(count) >= low && int'(count) <= high) begin
      $display("PASS %0.4f GHz over %0d cycles: %0d (exact %0.3f)", frequency / 1e9, cycles, count, exact);
    end else begin
      $display("FAIL %0.4f GHz over %0d cycles: %0d (exact %0.3f)", frequency / 1e9, cycles, count, exact);
      failures++;
    end
  endtask

  initial begin
    // RESET
    #0.5 rst_n = 1'b0;
    #10  rst_n = 1'b1;
    repeat (8) @(negedge clk_ref);
    check("idle after reset", int'(busy), 0);

    // WINDOW LENGTH
    // done comes exactly the window length after the start edge.
    window = 7'd16;
    start  = 1'b1;
    @(negedge clk_ref);
    start  = 1'b0;
    window = '0;
    check("busy after start", int'(busy), 1);
    repeat (15) @(negedge clk_ref);
    check("no done after 15 cycles", int'(done), 0);
    @(negedge clk_ref);
    check("done after 16 cycles", int'(done), 1);
    @(negedge clk_ref);
    check("done is one cycle", int'(done), 0);

    // FREQUENCY SWEEP
    // Frequencies off the reference grid walk the sampling phase through
    // every Johnson state, so both tap counters are read.
    foreach (sweep[i]) begin
      measure(sweep[i], 16);
      measure(sweep[i], 32);
      measure(sweep[i], 64);
    end

    // SAMPLING PHASE
    // At 4.0 GHz exactly, the phase stays put, so step it by a fraction of an
    // output cycle between windows.
    for (int shift = 0; shift < 24; shift++) begin
      frequency_bits = $realtobits(3.9e9);
      #(0.011 * (shift + 1));
      measure(4.0e9, 32);
    end

    if (failures == 0) begin
      $display("tb_freq_count: all checks passed");
      $finish;
    end else begin
      $fatal(1, "tb_freq_count: %0d checks failed", failures);
    end
  end

endmodule
