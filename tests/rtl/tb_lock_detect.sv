// Testbench for the lock and loss-of-lock detector.
module tb_lock_detect;
  timeunit 1ns;
  timeprecision 1ps;

  logic        clk_ref    = 1'b0;
  logic        rst_n      = 1'b1;
  logic        enable     = 1'b0;
  logic        up         = 1'b0;
  logic [4:0]  ndiv       = 5'd13;
  logic        count_done = 1'b0;
  logic [11:0] count      = '0;
  logic        count_start, window_end, balanced, one_sided, locked, lost;
  logic [6:0]  count_window;
  int          failures   = 0;
  int          error      = 0;     // output cycles added to each window
  int          pattern    = 0;     // 0 alternating, 1 all up, 2 all down
  int          balanced_pulses;
  int          one_sided_pulses;
  int          window_ends;
  int          lost_pulses;

  lock_detect dut (
    .clk_ref      (clk_ref),
    .rst_n        (rst_n),
    .enable       (enable),
    .up           (up),
    .ndiv         (ndiv),
    .count_done   (count_done),
    .count        (count),
    .count_start  (count_start),
    .count_window (count_window),
    .window_end   (window_end),
    .balanced     (balanced),
    .one_sided    (one_sided),
    .locked       (locked),
    .lost         (lost)
  );

  always #2 clk_ref = !clk_ref;

  // DECISIONS AND COUNTER
  always @(negedge clk_ref)
    up <= (pattern == 1) ? 1'b1 : (pattern == 2) ? 1'b0 : !up;

  initial begin
    forever begin
      @(posedge clk_ref);
      if (count_start) begin
        repeat (int'(count_window)) @(posedge clk_ref);
        #0.1;
        count      = 12'(32 * int'(ndiv) + error);
        count_done = 1'b1;
        @(posedge clk_ref);
        #0.1;
        count_done = 1'b0;
      end
    end
  end

  always @(posedge clk_ref) begin
    if (balanced) balanced_pulses++;
    if (one_sided) one_sided_pulses++;
    if (window_end) window_ends++;
    if (lost) lost_pulses++;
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

  task automatic cycles(input int count_of);
    repeat (count_of) @(negedge clk_ref);
  endtask

  task automatic restart_detector();
    enable = 1'b0;
    cycles(40);
    enable = 1'b1;
    balanced_pulses  = 0;
    one_sided_pulses = 0;
    window_ends      = 0;
    lost_pulses      = 0;
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #1 rst_n = 1'b1;
    cycles(2);

    // LOCK
    // Two good windows and a balanced decision stream.
    check("window of 32 cycles", int'(count_window), 0);
    restart_detector();
    #0.1 check("window requested", int'(count_window), 32);
    cycles(60);
    check("not locked after one window", int'(locked), 0);
    cycles(40);
    check("locked after two windows", int'(locked), 1);
    check("balanced windows", int'(balanced_pulses >= 5), 1);

    // ONE FAR WINDOW IS NOT A LOSS
    error = 6;
    cycles(34);
    error = 0;
    cycles(60);
    check("one far window keeps lock", int'(locked), 1);
    check("no loss pulse", lost_pulses, 0);

    // LOSS BY FREQUENCY
    error = -5;
    cycles(100);
    check("two far windows drop lock", int'(locked), 0);
    check("one loss pulse", lost_pulses, 1);
    error = 0;

    // NO LOCK OFF FREQUENCY
    restart_detector();
    error = 2;
    cycles(200);
    check("no lock two cycles off", int'(locked), 0);
    error = 1;
    cycles(100);
    check("lock one cycle off", int'(locked), 1);
    error = 0;

    // NO LOCK ONE-SIDED
    restart_detector();
    pattern = 1;
    cycles(200);
    check("no lock while all decisions are up", int'(locked), 0);
    check("no balanced window while all up", balanced_pulses, 0);
    check("a window end every 16 cycles", window_ends, 12);
    check("a one-sided pulse for every window", int'(one_sided_pulses >= 11 && one_sided_pulses <= 13), 1);

    // LOSS BY A ONE-SIDED RUN
    pattern = 0;
    cycles(100);
    check("locked again", int'(locked), 1);
    // Windows of 16 run from the enable, so 240 cycles hold at most 15
    // whole one-sided windows and 272 cycles at least 16.
    pattern = 2;
    cycles(240);
    check("240 one-sided cycles keep lock", int'(locked), 1);
    cycles(32);
    check("272 one-sided cycles drop lock", int'(locked), 0);
    check("loss pulse from a one-sided run", lost_pulses, 1);

    // ONE-SIDED RUNS OF BOTH SIGNS
    // 160 cycles late and then 160 early hold at most ten windows of each
    // sign, which is a swing through zero phase and no loss.
    pattern = 0;
    restart_detector();
    cycles(100);
    check("locked before the swing", int'(locked), 1);
    pattern = 1;
    cycles(160);
    pattern = 2;
    cycles(160);
    check("runs of both signs keep lock", int'(locked), 1);
    check("no loss pulse from runs of both signs", lost_pulses, 0);
    cycles(112);
    check("the second sign's run alone drops lock", int'(locked), 0);

    // DISABLE
    pattern = 0;
    restart_detector();
    cycles(100);
    enable = 1'b0;
    cycles(1);
    check("disable clears lock", int'(locked), 0);
    #0.1 check("no window while disabled", int'(count_window), 0);

    if (failures == 0) begin
      $display("tb_lock_detect: all checks passed");
      $finish;
    end else begin
      $fatal(1, "tb_lock_detect: %0d checks failed", failures);
    end
  end

endmodule
