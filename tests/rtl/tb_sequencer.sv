// Testbench for the start-up, calibration and relock sequence, with its neighbours played by the bench.
module tb_sequencer;
  timeunit 1ns;
  timeprecision 1ps;

  localparam int SETTLE = 0, CLOSE = 1, SEARCH = 2, TRIM = 3, CHECK = 4, RESTART = 5, ACQUIRE = 6,
                 LOCKING = 7, TRACK = 8, HOLD = 9, FAIL = 10, OVERRIDE = 11, PRESET = 12, WARM = 13,
                 POWER_DOWN = 14;

  logic        clk_ref         = 1'b0;
  logic        rst_n           = 1'b1;
  logic        freeze          = 1'b0;
  logic        power_down      = 1'b0;
  logic        recalibrate     = 1'b0;
  logic        warm            = 1'b0;
  logic        ndiv_written    = 1'b0;
  logic        override_enable = 1'b0;
  logic        search_apply    = 1'b0;
  logic        search_done     = 1'b0;
  logic [4:0]  search_band     = '0;
  logic        trim_apply      = 1'b0;
  logic        trim_done       = 1'b0;
  logic [1:0]  trim_result     = '0;
  logic [9:0]  first_code      = '0;
  logic        count_done      = 1'b0;
  logic [11:0] count           = '0;
  logic        window_end      = 1'b0;
  logic        balanced        = 1'b0;
  logic        one_sided       = 1'b0;
  logic        lock_found      = 1'b0;
  logic        lock_lost       = 1'b0;
  logic        handover        = 1'b0;
  logic        gate_open       = 1'b0;

  logic        search_start, trim_start, cancel, count_start, load, load_gains, run, handover_enable;
  logic        adapt, lock_enable, dither_enable, restart, power_on, gate_request, locked, calibration_fail;
  logic        preset_locked, preset_run, preset_dither;
  logic [4:0]  trim_band, load_coarse;
  logic [9:0]  load_fine;
  logic [6:0]  count_window;
  logic [1:0]  gear;
  logic [1:0]  landing;
  logic [3:0]  state, preset_state;
  int          failures        = 0;
  int          search_starts, trim_starts, restart_cycles;

  sequencer #(
    .RESET_COARSE (5'd16),
    .RESET_FINE   (10'd512)
  ) dut (
    .clk_ref, .rst_n, .freeze, .power_down, .recalibrate, .warm, .ndiv_written, .override_enable,
    .adapt_enable    (1'b1),
    .ndiv            (5'd12),
    .warm_coarse     (5'd9),
    .warm_fine       (10'd333),
    .override_coarse (5'd4),
    .override_fine   (10'd44),
    .search_start, .trim_start, .cancel, .trim_band, .search_apply,
    .search_coarse   (5'd24),
    .search_done, .search_band, .trim_apply,
    .trim_coarse     (5'd7),
    .trim_fine       (10'd128),
    .trim_done, .trim_result, .first_code,
    .band_step_valid (1'b1),
    .count_start, .count_window, .count_done, .count, .load, .load_coarse, .load_fine, .load_gains,
    .run, .gear, .landing, .handover_enable, .adapt, .lock_enable, .window_end, .balanced, .one_sided,
    .lock_found, .lock_lost, .handover, .dither_enable, .restart, .power_on, .gate_request, .gate_open,
    .tracking (locked),
    .calibration_fail,
    .state_code      (state)
  );

  // The preset instance starts in tracking from its reset codes.
  sequencer #(
    .RESET_RUN (1'b1)
  ) preset (
    .clk_ref, .rst_n, .freeze,
    .power_down (1'b0), .recalibrate (1'b0), .warm (1'b0), .ndiv_written (1'b0),
    .override_enable (1'b0), .adapt_enable (1'b1), .ndiv (5'd16), .warm_coarse ('0), .warm_fine ('0),
    .override_coarse ('0), .override_fine ('0),
    .search_start (), .trim_start (), .cancel (), .trim_band (),
    .search_apply (1'b0), .search_coarse ('0), .search_done (1'b0), .search_band ('0),
    .trim_apply (1'b0), .trim_coarse ('0), .trim_fine ('0), .trim_done (1'b0), .trim_result ('0),
    .first_code ('0), .band_step_valid (1'b0),
    .count_start (), .count_window (), .count_done (1'b0), .count ('0),
    .load (), .load_coarse (), .load_fine (), .load_gains (), .run (preset_run), .gear (), .landing (),
    .handover_enable (), .adapt (), .lock_enable (), .window_end (1'b0), .balanced (1'b0), .one_sided (1'b0),
    .lock_found (1'b0), .lock_lost (1'b0), .handover (1'b0), .dither_enable (preset_dither), .restart (),
    .power_on (), .gate_request (), .gate_open (1'b0), .tracking (preset_locked),
    .calibration_fail (), .state_code (preset_state)
  );

  always #2 clk_ref = !clk_ref;

  // The gate answers 4 cycles after its request, as through the tap domain.
  // Pulses are counted on the falling edge, so a count is read a cycle later.
  logic [3:0] gate_delay = '0;
  always @(posedge clk_ref) begin
    gate_delay <= {gate_delay[2:0], gate_request};
    gate_open  <= gate_delay[3];
  end

  always @(negedge clk_ref) begin
    if (search_start) search_starts++;
    if (trim_start) trim_starts++;
    if (restart) restart_cycles++;
  end

  // DITHER BY STATE
  // Cycles with the dither on and off in each state, counted once the state
  // has held for a cycle, because the enable is registered.
  int         dither_on[16];
  int         dither_off[16];
  logic [3:0] state_before = 4'hf;

  always @(negedge clk_ref) begin
    if (rst_n && state == state_before) begin
      if (dither_enable)
        dither_on[state]++;
      else
        dither_off[state]++;
    end
    state_before <= rst_n ? state : 4'hf;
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

  // One-cycle pulses on the named inputs
  task automatic pulse_search_apply(); search_apply = 1'b1; cycles(1); search_apply = 1'b0; endtask
  task automatic pulse_search_done();  search_done  = 1'b1; cycles(1); search_done  = 1'b0; endtask
  task automatic pulse_trim_done();    trim_done    = 1'b1; cycles(1); trim_done    = 1'b0; endtask
  task automatic pulse_count_done();   count_done   = 1'b1; cycles(1); count_done   = 1'b0; endtask
  task automatic pulse_lock_found();   lock_found   = 1'b1; cycles(1); lock_found   = 1'b0; endtask
  task automatic pulse_lock_lost();    lock_lost    = 1'b1; cycles(1); lock_lost    = 1'b0; endtask
  task automatic pulse_handover();     handover     = 1'b1; cycles(1); handover     = 1'b0; endtask
  task automatic pulse_recalibrate();  recalibrate  = 1'b1; cycles(1); recalibrate  = 1'b0; endtask
  task automatic pulse_warm();         warm         = 1'b1; cycles(1); warm         = 1'b0; endtask
  task automatic pulse_ndiv_written(); ndiv_written = 1'b1; cycles(1); ndiv_written = 1'b0; endtask

  // Waits for a state for at most a number of cycles.
  task automatic expect_state(input string name, input int want, input int limit);
    int waited;
    waited = 0;
    while (int'(state) != want && waited < limit) begin
      cycles(1);
      waited++;
    end
    check({name, ": state"}, int'(state), want);
  endtask

  task automatic finish_trim(input int result, input int code);
    trim_result = result[1:0];
    first_code  = code[9:0];
    pulse_trim_done();
  endtask

  task automatic window(input logic is_balanced, input logic is_one_sided);
    window_end = 1'b1;
    balanced   = is_balanced;
    one_sided  = is_one_sided;
    cycles(1);
    window_end = 1'b0;
    balanced   = 1'b0;
    one_sided  = 1'b0;
    cycles(15);
  endtask

  task automatic answer_check(input int got);
    @(posedge count_start);
    cycles(33);
    count = got[11:0];
    pulse_count_done();
  endtask

  task automatic reach_track();
    expect_state("restart", RESTART, 40);
    expect_state("acquisition", ACQUIRE, 4);
    repeat (6) window(1'b1, 1'b0);
    expect_state("locking", LOCKING, 2);
    pulse_lock_found();
    expect_state("tracking", TRACK, 2);
  endtask

  initial begin
    // RESET AND SETTLE
    #1 rst_n = 1'b0;
    freeze = 1'b1;
    #1;
    check("reset: settle", int'(state), SETTLE);
    check("reset: gate closed", int'(gate_request), 0);
    check("reset: power on", int'(power_on), 1);
    check("preset reset: waits", int'(preset_state), PRESET);
    #1 rst_n = 1'b1;
    cycles(40);
    check("settle waits for the reference", int'(state), SETTLE);
    check("preset waits for the reference", int'(preset_state), PRESET);
    check("preset loop held", int'(preset_run), 0);
    check("preset dither on without a reference edge", int'(preset_dither), 1);
    freeze = 1'b0;
    cycles(2);
    check("preset tracks at once", int'(preset_state), TRACK);
    cycles(1);
    check("preset raises lock", int'(preset_locked), 1);
    expect_state("settle done", SEARCH, 40);
    cycles(1);
    check("one search start", search_starts, 1);

    // SEARCH AND TRIM
    pulse_search_apply();
    check("search codes loaded", int'(load && load_coarse == 5'd24 && load_fine == 10'd512), 1);
    search_band = 5'd7;
    pulse_search_done();
    expect_state("trim", TRIM, 2);
    check("trim band", int'(trim_band), 7);
    finish_trim(1, 0);
    cycles(2);
    check("target below: one band down", int'(trim_band), 6);
    check("trim again", trim_starts, 2);
    finish_trim(2, 1023);
    expect_state("second attempt", SEARCH, 3);
    pulse_search_done();
    expect_state("trim", TRIM, 2);
    finish_trim(3, 0);
    expect_state("calibration cannot succeed", FAIL, 3);
    check("codes parked", int'(load_coarse == 5'd16 && load_fine == 10'd512), 1);
    cycles(2);
    check("fail status", int'(calibration_fail), 1);
    cycles(100);
    check("no lock in fail", int'(locked), 0);
    check("gate closed in fail", int'(gate_request), 0);

    // CALIBRATION THAT SUCCEEDS
    pulse_recalibrate();
    expect_state("recalibrate", SEARCH, 20);
    search_band = 5'd20;
    pulse_search_done();
    expect_state("trim", TRIM, 2);
    restart_cycles = 0;
    finish_trim(0, 612);
    check("first code loaded", int'(load && load_coarse == 5'd20 && load_fine == 10'd612), 1);
    expect_state("restart", RESTART, 2);
    expect_state("acquisition", ACQUIRE, 4);
    cycles(2);
    check("restart two cycles", restart_cycles, 2);
    check("acquisition in gear 3", int'(gear), 3);
    check("loop runs with the dither on", int'(run && dither_enable), 1);

    // GEARS
    window(1'b1, 1'b0);
    check("one balanced window keeps gear 3", int'(gear), 3);
    window(1'b1, 1'b0);
    check("two balanced windows: gear 2", int'(gear), 2);
    window(1'b0, 1'b1);
    window(1'b0, 1'b1);
    check("two one-sided windows keep gear 2", int'(gear), 2);
    window(1'b0, 1'b1);
    check("three one-sided windows: gear 3", int'(gear), 3);
    window(1'b1, 1'b0);
    window(1'b0, 1'b0);
    window(1'b1, 1'b0);
    check("balanced windows apart do not count", int'(gear), 3);
    repeat (5) window(1'b1, 1'b0);
    check("gear 0", int'(gear), 0);
    expect_state("locking", LOCKING, 1);
    repeat (3) window(1'b0, 1'b1);
    expect_state("one-sided in locking: back to acquisition", ACQUIRE, 1);
    repeat (2) window(1'b1, 1'b0);
    expect_state("locking again", LOCKING, 1);
    check("gate closed before lock", int'(gate_request), 0);
    pulse_lock_found();
    expect_state("tracking", TRACK, 2);
    cycles(1);
    check("gate opens in tracking", int'(gate_request), 1);
    check("lock flag", int'(locked), 1);
    check("adaptation in gear 0", int'(adapt), 1);
    check("handover enabled", int'(handover_enable), 1);
    repeat (4) window(1'b0, 1'b1);
    check("no gear up in tracking", int'(gear), 0);

    // HANDOVER
    // Each pair of landing gains holds for 64 cycles and two balanced
    // windows, the first of them after the handover, and gear 2 follows.
    check("no landing before a handover", int'(landing), 0);
    pulse_handover();
    cycles(1);
    check("handover: first landing gains", int'(landing), 2);
    check("handover: gear 2", int'(gear), 2);
    check("no adaptation while landing", int'(adapt), 0);
    repeat (4) window(1'b1, 1'b0);
    check("first landing gains hold 64 cycles", int'(landing), 2);
    window(1'b1, 1'b0);
    check("second landing gains", int'(landing), 1);
    repeat (4) window(1'b1, 1'b0);
    window(1'b0, 1'b1);
    window(1'b1, 1'b0);
    check("a one-sided window restarts the count", int'(landing), 1);
    window(1'b1, 1'b0);
    check("landing over", int'(landing), 0);
    check("gear 2 after landing", int'(gear), 2);
    repeat (4) window(1'b1, 1'b0);
    check("back to gear 0", int'(gear), 0);

    // LOSS WHILE LANDING
    pulse_handover();
    cycles(1);
    check("second handover lands", int'(landing), 2);
    pulse_lock_lost();
    check("landing ends with tracking", int'(landing), 0);
    fork
      answer_check(32 * 12);
      expect_state("relock after a loss while landing", CHECK, 20);
    join
    reach_track();
    check("tracking again without landing", int'(landing), 0);

    // REFERENCE LOSS AND RETURN
    freeze = 1'b1;
    cycles(2);
    check("hold", int'(state), HOLD);
    check("gate stays open in the hold", int'(gate_request), 1);
    check("no lock without reference", int'(locked), 0);
    freeze = 1'b0;
    expect_state("return closes the gate", CLOSE, 2);
    cycles(2);
    check("gate request down", int'(gate_request), 0);
    fork
      answer_check(32 * 12 + 3);
      expect_state("frequency check", CHECK, 20);
    join
    reach_track();

    // FREQUENCY CHECK FAILS
    pulse_ndiv_written();
    expect_state("write of N closes the gate", CLOSE, 2);
    fork
      answer_check(32 * 12 + 4);
      expect_state("frequency check", CHECK, 20);
    join
    expect_state("check fails: band search", SEARCH, 3);
    search_band = 5'd12;
    pulse_search_done();
    expect_state("trim", TRIM, 2);
    finish_trim(0, 500);
    reach_track();

    // LOSS OF LOCK
    pulse_lock_lost();
    expect_state("loss closes the gate", CLOSE, 2);
    fork
      answer_check(32 * 12);
      expect_state("frequency check", CHECK, 20);
    join
    reach_track();

    // WARM START
    pulse_warm();
    expect_state("warm start", WARM, 20);
    check("warm codes and gains loaded", int'(load && load_gains && load_coarse == 5'd9 && load_fine == 10'd333), 1);
    fork
      answer_check(32 * 12 - 1);
      expect_state("frequency check", CHECK, 10);
    join
    reach_track();

    // ACQUISITION TIMEOUT
    pulse_lock_lost();
    fork
      answer_check(32 * 12);
      expect_state("frequency check", CHECK, 20);
    join
    expect_state("acquisition", ACQUIRE, 10);
    cycles(1030);
    check("acquisition timeout: band search", int'(state), SEARCH);

    // OVERRIDE
    override_enable = 1'b1;
    expect_state("override", OVERRIDE, 20);
    cycles(1);
    check("override codes", int'(load && load_coarse == 5'd4 && load_fine == 10'd44), 1);
    check("gate closed in override", int'(gate_request), 0);
    override_enable = 1'b0;
    expect_state("override off: search", SEARCH, 20);

    // POWER DOWN
    power_down = 1'b1;
    expect_state("power down", POWER_DOWN, 20);
    cycles(1);
    check("bias and DCO off", int'(power_on), 0);
    power_down = 1'b0;
    expect_state("power up settles", SETTLE, 2);
    cycles(1);
    check("bias and DCO on", int'(power_on), 1);
    expect_state("then searches", SEARCH, 50);

    // REFERENCE LOST IN A SEARCH
    // The search window is cancelled, and the search starts again from the
    // top once the reference is back.
    cycles(2);
    search_starts = 0;
    freeze = 1'b1;
    cycles(2);
    check("hold from a search", int'(state), HOLD);
    check("search cancelled", int'(cancel), 1);
    check("gate closed in a hold from a search", int'(gate_request), 0);
    freeze = 1'b0;
    expect_state("search again after the return", SEARCH, 20);
    cycles(1);
    check("a new search start", search_starts, 1);

    // DITHER
    // Every code that is not a whole cell needs the dither, so it only stops
    // for the calibration's trial codes and in power-down.
    check("dither off in the band search", dither_on[SEARCH], 0);
    check("dither off in the gain trim", dither_on[TRIM], 0);
    check("dither off in power-down", dither_on[POWER_DOWN], 0);
    check("states with the dither off were visited", int'(dither_off[SEARCH] > 0 && dither_off[TRIM] > 0
                                                           && dither_off[POWER_DOWN] > 0), 1);
    foreach (dither_off[code]) begin
      if (code != SEARCH && code != TRIM && code != POWER_DOWN && dither_on[code] + dither_off[code] > 0)
        check($sformatf("dither on in state %0d", code), dither_off[code], 0);
    end
    check("dither on in the check, hold, override and tracking",
          int'(dither_on[CHECK] > 0 && dither_on[HOLD] > 0 && dither_on[OVERRIDE] > 0 && dither_on[TRACK] > 0), 1);

    if (failures == 0) begin
      $display("tb_sequencer: all checks passed");
      $finish;
    end else begin
      $fatal(1, "tb_sequencer: %0d checks failed", failures);
    end
  end

endmodule
