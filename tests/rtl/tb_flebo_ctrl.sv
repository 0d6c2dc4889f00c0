// Closed-loop testbench of the loop logic around a behavioural DCO, divider and detector.
module tb_flebo_ctrl;
  timeunit 1ns;
  timeprecision 1ps;

  localparam real FREF = 250.0e6;

  // ADDRESSES
  localparam int CTRL         = 0;
  localparam int NDIV         = 1;
  localparam int WARM_COARSE  = 6;
  localparam int WARM_FINE    = 7;
  localparam int WARM_GAINS   = 8;
  localparam int STATUS       = 10;
  localparam int CODES        = 11;
  localparam int GAINS        = 12;

  // STATES
  localparam int SEARCH  = 2;
  localparam int TRIM    = 3;
  localparam int CHECK   = 4;
  localparam int RESTART = 5;
  localparam int ACQUIRE = 6;
  localparam int LOCKING = 7;
  localparam int TRACK   = 8;
  localparam int HOLD    = 9;

  logic        clk_ref     = 1'b0;
  logic        ref_running = 1'b1;
  logic        rst_n       = 1'b1;
  logic        up          = 1'b0;
  logic        reg_write   = 1'b0;
  logic [3:0]  reg_addr    = '0;
  logic [15:0] reg_wdata   = '0;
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

  // DEVICE UNDER TEST
  flebo_ctrl #(
    .RESET_COARSE (5'd16),
    .RESET_FINE   (10'd512),
    .RESET_KP     (6'd16),
    .RESET_KI     (10'd124),
    .RESET_N      (5'd16),
    .RESET_RUN    (1'b0)
  ) dut (
    .clk_ref      (clk_ref),
    .rst_n        (rst_n),
    .clk_tap      (clk_tap),
    .j            (j),
    .up           (up),
    .reg_write    (reg_write),
    .reg_addr     (reg_addr),
    .reg_wdata    (reg_wdata),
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

  // REFERENCE
  real last_ref_edge = 0.0;

  initial begin
    forever begin
      #2;
      if (ref_running || clk_ref) begin
        clk_ref = !clk_ref;
        if (clk_ref)
          last_ref_edge = $realtime;
      end
    end
  end

  // DCO
  // Bands 4 % apart, a fine range of 1.8 band steps with a slight bow, cells
  // of 8 fine LSB for fc and dith and a quarter LSB for each proportional
  // cell. drift scales the whole curve, as temperature would.
  real base  = 4.0e9 / (1.04 ** 15);
  real drift = 1.0;

  function automatic real dco_frequency(input real band_code, input real fine_code);
    real x;
    x = (fine_code - 512.0) / 1024.0;
    return drift * base * (1.04 ** band_code) * (1.0 + 0.072 * x + 0.004 * x * x);
  endfunction

  real code_now;
  real frequency_now;

  always @(ct, fc, dith, pp, dco_en, base, drift) begin
    code_now      = 8.0 * ($countones(fc) + dith) + 0.25 * $countones(pp);
    frequency_now = dco_en ? dco_frequency($countones(ct), code_now) : 0.0;
    frequency_bits = $realtobits(frequency_now);
  end

  dco_model dco (
    .frequency_bits (frequency_bits),
    .clock          (dco_clock),
    .j              (j),
    .clk_tap        (clk_tap)
  );

  // DIVIDER
  // fb rises N output cycles after restart falls, and every N cycles on.
  int   divider_count = 0;
  logic fb            = 1'b0;

  always @(posedge dco_clock) begin
    if (restart) begin
      divider_count <= 0;
      fb            <= 1'b0;
    end else begin
      divider_count <= (divider_count + 1) % (2 * int'(p) + int'(s));
      fb            <= ((divider_count + 1) % (2 * int'(p) + int'(s))) < int'(p);
    end
  end

  // DETECTOR
  // Sampled on the rising reference edge, retimed on the falling edge.
  logic sampled = 1'b0;
  always @(posedge clk_ref) sampled <= !fb;
  always @(negedge clk_ref) up <= sampled;

  // RULES WATCHED THROUGHOUT
  // The gate is closed whenever a search, trim, check or acquisition runs.
  int gate_violations = 0;
  int state_now;
  assign state_now = int'(dut.control.state);
  always @(posedge clk_ref) begin
    if (en_gate && (state_now == SEARCH || state_now == TRIM || state_now == CHECK
                    || state_now == RESTART || state_now == ACQUIRE || state_now == LOCKING))
      gate_violations++;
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

  task automatic write_reg(input int address, input int data);
    @(negedge clk_ref);
    reg_addr  = address[3:0];
    reg_wdata = data[15:0];
    reg_write = 1'b1;
    @(negedge clk_ref);
    reg_write = 1'b0;
  endtask

  task automatic read_reg(input int address, output int value);
    reg_addr = address[3:0];
    #0.1;
    value = int'(reg_rdata);
  endtask

  // Output bits that are X or Z. Each bit is tested on its own, because
  // Icarus 13 gave $isunknown of 1 on a wide concatenation of known bits.
  function automatic int unknown_outputs();
    logic [218:0] outputs;
    int           count;
    outputs = {reg_rdata, bias_en, dco_en, ct, fc, dith, pp, p, s, restart, en_gate, locked, fail,
               no_reference};
    count = 0;
    for (int bit_index = 0; bit_index < 219; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
        count++;
    return count;
  endfunction

  // Waits for the lock flag and returns the time taken in us, or -1.
  task automatic wait_lock(input real limit_us, output real taken_us);
    real started;
    started  = $realtime;
    taken_us = -1.0;
    while ($realtime - started < limit_us * 1000.0) begin
      @(negedge clk_ref);
      if (locked) begin
        taken_us = ($realtime - started) / 1000.0;
        break;
      end
    end
  endtask

  // Output frequency over a number of reference cycles, from DCO edges.
  task automatic measure_frequency(input int cycles, output real frequency);
    int  edges;
    real started;
    edges   = 0;
    started = $realtime;
    fork
      begin
        forever begin
          @(posedge dco_clock);
          edges++;
        end
      end
      begin
        #(cycles * 4.0);
      end
    join_any
    disable fork;
    frequency = edges / (($realtime - started) * 1e-9);
  endtask

  task automatic check_frequency(input string name, input real want, input real tolerance);
    real frequency;
    measure_frequency(250, frequency);
    if (frequency > want * (1.0 - tolerance) && frequency < want * (1.0 + tolerance))
      $display("PASS %s: %0.4f GHz", name, frequency / 1e9);
    else begin
      $display("FAIL %s: %0.4f GHz, expected %0.4f GHz", name, frequency / 1e9, want / 1e9);
      failures++;
    end
  endtask

  task automatic check_lock(input string name, input real limit_us);
    real taken;
    wait_lock(limit_us, taken);
    if (taken >= 0.0)
      $display("PASS %s: lock after %0.3f us", name, taken);
    else begin
      $display("FAIL %s: no lock within %0.1f us", name, limit_us);
      failures++;
    end
  endtask

  real frequency_locked;
  real frequency_held;
  real missing_edge;
  real periods;
  int  gate_closed_seen;
  int  coarse_before;
  int  codes;
  int  gains;
  int  lock_seen;
  int  gate_seen;
  real started;

  initial begin
    // COLD START AT N = 16
    #0.5 rst_n = 1'b0;
    #0.1 check("no unknown output in reset", unknown_outputs(), 0);
    check("gate closed in reset", int'(en_gate), 0);
    check("bias on in reset", int'(bias_en && dco_en), 1);
    check("restart held in reset", int'(restart), 1);
    check("preset band in reset", int'($countones(ct)), 16);
    #20 rst_n = 1'b1;
    check_lock("cold start at N = 16", 3.0);
    check_frequency("locked at 4.0 GHz", 4.0e9, 0.001);
    repeat (20) @(negedge clk_ref);
    check("gate open with lock", int'(en_gate), 1);
    read_reg(STATUS, codes);
    check("status reads lock", codes & 1, 1);
    read_reg(GAINS, gains);
    $display("trimmed KP %0d, KI %0d", gains & 63, gains >> 6);

    // WRITE OF N
    // N = 10 is far outside the fine range, so the check fails and the
    // loop goes through a new band search.
    write_reg(NDIV, 10);
    gate_closed_seen = 0;
    repeat (20) begin
      @(negedge clk_ref);
      if (!en_gate) gate_closed_seen = 1;
    end
    check("gate closes on a write of N", gate_closed_seen, 1);
    check_lock("relock at N = 10", 3.0);
    check_frequency("locked at 2.5 GHz", 2.5e9, 0.001);

    // REFERENCE LOSS
    // The flag and the frozen codes come within 4 periods of the first
    // missing edge, the gate stays open and the output holds.
    repeat (300) @(negedge clk_ref);
    measure_frequency(250, frequency_locked);
    @(posedge clk_ref);
    #1;
    ref_running = 1'b0;
    missing_edge = last_ref_edge + 4.0;
    fork
      @(posedge no_reference);
      #100;
    join_any
    disable fork;
    #0.01;
    periods = ($realtime - missing_edge) / 4.0;
    if (no_reference && dut.freeze && periods <= 4.0)
      $display("PASS reference loss flagged with frozen codes after %0.2f periods", periods);
    else begin
      $display("FAIL reference loss: flag %0d after %0.2f periods", no_reference, periods);
      failures++;
    end
    coarse_before = $countones(ct);
    measure_frequency(500, frequency_held);
    if (frequency_held > 0.98 * frequency_locked && frequency_held < 1.02 * frequency_locked)
      $display("PASS output held within 2 %%: %0.4f GHz against %0.4f GHz", frequency_held / 1e9, frequency_locked / 1e9);
    else begin
      $display("FAIL output held: %0.4f GHz against %0.4f GHz", frequency_held / 1e9, frequency_locked / 1e9);
      failures++;
    end
    check("gate open through the hold", int'(en_gate), 1);
    check("lock flag down without reference", int'(locked), 0);
    check("coarse frozen", $countones(ct), coarse_before);

    // REFERENCE RETURN
    ref_running = 1'b1;
    gate_closed_seen = 0;
    repeat (20) begin
      @(negedge clk_ref);
      if (!en_gate) gate_closed_seen = 1;
    end
    check("gate closes for the relock", gate_closed_seen, 1);
    check_lock("relock after the reference returns", 3.0);
    check("no_reference clear", int'(no_reference), 0);

    // WARM START
    // The live codes and gains, loaded as a warm start, pass the check and
    // lock without a band search.
    read_reg(CODES, codes);
    read_reg(GAINS, gains);
    write_reg(WARM_COARSE, codes & 31);
    write_reg(WARM_FINE, codes >> 5);
    write_reg(WARM_GAINS, gains);
    write_reg(CTRL, 32'h000a);
    repeat (10) @(negedge clk_ref);
    check_lock("warm start", 1.5);
    check_frequency("locked at 2.5 GHz after the warm start", 2.5e9, 0.001);

    // REFERENCE LOST IN A SEARCH
    // A write of N = 12 starts a band search. The reference stops for 300 ns
    // inside a search window, which would read far too many cycles. The
    // watchdog cancels the window, and the calibration runs again.
    write_reg(NDIV, 12);
    while (state_now != SEARCH) @(negedge clk_ref);
    repeat (30) @(negedge clk_ref);
    ref_running = 1'b0;
    #300;
    ref_running = 1'b1;
    check_lock("relock at N = 12 after an outage in the search", 3.0);
    check_frequency("locked at 3.0 GHz", 3.0e9, 0.001);
    write_reg(NDIV, 10);
    repeat (4) @(negedge clk_ref);
    check("lock drops on a write of N", int'(locked), 0);
    check_lock("relock at N = 10", 3.0);

    // TEMPERATURE DRIFT
    // The curve falls 4 % slowly, so the fine code climbs through its top
    // eighth and the loop must hand over to the next band without a relock.
    coarse_before = $countones(ct);
    for (int step = 0; step < 400; step++) begin
      drift = drift * (1.0 - 0.0001);
      repeat (50) @(negedge clk_ref);
      if (!locked) break;
    end
    check("lock held through the drift", int'(locked), 1);
    check("band handed over upward", int'($countones(ct) > coarse_before), 1);
    check_frequency("still at 2.5 GHz after the drift", 2.5e9, 0.001);

    // DRIFT BACK
    // 8 % the other way crosses at least two band boundaries downward.
    coarse_before = $countones(ct);
    for (int step = 0; step < 800; step++) begin
      drift = drift * (1.0 + 0.0001);
      repeat (50) @(negedge clk_ref);
      if (!locked) break;
    end
    check("lock held through the drift back", int'(locked), 1);
    check("two bands handed over downward", int'($countones(ct) <= coarse_before - 2), 1);
    check_frequency("still at 2.5 GHz after the drift back", 2.5e9, 0.001);

    // ADAPTATION
    // The ring gets random period jitter, so its phase wanders as a random
    // walk that the loop follows. Twice the jitter lowers the detector gain,
    // and with it the bandwidth, so equal consecutive decisions grow more
    // common and KP must climb by eighths, with lock held throughout.
    dco.jitter_fs = 400;
    repeat (4 * 4096) @(negedge clk_ref);
    read_reg(GAINS, gains);
    $display("KP %0d after 4 windows with 0.4 ps of period jitter", gains & 63);
    dco.jitter_fs = 800;
    repeat (6 * 4096) @(negedge clk_ref);
    read_reg(GAINS, codes);
    $display("KP %0d after 6 more windows with 0.8 ps of period jitter", codes & 63);
    check("KP climbs by at least three steps with twice the jitter", int'((codes & 63) >= (gains & 63) + 3), 1);
    check("lock held while adapting", int'(locked), 1);
    dco.jitter_fs = 0;

    // CALIBRATION THAT CANNOT SUCCEED
    // The whole DCO range now lies above 2.5 GHz, as with a header stuck on.
    // The logic must set fail, park the codes at the reset band and never
    // raise lock or open the gate.
    base = 3.0e9;
    write_reg(CTRL, 32'h000c);
    repeat (20) @(negedge clk_ref);
    lock_seen = 0;
    gate_seen = 0;
    started   = $realtime;
    while (!fail && $realtime - started < 6000.0) begin
      @(negedge clk_ref);
      if (locked) lock_seen = 1;
      if (en_gate) gate_seen = 1;
    end
    check("fail status when calibration cannot succeed", int'(fail), 1);
    $display("fail status %0.3f us after the recalibration", ($realtime - started) / 1000.0 + 0.08);
    repeat (500) begin
      @(negedge clk_ref);
      if (locked) lock_seen = 1;
      if (en_gate) gate_seen = 1;
    end
    check("never locked", lock_seen, 0);
    check("gate never opened", gate_seen, 0);
    check("coarse parked at the reset band", $countones(ct), 16);
    check("fine parked at the reset code", 8 * $countones(fc), 512);
    check("fail holds", int'(fail), 1);

    // COLD START WITH JITTER
    base          = 4.0e9 / (1.04 ** 15);
    dco.jitter_fs = 400;
    rst_n = 1'b0;
    #20 rst_n = 1'b1;
    check_lock("cold start at N = 16 with 0.4 ps of period jitter", 3.0);
    check_frequency("locked at 4.0 GHz with jitter", 4.0e9, 0.001);
    dco.jitter_fs = 0;

    // REFERENCE HELD LOW FROM RESET
    // The tap runs from the preset band, so the flags come without any
    // reference edge: no_reference at once and fail from the timeout.
    base        = 4.0e9 / (1.04 ** 15);
    drift       = 1.0;
    ref_running = 1'b0;
    #10 rst_n = 1'b0;
    #20 rst_n = 1'b1;
    #200;
    check("no_reference with no reference from reset", int'(no_reference), 1);
    #9000;
    check("fail from the start-up timeout", int'(fail), 1);
    check("gate closed with no reference", int'(en_gate), 0);
    check("no lock with no reference", int'(locked), 0);
    check("no unknown output with no reference", unknown_outputs(), 0);

    check("gate never open during a search or acquisition", gate_violations, 0);

    if (failures == 0) begin
      $display("tb_flebo_ctrl: all checks passed");
      $finish;
    end else begin
      $fatal(1, "tb_flebo_ctrl: %0d checks failed", failures);
    end
  end

endmodule
