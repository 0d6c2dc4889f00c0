// Testbench for the reference-loss watchdog and the start-up timeout.
module tb_ref_watchdog;
  timeunit 1ns;
  timeprecision 1ps;

  logic        clk_ref        = 1'b0;
  logic        ref_running    = 1'b0;
  logic        ref_level      = 1'b0;     // level held while the reference is stopped
  logic        rst_n          = 1'b1;
  logic        tracking       = 1'b0;
  logic        gate_enabled   = 1'b0;
  logic [63:0] frequency_bits = $realtobits(4.0e9);
  logic        dco_clock, clk_tap;
  logic [3:0]  j;
  logic [1:0]  ref_sync, tap_sync;
  logic        locked, freeze, no_reference, timeout;
  int          failures       = 0;
  real         last_ref_edge  = 0.0;
  real         worst_periods  = 0.0;

  dco_model dco (
    .frequency_bits (frequency_bits),
    .clock          (dco_clock),
    .j              (j),
    .clk_tap        (clk_tap)
  );

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) ref_sync <= '0; else ref_sync <= {ref_sync[0], 1'b1};
  always_ff @(posedge clk_tap or negedge rst_n)
    if (!rst_n) tap_sync <= '0; else tap_sync <= {tap_sync[0], 1'b1};

  ref_watchdog dut (
    .rst_n        (rst_n),
    .clk_ref      (clk_ref),
    .ref_rst_n    (ref_sync[1]),
    .clk_tap      (clk_tap),
    .tap_rst_n    (tap_sync[1]),
    .tracking     (tracking),
    .gate_enabled (gate_enabled),
    .locked       (locked),
    .freeze       (freeze),
    .no_reference (no_reference),
    .timeout      (timeout)
  );

  // REFERENCE
  // 250 MHz while running, otherwise held at ref_level.
  initial begin
    forever begin
      #2;
      if (ref_running) begin
        clk_ref = !clk_ref;
        if (clk_ref)
          last_ref_edge = $realtime;
      end else begin
        clk_ref = ref_level;
      end
    end
  end

  // HELPERS
  task automatic check(input string name, input int got, input int want);
    if (got == want) begin
      $display("PASS %s: %0d", name, got);
    end else begin
      $display("FAIL %s: %0d, expected %0d", name, got, want);
      failures++;
    end
  endtask

  // Runs the reference for a while and watches for a false flag.
  task automatic run_clean(input string name, input int cycles);
    int flagged;
    flagged = 0;
    ref_running = 1'b1;
    repeat (cycles) begin
      @(negedge clk_ref);
      if (no_reference || freeze)
        flagged++;
    end
    check({name, ": no flag with the reference running"}, flagged, 0);
  endtask

  // Stops the reference after a rising edge and times the freeze from the
  // first missing rising edge, then lets the reference return.
  task automatic lose_reference(input string name, input real frequency, input real offset, input logic level);
    real missing_edge;
    real periods;
    frequency_bits = $realtobits(frequency);
    tracking = 1'b1;
    run_clean(name, 64);
    #(offset + 0.01);
    @(posedge clk_ref);
    #0.5;
    ref_level   = level;
    ref_running = 1'b0;
    missing_edge = last_ref_edge + 4.0;
    fork
      begin
        @(posedge freeze);
      end
      begin
        #100;
      end
    join_any
    disable fork;
    periods = ($realtime - missing_edge) / 4.0;
    if (periods > worst_periods)
      worst_periods = periods;
    check({name, ": lock flag down with freeze"}, int'(locked), 0);
    if (freeze && no_reference && periods <= 4.0) begin
      $display("PASS %s: freeze %0.2f periods after the first missing edge", name, periods);
    end else begin
      $display("FAIL %s: freeze %0d, no_reference %0d, %0.2f periods", name, freeze, no_reference, periods);
      failures++;
    end

    // RETURN
    // freeze falls only just after a reference edge.
    clk_ref     = 1'b0;
    #1;
    ref_running = 1'b1;
    @(negedge freeze);
    if ($realtime - last_ref_edge < 0.01)
      $display("PASS %s: freeze released on a reference edge", name);
    else begin
      $display("FAIL %s: freeze released %0.3f ns after a reference edge", name, $realtime - last_ref_edge);
      failures++;
    end
    check({name, ": no_reference clear on return"}, int'(no_reference), 0);
    check({name, ": lock flag still down on release"}, int'(locked), 0);
    @(posedge clk_ref);
    #0.1;
    check({name, ": lock flag back one edge after release"}, int'(locked), 1);
  endtask

  initial begin
    // NO REFERENCE FROM RESET
    // The tap runs from the preset band and flags the missing reference
    // through flops that need no reference.
    #0.5 rst_n = 1'b0;
    #5   rst_n = 1'b1;
    #40;
    check("no_reference with no reference from reset", int'(no_reference), 1);
    check("freeze held with no reference from reset", int'(freeze), 1);
    check("no timeout yet", int'(timeout), 0);

    // START-UP TIMEOUT
    // 4095 tap cycles at 500 MHz.
    #8100;
    check("timeout after 4095 tap cycles", int'(timeout), 0);
    #100;
    check("timeout after 4095 tap cycles", int'(timeout), 1);

    // REFERENCE ARRIVES
    ref_running = 1'b1;
    repeat (6) @(negedge clk_ref);
    check("freeze released once the reference runs", int'(freeze), 0);
    check("no_reference released", int'(no_reference), 0);
    tracking = 1'b1;
    repeat (4) @(negedge clk_ref);
    check("timeout cleared by lock", int'(timeout), 0);

    // NO FALSE FLAG
    // Locked at N = 10 and 16 and at 5.5 GHz, and searching at 7 GHz.
    frequency_bits = $realtobits(2.5e9);
    run_clean("N = 10, locked", 500);
    frequency_bits = $realtobits(4.0e9);
    run_clean("N = 16, locked", 500);
    frequency_bits = $realtobits(5.5e9);
    run_clean("5.5 GHz, locked", 500);
    tracking = 1'b0;
    frequency_bits = $realtobits(7.0e9);
    run_clean("7.0 GHz, searching", 500);

    // LOSS IN LOCK
    // The stop is swept across the tap cycle at N = 10, 13 and 16, with the
    // reference left low and left high.
    for (int step = 0; step < 8; step++) begin
      lose_reference($sformatf("N = 10, offset %0d", step), 2.5e9, 0.4 * step, 1'b0);
      lose_reference($sformatf("N = 13, offset %0d", step), 3.25e9, 0.25 * step, 1'b1);
      lose_reference($sformatf("N = 16, offset %0d", step), 4.0e9, 0.25 * step, 1'b0);
    end
    $display("worst flag time: %0.2f reference periods", worst_periods);

    // LONG LOSS IN LOCK
    // The held clock stays on the spine, so no timeout while the gate is
    // open. Once it closes for the relock, 4095 tap cycles without a
    // reference raise the timeout as at start-up. 500 MHz tap.
    frequency_bits = $realtobits(4.0e9);
    tracking       = 1'b1;
    gate_enabled   = 1'b1;
    run_clean("long loss", 64);
    @(posedge clk_ref);
    #0.5;
    ref_level   = 1'b0;
    ref_running = 1'b0;
    #20000;
    check("long loss, gate open: flag", int'(no_reference), 1);
    check("long loss, gate open: no timeout after 20 us", int'(timeout), 0);
    gate_enabled = 1'b0;
    #8100;
    check("long loss, gate closed: no timeout before 4095 tap cycles", int'(timeout), 0);
    #100;
    check("long loss, gate closed: timeout after 4095 tap cycles", int'(timeout), 1);
    clk_ref     = 1'b0;
    #1;
    ref_running = 1'b1;
    @(negedge freeze);
    repeat (4) @(negedge clk_ref);
    check("long loss: timeout cleared by lock", int'(timeout), 0);

    if (failures == 0) begin
      $display("tb_ref_watchdog: all checks passed");
      $finish;
    end else begin
      $fatal(1, "tb_ref_watchdog: %0d checks failed", failures);
    end
  end

endmodule
