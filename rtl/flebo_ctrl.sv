// Top of the FLEBO loop logic.
module flebo_ctrl #(
  parameter logic [4:0] RESET_COARSE = 5'd16,
  parameter logic [9:0] RESET_FINE   = 10'd512,
  parameter logic [5:0] RESET_KP     = 6'd16,     // 0.5 MHz step at 250 kHz a fine LSB
  parameter logic [9:0] RESET_KI     = 10'd124,   // zero at 1.2 MHz with RESET_KP
  parameter logic [4:0] RESET_N      = 5'd16,
  parameter logic       RESET_RUN    = 1'b0       // track from the reset codes, no calibration
) (
  input  logic        clk_ref,      // 250 MHz reference
  input  logic        rst_n,        // asynchronous reset, active low
  input  logic        clk_tap,      // j3 of the divide-by-8 tap
  input  logic [3:0]  j,            // Johnson state, for the frequency counter
  input  logic        up,           // bang-bang detector decision, retimed
  input  logic        reg_write,    // register port, reference domain
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic        bias_en,
  output logic        dco_en,
  output logic [30:0] ct,           // coarse band, thermometer
  output logic [126:0] fc,          // fine[9:3], thermometer of 8-LSB cells
  output logic        dith,         // one more cell, dithered by fine[2:0]
  output logic [31:0] pp,           // proportional bank
  output logic [3:0]  p,            // divider: N = 2P + S
  output logic        s,
  output logic        restart,      // divider restart
  output logic        en_gate,      // output clock gate enable
  output logic        locked,
  output logic        fail,
  output logic        no_reference
);

  // RESET SYNCHRONISERS
  // Reset is asserted at once and released on the second edge of each clock.
  // The synchroniser flops hold 1 while in reset, so a simulator that starts
  // every flop at 0 (Verilator) still sees the internal reset fall with rst_n.
  logic [1:0] ref_reset_sync;
  logic [1:0] tap_reset_sync;
  logic       ref_rst_n;
  logic       tap_rst_n;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      ref_reset_sync <= '1;
    else
      ref_reset_sync <= {ref_reset_sync[0], 1'b0};
  end

  always_ff @(posedge clk_tap or negedge rst_n) begin
    if (!rst_n)
      tap_reset_sync <= '1;
    else
      tap_reset_sync <= {tap_reset_sync[0], 1'b0};
  end

  assign ref_rst_n = !ref_reset_sync[1];
  assign tap_rst_n = !tap_reset_sync[1];

  // REGISTERS
  logic        power_down, warm, recalibrate, adapt_enable, override_enable;
  logic [4:0]  ndiv;
  logic        ndiv_written;
  logic [12:0] crossover, zero;
  logic [7:0]  sigma_j;
  logic [11:0] adapt_target;
  logic [4:0]  warm_coarse, override_coarse;
  logic [9:0]  warm_fine, override_fine;
  logic [5:0]  warm_kp;
  logic [9:0]  warm_ki;

  logic [3:0]  state_code;
  logic [1:0]  gear;
  logic [4:0]  coarse;
  logic [9:0]  fine;
  logic [5:0]  kp;
  logic [9:0]  ki;
  logic [9:0]  band_step;
  logic        band_step_valid;
  logic [11:0] count;

  regs #(
    .RESET_COARSE (RESET_COARSE),
    .RESET_FINE   (RESET_FINE),
    .RESET_KP     (RESET_KP),
    .RESET_KI     (RESET_KI),
    .RESET_N      (RESET_N)
  ) registers (
    .clk_ref,
    .rst_n (ref_rst_n),
    .reg_write,
    .reg_addr,
    .reg_wdata,
    .reg_rdata,
    .power_down,
    .warm,
    .recalibrate,
    .adapt_enable,
    .override_enable,
    .ndiv,
    .ndiv_written,
    .crossover,
    .zero,
    .sigma_j,
    .adapt_target,
    .warm_coarse,
    .warm_fine,
    .warm_kp,
    .warm_ki,
    .override_coarse,
    .override_fine,
    .locked,
    .fail,
    .no_reference,
    .en_gate,
    .state (state_code),
    .gear,
    .coarse,
    .fine,
    .kp,
    .ki,
    .band_step,
    .band_step_valid,
    .count
  );

  // FREQUENCY COUNTER
  // Only one client counts at a time, and an idle client drives zeros, so
  // the requests are simply ORed.
  logic        count_start, search_count_start, trim_count_start, check_count_start, lock_count_start;
  logic [6:0]  count_window, search_window, trim_window, check_window, lock_window;
  logic        count_done;
  logic        count_busy;

  assign count_start  = search_count_start | trim_count_start | check_count_start | lock_count_start;
  assign count_window = search_window | trim_window | check_window | lock_window;

  freq_count counter (
    .clk_ref,
    .ref_rst_n,
    .clk_tap,
    .tap_rst_n,
    .j,
    .start  (count_start),
    .window (count_window),
    .busy   (count_busy),
    .done   (count_done),
    .count
  );

  // WATCHDOG
  logic freeze;
  logic timeout;
  logic tracking;

  ref_watchdog watchdog (
    .rst_n,
    .clk_ref,
    .ref_rst_n,
    .clk_tap,
    .tap_rst_n,
    .tracking,
    .gate_enabled (en_gate),
    .locked,
    .freeze,
    .no_reference,
    .timeout
  );

  // SEQUENCER
  logic        search_start, trim_start, cancel;
  logic [4:0]  trim_band;
  logic        search_apply, search_done;
  logic [4:0]  search_coarse, search_band;
  logic        trim_apply, trim_done;
  logic [4:0]  trim_coarse;
  logic [9:0]  trim_fine;
  logic [1:0]  trim_result;
  logic [9:0]  first_code;
  logic        load, load_gains, run, handover_enable, adapt, lock_enable;
  logic [1:0]  landing;
  logic [4:0]  load_coarse;
  logic [9:0]  load_fine;
  logic        window_end, balanced, one_sided, lock_found, lock_lost, handover;
  logic        dither_enable, restart_request, power_on, gate_request, gate_open;
  logic        calibration_fail;

  sequencer #(
    .RESET_COARSE (RESET_COARSE),
    .RESET_FINE   (RESET_FINE),
    .RESET_RUN    (RESET_RUN)
  ) control (
    .clk_ref,
    .rst_n         (ref_rst_n),
    .freeze,
    .power_down,
    .recalibrate,
    .warm,
    .ndiv_written,
    .override_enable,
    .adapt_enable,
    .ndiv,
    .warm_coarse,
    .warm_fine,
    .override_coarse,
    .override_fine,
    .search_start,
    .trim_start,
    .cancel,
    .trim_band,
    .search_apply,
    .search_coarse,
    .search_done,
    .search_band,
    .trim_apply,
    .trim_coarse,
    .trim_fine,
    .trim_done,
    .trim_result,
    .first_code,
    .band_step_valid,
    .count_start   (check_count_start),
    .count_window  (check_window),
    .count_done,
    .count,
    .load,
    .load_coarse,
    .load_fine,
    .load_gains,
    .run,
    .gear,
    .landing,
    .handover_enable,
    .adapt,
    .lock_enable,
    .window_end,
    .balanced,
    .one_sided,
    .lock_found,
    .lock_lost,
    .handover,
    .dither_enable,
    .restart       (restart_request),
    .power_on,
    .gate_request,
    .gate_open,
    .tracking,
    .calibration_fail,
    .state_code
  );

  // BAND SEARCH
  logic search_busy;

  band_search search (
    .clk_ref,
    .rst_n        (ref_rst_n),
    .start        (search_start),
    .cancel,
    .ndiv,
    .count_done,
    .count,
    .count_start  (search_count_start),
    .count_window (search_window),
    .apply        (search_apply),
    .coarse       (search_coarse),
    .busy         (search_busy),
    .done         (search_done),
    .band         (search_band)
  );

  // GAIN TRIM
  logic trim_busy;

  gain_trim #(
    .RESET_KP (RESET_KP),
    .RESET_KI (RESET_KI)
  ) trim (
    .clk_ref,
    .rst_n            (ref_rst_n),
    .start            (trim_start),
    .cancel,
    .band             (trim_band),
    .ndiv,
    .target_crossover (crossover),
    .target_zero      (zero),
    .sigma_j,
    .count_done,
    .count,
    .count_start      (trim_count_start),
    .count_window     (trim_window),
    .apply            (trim_apply),
    .coarse           (trim_coarse),
    .fine             (trim_fine),
    .busy             (trim_busy),
    .done             (trim_done),
    .result           (trim_result),
    .first_code,
    .band_step,
    .band_step_valid,
    .load_gains,
    .load_kp          (warm_kp),
    .load_ki          (warm_ki),
    .adapt,
    .up,
    .adapt_target,
    .kp,
    .ki
  );

  // LOCK DETECTOR
  lock_detect lock (
    .clk_ref,
    .rst_n        (ref_rst_n),
    .enable       (lock_enable),
    .up,
    .ndiv,
    .count_done,
    .count,
    .count_start  (lock_count_start),
    .count_window (lock_window),
    .window_end,
    .balanced,
    .one_sided,
    .locked       (lock_found),
    .lost         (lock_lost)
  );

  // LOOP FILTER AND DITHER
  pi_filter #(
    .RESET_COARSE (RESET_COARSE),
    .RESET_FINE   (RESET_FINE)
  ) filter (
    .clk_ref,
    .rst_n       (ref_rst_n),
    .hold        (freeze),
    .run,
    .load,
    .load_coarse,
    .load_fine,
    .up,
    .gear,
    .landing,
    .kp,
    .ki,
    .handover_enable,
    .band_step,
    .handover,
    .coarse,
    .fine,
    .ct,
    .fc,
    .pp
  );

  dsm dither (
    .clk_tap,
    .rst_n    (tap_rst_n),
    .enable   (dither_enable),
    .fine_low (fine[2:0]),
    .dith
  );

  // OUTPUT GATE
  out_gate gate (
    .clk_ref,
    .ref_rst_n,
    .clk_tap,
    .tap_rst_n,
    .open_request (gate_request),
    .en_gate,
    .gate_open
  );

  // DIVIDER, ENABLES AND FLAGS
  // The divider's Johnson counter can power up in a cycle it never leaves at
  // P = 6 and 8, so restart is also held until the tap clock has released its
  // reset. The tap runs without a reference, so this needs none.
  assign p       = ndiv[4:1];
  assign s       = ndiv[0];
  assign restart = !tap_rst_n || restart_request;
  assign bias_en = power_on;
  assign dco_en  = power_on;
  assign fail    = calibration_fail || timeout;

  // LINT SINK
  logic unused;
  assign unused = count_busy ^ search_busy ^ trim_busy;

endmodule
