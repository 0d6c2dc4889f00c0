// Preset start as the transistor loop deck uses it: no calibration, a pre-roll without reference, then a phase error.
module tb_preset;
  timeunit 1ns;
  timeprecision 1ps;

  logic        clk_ref     = 1'b0;
  logic        rst_n       = 1'b1;
  logic        up          = 1'b0;
  logic [15:0] reg_rdata;
  logic        bias_en, dco_en, dith, s, restart, en_gate, locked, fail, no_reference;
  logic [30:0] ct;
  logic [126:0] fc;
  logic [31:0] pp;
  logic [3:0]  p;
  logic [63:0] frequency_bits = '0;
  logic        dco_clock, clk_tap;
  logic [3:0]  j;
  int          failures    = 0;

  // 4.0 GHz at band 15, fine 512, with the gains the trim gives this DCO
  flebo_ctrl #(
    .RESET_COARSE (5'd15),
    .RESET_FINE   (10'd512),
    .RESET_KP     (6'd14),
    .RESET_KI     (10'd108),
    .RESET_N      (5'd16),
    .RESET_RUN    (1'b1)
  ) dut (
    .clk_ref      (clk_ref),
    .rst_n        (rst_n),
    .clk_tap      (clk_tap),
    .j            (j),
    .up           (up),
    .reg_write    (1'b0),
    .reg_addr     (4'h0),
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

  // DCO, DIVIDER AND DETECTOR
  // The same behavioural models as the closed-loop testbench.
  real base = 4.0e9 / (1.04 ** 15);
  real code_now;

  always @(ct, fc, dith, pp, dco_en) begin
    code_now       = 8.0 * ($countones(fc) + dith) + 0.25 * $countones(pp);
    frequency_bits = $realtobits(dco_en ? base * (1.04 ** $countones(ct))
                                          * (1.0 + 0.072 * (code_now - 512.0) / 1024.0) : 0.0);
  end

  dco_model dco (
    .frequency_bits (frequency_bits),
    .clock          (dco_clock),
    .j              (j),
    .clk_tap        (clk_tap)
  );

  int   divider_count = 0;
  logic fb            = 1'b0;
  real  last_fb_edge  = 0.0;

  always @(posedge dco_clock) begin
    if (restart) begin
      divider_count <= 0;
      fb            <= 1'b0;
    end else begin
      divider_count <= (divider_count + 1) % 16;
      fb            <= ((divider_count + 1) % 16) < 8;
    end
  end

  always @(posedge fb) last_fb_edge = $realtime;

  logic sampled = 1'b0;
  always @(posedge clk_ref) sampled <= !fb;
  always @(negedge clk_ref) up <= sampled;

  // HELPERS
  task automatic check(input string name, input int got, input int want);
    if (got == want) begin
      $display("PASS %s: %0d", name, got);
    end else begin
      $display("FAIL %s: %0d, expected %0d", name, got, want);
      failures++;
    end
  endtask

  real first_ref_edge;
  real edge_error;
  real worst_late;
  int  unlocked_cycles;
  int  codes_moved;

  initial begin
    // PRE-ROLL
    // 40 ns of open loop with no reference, as in the loop deck.
    #0.005 rst_n = 1'b0;
    #0.025 rst_n = 1'b1;
    #40;
    check("pre-roll: codes at the preset", int'($countones(ct) == 15 && 8 * $countones(fc) == 512), 1);
    check("pre-roll: divider released", int'(restart), 0);
    check("pre-roll: no_reference", int'(no_reference), 1);
    check("pre-roll: gate closed", int'(en_gate), 0);

    // REFERENCE
    // The first reference edge leads a feedback edge by 20 ps.
    @(posedge fb);
    #(4.0 - 0.020);
    first_ref_edge = $realtime;
    fork
      forever begin
        clk_ref = 1'b1;
        #2;
        clk_ref = 1'b0;
        #2;
      end
    join_none

    // LOOP
    // Lock is raised as soon as the watchdog has seen the reference, and the
    // loop then removes the 20 ps and holds the phase without a relock.
    repeat (8) @(negedge clk_ref);
    check("lock raised within 8 reference cycles", int'(locked), 1);
    check("no_reference cleared", int'(no_reference), 0);
    codes_moved     = 0;
    unlocked_cycles = 0;
    worst_late      = 0.0;
    repeat (72) begin
      @(negedge clk_ref);
      if (!locked) unlocked_cycles++;
      if (8 * $countones(fc) != 512 || $countones(pp) != 0) codes_moved = 1;
    end
    check("loop running", codes_moved, 1);
    check("lock held", unlocked_cycles, 0);
    check("gate open", int'(en_gate), 1);
    check("no restart in the run", int'(restart), 0);
    repeat (20) begin
      @(posedge fb);
      edge_error = last_fb_edge - (first_ref_edge + 4.0 * $rtoi((last_fb_edge - first_ref_edge) / 4.0 + 0.5));
      if (edge_error > worst_late) worst_late = edge_error;
      if (-edge_error > worst_late) worst_late = -edge_error;
    end
    if (worst_late < 0.004)
      $display("PASS phase held within %0.2f ps after 80 cycles", worst_late * 1000.0);
    else begin
      $display("FAIL phase error %0.2f ps after 80 cycles", worst_late * 1000.0);
      failures++;
    end

    if (failures == 0) begin
      $display("tb_preset: all checks passed");
      $finish;
    end else begin
      $fatal(1, "tb_preset: %0d checks failed", failures);
    end
  end

endmodule
