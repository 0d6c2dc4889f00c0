// Band search and first code against a behavioural DCO, with targets near every kind of band edge.
module tb_band_search;
  timeunit 1ns;
  timeprecision 1ps;

  localparam real FREF = 250.0e6;

  logic        clk_ref        = 1'b0;
  logic        rst_n          = 1'b1;
  logic        search_start   = 1'b0;
  logic        trim_start     = 1'b0;
  logic [4:0]  ndiv           = 5'd16;
  logic [4:0]  trim_band      = '0;
  logic [63:0] frequency_bits = $realtobits(3.0e9);
  logic        dco_clock, clk_tap;
  logic [3:0]  j;
  logic [1:0]  ref_sync, tap_sync;
  logic        count_start, count_done, count_busy;
  logic [6:0]  count_window;
  logic [11:0] count;
  logic        search_count_start, trim_count_start;
  logic [6:0]  search_window, trim_window;
  logic        search_apply, search_busy, search_done;
  logic [4:0]  search_coarse, search_band;
  logic        trim_apply, trim_busy, trim_done, band_step_valid;
  logic [4:0]  trim_coarse;
  logic [9:0]  trim_fine, first_code, band_step;
  logic [1:0]  result;
  logic [5:0]  kp;
  logic [9:0]  ki;
  int          failures       = 0;

  // DEVICES UNDER TEST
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

  assign count_start  = search_count_start | trim_count_start;
  assign count_window = search_window | trim_window;

  freq_count counter (
    .clk_ref   (clk_ref),
    .ref_rst_n (ref_sync[1]),
    .clk_tap   (clk_tap),
    .tap_rst_n (tap_sync[1]),
    .j         (j),
    .start     (count_start),
    .window    (count_window),
    .busy      (count_busy),
    .done      (count_done),
    .count     (count)
  );

  band_search search (
    .clk_ref      (clk_ref),
    .rst_n        (ref_sync[1]),
    .start        (search_start),
    .cancel       (1'b0),
    .ndiv         (ndiv),
    .count_done   (count_done),
    .count        (count),
    .count_start  (search_count_start),
    .count_window (search_window),
    .apply        (search_apply),
    .coarse       (search_coarse),
    .busy         (search_busy),
    .done         (search_done),
    .band         (search_band)
  );

  gain_trim trim (
    .clk_ref          (clk_ref),
    .rst_n            (ref_sync[1]),
    .start            (trim_start),
    .cancel           (1'b0),
    .band             (trim_band),
    .ndiv             (ndiv),
    .target_crossover (13'd4000),
    .target_zero      (13'd1200),
    .sigma_j          (8'd64),
    .count_done       (count_done),
    .count            (count),
    .count_start      (trim_count_start),
    .count_window     (trim_window),
    .apply            (trim_apply),
    .coarse           (trim_coarse),
    .fine             (trim_fine),
    .busy             (trim_busy),
    .done             (trim_done),
    .result           (result),
    .first_code       (first_code),
    .band_step        (band_step),
    .band_step_valid  (band_step_valid),
    .load_gains       (1'b0),
    .load_kp          (6'd0),
    .load_ki          (10'd0),
    .adapt            (1'b0),
    .up               (1'b0),
    .adapt_target     (12'd0),
    .kp               (kp),
    .ki               (ki)
  );

  always #2 clk_ref = !clk_ref;

  // DCO
  // Bands 4 % apart, a fine range of 1.8 band steps centred on code 512, and
  // a small bow in the fine curve so the interpolation is not exact. Codes
  // reach the DCO one reference edge after apply, as through the filter.
  real base;
  int  band_now = 16;
  int  code_now = 512;

  function automatic real dco_frequency(input int band_code, input int fine_code);
    real centre;
    real x;
    centre = base * (1.04 ** band_code);
    x      = (fine_code - 512) / 1024.0;
    return centre * (1.0 + 0.072 * x + 0.004 * x * x);
  endfunction

  always @(posedge clk_ref) begin
    if (search_apply) begin
      band_now <= int'(search_coarse);
      code_now <= 512;
    end else if (trim_apply) begin
      band_now <= int'(trim_coarse);
      code_now <= int'(trim_fine);
    end
  end

  always @(band_now, code_now, base)
    frequency_bits = $realtobits(dco_frequency(band_now, code_now));

  // HELPERS
  task automatic check(input string name, input int got, input int want);
    if (got == want) begin
      $display("PASS %s: %0d", name, got);
    end else begin
      $display("FAIL %s: %0d, expected %0d", name, got, want);
      failures++;
    end
  endtask

  // The band whose mid code is nearest the target, and the code that gives
  // the target in a band (bisection on the model).
  function automatic int nearest_band(input real target);
    int  best;
    real best_gap;
    real gap;
    best     = 0;
    best_gap = 1.0e12;
    for (int b = 0; b < 32; b++) begin
      gap = dco_frequency(b, 512) - target;
      gap = (gap < 0.0) ? -gap : gap;
      if (gap < best_gap) begin
        best     = b;
        best_gap = gap;
      end
    end
    return best;
  endfunction

  function automatic int true_code(input int band_code, input real target);
    int low;
    int high;
    int middle;
    low  = 0;
    high = 1023;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (dco_frequency(band_code, middle) < target)
        low = middle;
      else
        high = middle;
    end
    return (target - dco_frequency(band_code, low) < dco_frequency(band_code, high) - target) ? low : high;
  endfunction

  // One search and trim with the target at relative position of the
  // band's fine range (0 the bottom, 1 the top), moved by offset.
  task automatic sweep_case(input int ratio, input int band_code, input real position, input real offset,
                            input real delay);
    real target;
    int  want_band;
    int  want_code;
    string name;

    ndiv   = ratio[4:0];
    target = ratio * FREF;
    // place the band's edge on the target, then move it by the offset
    base   = 1.0;
    base   = target / (dco_frequency(band_code, int'(position * 1023.0)) * (1.0 + offset));
    want_band = nearest_band(target);
    name = $sformatf("N = %0d, band %0d, %s edge, offset %0.1f %%", ratio, band_code,
                     (position > 0.5) ? "top" : "bottom", offset * 100.0);

    #(delay);
    @(negedge clk_ref);
    search_start = 1'b1;
    @(negedge clk_ref);
    search_start = 1'b0;
    @(posedge search_done);
    @(negedge clk_ref);
    check({name, ": nearer band"}, int'(search_band), want_band);

    trim_band  = search_band;
    trim_start = 1'b1;
    @(negedge clk_ref);
    trim_start = 1'b0;
    @(posedge trim_done);
    @(negedge clk_ref);
    want_code = true_code(int'(search_band), target);
    check({name, ": target inside the chosen band"}, int'(result), 0);
    if (int'(first_code) - want_code <= 32 && want_code - int'(first_code) <= 32) begin
      $display("PASS %s: first code %0d, true %0d", name, first_code, want_code);
    end else begin
      $display("FAIL %s: first code %0d, true %0d", name, first_code, want_code);
      failures++;
    end
  endtask

  int bands [6] = '{1, 7, 15, 16, 24, 30};

  initial begin
    #0.5 rst_n = 1'b0;
    #5   rst_n = 1'b1;
    repeat (4) @(negedge clk_ref);

    // SEARCH STEPS
    // Five trials with 4 settle cycles and windows of 16, 16, 16, 32, 32.
    base = 4.0e9 / (1.04 ** 16);
    ndiv = 5'd16;
    @(negedge clk_ref);
    search_start = 1'b1;
    @(negedge clk_ref);
    search_start = 1'b0;
    for (int step = 0; step < 5; step++) begin
      @(posedge count_start);
      #0.1;
      check($sformatf("window of step %0d", step), int'(count_window), (step < 3) ? 16 : 32);
    end
    @(posedge search_done);
    @(negedge clk_ref);

    // BAND EDGE SWEEP
    // Targets within 1 % of the bottom and top of the fine range of several
    // bands, at N = 10 and 16, with the window phase moved between runs.
    foreach (bands[i]) begin
      for (int side = 0; side < 2; side++) begin
        for (int shift = -1; shift <= 1; shift++) begin
          sweep_case(10, bands[i], side, 0.01 * shift, 0.37 * (i + 1) + 0.11 * shift);
          sweep_case(16, bands[i], side, 0.01 * shift, 0.53 * (i + 1) + 0.07 * side);
        end
      end
    end

    if (failures == 0) begin
      $display("tb_band_search: all checks passed");
      $finish;
    end else begin
      $fatal(1, "tb_band_search: %0d checks failed", failures);
    end
  end

endmodule
