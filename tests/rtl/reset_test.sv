// Reset test: every output of the loop logic must be known on every edge from reset on.
module reset_test;
  timeunit 1ns;
  timeprecision 1ps;

  logic        clk_ref     = 1'b0;
  logic        ref_running = 1'b0;
  logic        rst_n       = 1'b1;
  logic        up          = 1'b0;
  logic [3:0]  reg_addr    = '0;
  logic [15:0] reg_rdata;
  logic        bias_en, dco_en, dith, s, restart, en_gate, locked, fail, no_reference;
  logic [30:0] ct;
  logic [126:0] fc;
  logic [31:0] pp;
  logic [3:0]  p;
  logic        dco_clock, clk_tap;
  logic [3:0]  j;
  int          failures = 0;

  // Inputs other than the clocks are driven known from time zero, as the
  // chip's own pins would be. The ring runs from the preset band as soon as
  // dco_en is high, so its tap clock needs no reference.
  flebo_ctrl dut (
    .clk_ref      (clk_ref),
    .rst_n        (rst_n),
    .clk_tap      (clk_tap),
    .j            (j),
    .up           (up),
    .reg_write    (1'b0),
    .reg_addr     (reg_addr),
    .reg_wdata    (16'h0000),
    .reg_rdata    (reg_rdata),
    .bias_en      (bias_en),
    .dco_en       (dco_en),
    .ct           (ct),
    .fc           (fc),
    .dith         (dith),
    .pp           (pp),
    .p            (p),
    .s            (s),
    .restart      (restart),
    .en_gate      (en_gate),
    .locked       (locked),
    .fail         (fail),
    .no_reference (no_reference)
  );

  dco_codes dco (
    .dco_en  (dco_en),
    .ct      (ct),
    .fc      (fc),
    .dith    (dith),
    .pp      (pp),
    .clock   (dco_clock),
    .j       (j),
    .clk_tap (clk_tap)
  );

  // REFERENCE
  always #2 if (ref_running || clk_ref) clk_ref = !clk_ref;

  // DIVIDER
  int   divider_count = 0;
  logic fb            = 1'b0;

  always @(posedge dco_clock) begin
    if (restart !== 1'b0) begin
      divider_count <= 0;
      fb            <= 1'b0;
    end else begin
      divider_count <= (divider_count + 1) % (2 * int'(p) + int'(s));
      fb            <= ((divider_count + 1) % (2 * int'(p) + int'(s))) < int'(p);
    end
  end

  // DETECTOR
  logic sampled = 1'b0;
  always @(posedge clk_ref) sampled <= !fb;
  always @(negedge clk_ref) up <= sampled;

  // UNKNOWN OUTPUTS
  // Every output bit is tested 1 ps after every edge of the reference, the
  // tap clock and reset, and counts once if it is ever unknown. reg_rdata
  // moves to the next address after each test, so every address is read.
  // Each bit is tested on its own, because Icarus 13 gave $isunknown of 1 on
  // a wide concatenation of known bits.
  logic         checking        = 1'b0;
  logic [202:0] outputs_unknown = '0;
  logic [15:0]  rdata_unknown   = '0;
  logic [202:0] outputs;
  int           samples         = 0;

  assign outputs = {bias_en, dco_en, ct, fc, dith, pp, p, s, restart, en_gate, locked, fail, no_reference};

  always @(clk_ref, clk_tap, rst_n) begin
    if (checking) begin
      #0.001;
      for (int bit_index = 0; bit_index < 16; bit_index++)
        if (reg_rdata[bit_index] !== 1'b0 && reg_rdata[bit_index] !== 1'b1)
          rdata_unknown[bit_index] = 1'b1;
      for (int bit_index = 0; bit_index < 203; bit_index++)
        if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
          outputs_unknown[bit_index] = 1'b1;
      reg_addr = reg_addr + 4'd1;
      samples++;
    end
  end

  // HELPERS
  task automatic check(input string name, input logic condition);
    if (condition === 1'b1)
      $display("# PASS %s", name);
    else begin
      $display("FAIL %s", name);
      failures++;
    end
  endtask

  task automatic wait_lock(input string name, input real limit_ns);
    real started;
    started = $realtime;
    fork
      wait (locked === 1'b1);
      #(limit_ns);
    join_any
    disable fork;
    if (locked === 1'b1)
      $display("# PASS %s: lock after %0.3f us", name, ($realtime - started) / 1000.0);
    else begin
      $display("FAIL %s: no lock within %0.1f us", name, limit_ns / 1000.0);
      failures++;
    end
  endtask

  int unknowns;

  initial begin
    // COLD START
    // Reset falls after time zero and is released with both clocks running.
    ref_running = 1'b1;
    #1 checking = 1'b1;
    rst_n = 1'b0;
    #20 rst_n = 1'b1;
    wait_lock("cold start at N = 16", 3000.0);
    #200;

    // RESET IN LOCK
    // Asserted between clock edges, so the asynchronous reset alone clears the
    // gate and the flags.
    #1.337 rst_n = 1'b0;
    #0.1;
    check("gate closed and lock flag down at once in reset", !en_gate && !locked);
    #20 rst_n = 1'b1;
    wait_lock("relock after a reset in lock", 3000.0);
    #200;

    // REFERENCE HELD LOW FROM RESET
    // Long enough for the start-up timeout, 4095 tap cycles at 520 MHz.
    ref_running = 1'b0;
    #10 rst_n = 1'b0;
    #20 rst_n = 1'b1;
    #9000;
    check("no_reference without a reference", no_reference);
    check("fail from the start-up timeout", fail);
    check("gate closed and lock flag down without a reference", !en_gate && !locked);

    checking = 1'b0;
    #1;
    unknowns = $countones(outputs_unknown) + $countones(rdata_unknown);
    $display("# %0d edges tested, %0d output bits ever unknown", samples, unknowns);
    if (failures > 0)
      $display("FAIL %0d checks failed", failures);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
