// Known-answer testbench for the gain trim: first code, band step, KP, KI and their adaptation.
module tb_gain_trim;
  timeunit 1ns;
  timeprecision 1ps;

  localparam real PI   = 3.14159265358979;
  localparam real FREF = 250.0e6;
  localparam int  RANDOM_TRIMS       = 2000;
  localparam int  SHORT_TRIMS        = 100;
  localparam int  CANCELLED_TRIMS    = 100;
  localparam int  RANDOM_ADAPTATIONS = 40;

  logic        clk_ref      = 1'b0;
  logic        rst_n        = 1'b1;
  logic        start        = 1'b0;
  logic [4:0]  band         = '0;
  logic [4:0]  ndiv         = 5'd16;
  logic [12:0] crossover    = 13'd4000;
  logic [12:0] zero         = 13'd1200;
  logic [7:0]  sigma_j      = 8'd64;
  logic        count_done   = 1'b0;
  logic [11:0] count        = '0;
  logic        load_gains   = 1'b0;
  logic [5:0]  load_kp      = '0;
  logic [9:0]  load_ki      = '0;
  logic        adapt        = 1'b0;
  logic        up           = 1'b0;
  logic [11:0] adapt_target = 12'd3523;
  logic        cancel       = 1'b0;
  logic        count_start, apply, busy, done, band_step_valid;
  logic [6:0]  count_window;
  logic [4:0]  coarse;
  logic [9:0]  fine, first_code, band_step;
  logic [1:0]  result;
  logic [5:0]  kp;
  logic [9:0]  ki;
  int          failures     = 0;
  int          compared     = 0;
  int          outcomes [4] = '{0, 0, 0, 0};
  int          high_kp [4]  = '{40, 56, 57, 63};

  gain_trim #(
    .RESET_KP (6'd16),
    .RESET_KI (10'd124)
  ) dut (
    .clk_ref          (clk_ref),
    .rst_n            (rst_n),
    .start            (start),
    .cancel           (cancel),
    .band             (band),
    .ndiv             (ndiv),
    .target_crossover (crossover),
    .target_zero      (zero),
    .sigma_j          (sigma_j),
    .count_done       (count_done),
    .count            (count),
    .count_start      (count_start),
    .count_window     (count_window),
    .apply            (apply),
    .coarse           (coarse),
    .fine             (fine),
    .busy             (busy),
    .done             (done),
    .result           (result),
    .first_code       (first_code),
    .band_step        (band_step),
    .band_step_valid  (band_step_valid),
    .load_gains       (load_gains),
    .load_kp          (load_kp),
    .load_ki          (load_ki),
    .adapt            (adapt),
    .up               (up),
    .adapt_target     (adapt_target),
    .kp               (kp),
    .ki               (ki)
  );


  // REFERENCE
  // The gain trim as first built, with a multiplier for every product, runs
  // beside the shared datapath on the same inputs. Every word must match.
  logic        reference_count_start, reference_apply, reference_busy, reference_done, reference_band_step_valid;
  logic [6:0]  reference_count_window;
  logic [4:0]  reference_coarse;
  logic [9:0]  reference_fine, reference_first_code, reference_band_step;
  logic [1:0]  reference_result;
  logic [5:0]  reference_kp;
  logic [9:0]  reference_ki;

  gain_trim_reference #(
    .RESET_KP (6'd16),
    .RESET_KI (10'd124)
  ) reference (
    .clk_ref          (clk_ref),
    .rst_n            (rst_n),
    .start            (start),
    .cancel           (cancel),
    .band             (band),
    .ndiv             (ndiv),
    .target_crossover (crossover),
    .target_zero      (zero),
    .sigma_j          (sigma_j),
    .count_done       (count_done),
    .count            (count),
    .count_start      (reference_count_start),
    .count_window     (reference_count_window),
    .apply            (reference_apply),
    .coarse           (reference_coarse),
    .fine             (reference_fine),
    .busy             (reference_busy),
    .done             (reference_done),
    .result           (reference_result),
    .first_code       (reference_first_code),
    .band_step        (reference_band_step),
    .band_step_valid  (reference_band_step_valid),
    .load_gains       (load_gains),
    .load_kp          (load_kp),
    .load_ki          (load_ki),
    .adapt            (adapt),
    .up               (up),
    .adapt_target     (adapt_target),
    .kp               (reference_kp),
    .ki               (reference_ki)
  );

  // The windows and trial codes run in the same cycles in both.
  int lockstep_errors = 0;

  always @(negedge clk_ref) begin
    if (rst_n && {count_start, count_window, apply, coarse, fine}
                 !== {reference_count_start, reference_count_window, reference_apply, reference_coarse, reference_fine}) begin
      if (lockstep_errors < 5)
        $display("FAIL lockstep at %0t ns: count_start %b/%b, apply %b/%b, coarse %0d/%0d, fine %0d/%0d", $realtime,
                 count_start, reference_count_start, apply, reference_apply, coarse, reference_coarse, fine, reference_fine);
      lockstep_errors++;
    end
  end

  always #2 clk_ref = !clk_ref;

  // DCO AND COUNTER
  // f = base * 1.04**band + gain * code, with a bow that peaks at code 512,
  // counted like the real counter: the floor of the cycles in the window
  // plus a start phase.
  real   base;
  real   gain;
  real   bow = 0.0;              // Hz at code 512 over the line through codes 0 and 1024
  real   phase;
  int    applied_coarse;
  int    applied_fine;
  int    counts [3];
  int    count_index;
  int    seed = 7;
  real   fixed_phase = -1.0;     // start phase of every window, random when negative

  function automatic real bow_at(input real fine_code);
    return bow * fine_code * (1024.0 - fine_code) / (512.0 * 512.0);
  endfunction

  function automatic real dco(input int band_code, input int fine_code);
    return base * (1.04 ** band_code) + gain * fine_code + bow_at(real'(fine_code));
  endfunction

  always @(posedge clk_ref) begin
    if (apply) begin
      applied_coarse <= int'(coarse);
      applied_fine   <= int'(fine);
    end
  end

  // In the random cases the counts come from a list, after a window that can
  // be far shorter than 64 cycles, so the datapath also has to wait for them.
  bit    random_counts = 1'b0;
  int    random_list [3];
  int    random_wait [3];

  initial begin
    forever begin
      @(posedge clk_ref);
      if (count_start) begin
        int  cycles;
        real exact;
        cycles = int'(count_window);
        if (random_counts) begin
          repeat (random_wait[count_index]) @(posedge clk_ref);
          #0.1;
          count = 12'(random_list[count_index]);
        end else begin
          exact  = cycles * dco(applied_coarse, applied_fine) / FREF;
          phase  = (fixed_phase >= 0.0) ? fixed_phase : $urandom(seed) % 1000 / 1000.0;
          seed   = seed + 1;
          repeat (cycles) @(posedge clk_ref);
          #0.1;
          count = 12'(int'($floor(exact + phase)));
        end
        counts[count_index] = int'(count);
        count_index = (count_index + 1) % 3;
        count_done  = 1'b1;
        @(posedge clk_ref);
        #0.1;
        count_done  = 1'b0;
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

  task automatic check_near(input string name, input int got, input real want, input real tolerance);
    if (real'(got) - want <= tolerance && want - real'(got) <= tolerance) begin
      $display("PASS %s: %0d (%0.3f)", name, got, want);
    end else begin
      $display("FAIL %s: %0d, expected %0.3f within %0.3f", name, got, want, tolerance);
      failures++;
    end
  endtask

  // Cycles from start to done, and how much sooner done comes than the
  // reference's.
  realtime begun, finished, reference_finished;
  int      trim_cycles, reference_cycles;
  int      earliest = 1000;
  int      latest   = -1000;

  task automatic trim(input int band_code);
    band        = band_code[4:0];
    count_index = 0;
    @(negedge clk_ref);
    start = 1'b1;
    @(negedge clk_ref);
    start = 1'b0;
    begun = $realtime;
    fork
      begin
        @(posedge done);
        finished = $realtime;
      end
      begin
        @(posedge reference_done);
        reference_finished = $realtime;
      end
    join
    trim_cycles      = int'((finished - begun) / 4.0);
    reference_cycles = int'((reference_finished - begun) / 4.0);
    if (reference_cycles - trim_cycles < earliest)
      earliest = reference_cycles - trim_cycles;
    if (reference_cycles - trim_cycles > latest)
      latest = reference_cycles - trim_cycles;
    @(negedge clk_ref);
  endtask

  // Every output word against the reference.
  task automatic compare(input string name);
    if ({result, first_code, band_step, band_step_valid, kp, ki}
        === {reference_result, reference_first_code, reference_band_step, reference_band_step_valid, reference_kp, reference_ki}) begin
      compared++;
    end else begin
      $display("FAIL %s: result %0d/%0d, first %0d/%0d, step %0d/%0d, valid %0d/%0d, KP %0d/%0d, KI %0d/%0d", name,
               result, reference_result, first_code, reference_first_code, band_step, reference_band_step,
               band_step_valid, reference_band_step_valid, kp, reference_kp, ki, reference_ki);
      failures++;
    end
  endtask

  // Counts of the half that holds the target: the middle code first, then
  // the end of the lower half when the target lies under it.
  function automatic real half_span(input int target_count);
    return (target_count < counts[0]) ? counts[0] - counts[1] : counts[1] - counts[0];
  endfunction

  // One known-answer case. The DCO is placed so that the target lies at
  // true_code in band_code. The expected words are worked out here in double
  // precision from the counts that the trim itself was given.
  task automatic trim_case(input int ratio, input real lsb_hz, input real sigma_ps, input int fu_khz,
                           input int fz_khz, input int band_code, input int true_code);
    real target;
    real span;
    real measured_gain;
    real first_exact;
    real step_exact;
    real step_true;
    real pm0;
    real proportional_hz;
    real kp_exact;
    real ki_exact;
    int  kp_word;
    string name;

    name      = $sformatf("N = %0d, %0.0f kHz, %0.2f ps", ratio, lsb_hz / 1e3, sigma_ps);
    ndiv      = ratio[4:0];
    crossover = fu_khz[12:0];
    zero      = fz_khz[12:0];
    sigma_j   = 8'(int'(sigma_ps * 16.0));
    target    = ratio * FREF;
    gain      = lsb_hz;
    base      = (target - gain * true_code) / (1.04 ** band_code);
    trim(band_code);

    span          = half_span(64 * ratio);
    measured_gain = span * FREF / (64.0 * 384.0);
    first_exact   = 512.0 + (64.0 * ratio - counts[0]) * 384.0 / span;
    // the top band is measured against the band below it
    step_exact    = (counts[2] - counts[0]) * 384.0 / span;
    step_exact    = (step_exact < 0.0) ? -step_exact : step_exact;
    step_true     = (band_code == 31) ? (dco(31, 512) - dco(30, 512)) / gain
                                      : (dco(band_code + 1, 512) - dco(band_code, 512)) / gain;
    pm0           = $atan2(real'(fu_khz), real'(fz_khz));
    proportional_hz = 2.0 * PI * target * $sin(pm0) * fu_khz * 1e3 * (sigma_j / 16.0 * 1e-12) / $sqrt(2.0 / PI);
    kp_exact      = 8.0 * proportional_hz / measured_gain;
    kp_word       = int'(kp);
    ki_exact      = kp_word * fz_khz * 1e3 * 256.0 * 2.0 * PI / FREF;

    check({name, ": result"}, int'(result), 0);
    check_near({name, ": first code from the counts"}, int'(first_code), first_exact, 0.52);
    check_near({name, ": first code within 32 LSB of the true code"}, int'(first_code), real'(true_code), 32.0);
    check_near({name, ": band step from the counts"}, int'(band_step), step_exact, 0.52);
    check_near({name, ": band step within 16 % of the true step"}, int'(band_step), step_true, 0.16 * step_true);
    check({name, ": band step valid from 128 to 768 LSB"}, int'(band_step_valid),
          int'(band_step >= 10'd128 && band_step <= 10'd768));
    check_near({name, ": KP from the counts"}, kp_word, (kp_exact > 32.0) ? 32.0 : kp_exact, 0.52);
    check_near({name, ": KI for KP"}, int'(ki), (ki_exact > 1023.0) ? 1023.0 : ki_exact, 0.52);
    compare({name, ": words against the reference"});
    $display("%s: trim of %0d cycles, reference %0d", name, trim_cycles, reference_cycles);
    $display("%s: KP %0d (%0.3f), KI %0d (%0.3f), first %0d, step %0d (true %0.1f)",
             name, kp, kp_exact, ki, ki_exact, first_code, band_step, step_true);
  endtask

  // A band whose fine curve bows as at the bottom of the range at fast, hot
  // and low supply, where the line through codes 128 and 896 misses the code
  // of the target by about two counts. The counts are rounded, so the first
  // code must land within one count of the true code.
  task automatic bowed_case(input int ratio, input real lsb_hz, input real bow_hz, input int true_code);
    real   target;
    real   one_count;
    real   chord_code;
    string name;

    name        = $sformatf("bowed band, N = %0d, target at code %0d", ratio, true_code);
    ndiv        = ratio[4:0];
    crossover   = 13'd4000;
    zero        = 13'd1200;
    sigma_j     = 8'd64;
    target      = ratio * FREF;
    gain        = lsb_hz;
    bow         = bow_hz;
    base        = target - gain * true_code - bow_at(real'(true_code));
    fixed_phase = 0.5;
    trim(0);
    one_count   = FREF / 64.0 / (gain + bow * (1024.0 - 2.0 * true_code) / (512.0 * 512.0));
    chord_code  = 128.0 + (target - dco(0, 128)) * 768.0 / (dco(0, 896) - dco(0, 128));
    check({name, ": result"}, int'(result), 0);
    check_near({name, ": first code within one count of the true code"}, int'(first_code), real'(true_code), one_count);
    check({name, ": the line through 128 and 896 misses by more than a count"},
          int'(chord_code - true_code > one_count || true_code - chord_code > one_count), 1);
    compare({name, ": words against the reference"});
    $display("%s: first %0d, one count %0.1f LSB, the line's code %0.1f", name, first_code, one_count, chord_code);
    bow         = 0.0;
    fixed_phase = -1.0;
  endtask

  // A target at true_code, which may lie past either end of the band. The
  // expected result and code come from the counts in double precision.
  task automatic range_end_case(input int band_code, input int true_code);
    real   span;
    real   first_exact;
    int    rounded;
    int    margin;
    int    want_result;
    int    want_code;
    string name;

    name  = $sformatf("band %0d, target at code %0d", band_code, true_code);
    ndiv  = 5'd16;
    gain  = 250.0e3;
    base  = (16.0 * FREF - gain * true_code) / (1.04 ** band_code);
    trim(band_code);

    span        = half_span(64 * 16);
    first_exact = 512.0 + (64.0 * 16.0 - counts[0]) * 384.0 / span;
    rounded     = int'($floor(first_exact + 0.5));
    margin      = 5 * int'($floor(1048576.0 / span)) / 8192;
    if (rounded < 0) begin
      want_result = (band_code == 0 && -rounded <= margin) ? 0 : 1;
      want_code   = 0;
    end else if (rounded > 1023) begin
      want_result = (band_code == 31 && rounded - 1023 <= margin) ? 0 : 2;
      want_code   = 1023;
    end else begin
      want_result = 0;
      want_code   = rounded;
    end
    if (fixed_phase >= 0.0)
      check({name, ": past the end"}, int'(rounded < 0 || rounded > 1023), 1);
    check({name, ": result"}, int'(result), want_result);
    check({name, ": first code"}, int'(first_code), want_code);
    compare({name, ": words against the reference"});
    $display("%s: interpolated code %0d, margin %0d LSB", name, rounded, margin);
  endtask

  // Feeds decisions with a fixed run length for one adaptation window.
  task automatic adapt_window(input int run_length);
    for (int n = 0; n < 4096; n++) begin
      up = ((n / run_length) % 2) == 1;
      @(negedge clk_ref);
    end
  endtask

  // RANDOM CASES
  // xorshift, so that Verilator and Icarus draw the same cases
  int unsigned random_state = 32'd2026;

  function automatic int draw(input int low, input int high);
    random_state = random_state ^ (random_state << 13);
    random_state = random_state ^ (random_state >> 17);
    random_state = random_state ^ (random_state << 5);
    return low + int'(random_state % 32'(high - low + 1));
  endfunction

  // A register value at either end of its range one time in eight.
  function automatic int register_value(input int high);
    case (draw(0, 7))
      0:       return 0;
      1:       return high;
      default: return draw(0, high);
    endcase
  endfunction

  function automatic int clamp_count(input int value);
    return (value < 0) ? 0 : (value > 4095) ? 4095 : value;
  endfunction

  // Counts near a real trim, anywhere in 12 bits, or with a span around the
  // no-gain limit of 2.
  task automatic draw_case();
    int low;
    ndiv      = 5'((draw(0, 3) == 0) ? draw(0, 31) : draw(10, 16));
    crossover = 13'(register_value(8191));
    zero      = 13'(register_value(8191));
    sigma_j   = 8'(register_value(255));
    band      = 5'(draw(0, 31));
    low       = clamp_count(64 * int'(ndiv) - draw(-400, 1600));
    case (draw(0, 3))
      0, 1: begin
        random_list[0] = low;
        random_list[1] = clamp_count(low + draw(4, 1400));
        random_list[2] = clamp_count(low + draw(-1500, 3000));
      end
      2: begin
        random_list[0] = draw(0, 4095);
        random_list[1] = draw(0, 4095);
        random_list[2] = draw(0, 4095);
      end
      default: begin
        random_list[0] = low;
        random_list[1] = clamp_count(low + draw(-3, 6));
        random_list[2] = clamp_count(low + draw(-10, 10));
      end
    endcase
  endtask

  task automatic windows(input int shortest, input int longest);
    for (int k = 0; k < 3; k++)
      random_wait[k] = draw(shortest, longest);
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #1 rst_n = 1'b1;
    check("reset KP", int'(kp), 16);
    check("reset KI", int'(ki), 124);

    // KNOWN ANSWERS
    trim_case(16, 250.0e3, 4.0, 4000, 1200, 14, 512);
    trim_case(16, 190.0e3, 4.0, 4000, 1200, 15, 300);
    trim_case(10, 156.0e3, 4.0, 4000, 1200, 3, 700);
    trim_case(13, 200.0e3, 3.0, 3000, 1000, 9, 850);
    trim_case(12, 300.0e3, 2.5, 5000, 1500, 6, 150);
    trim_case(16, 210.0e3, 5.0, 4000, 1200, 31, 512);
    trim_case(10, 120.0e3, 6.0, 4000, 1200, 0, 400);

    // BOWED BANDS
    bowed_case(10, 516.0e3, 15.5e6, 560);
    bowed_case(10, 516.0e3, 15.5e6, 330);

    // OUT OF RANGE AND NO GAIN
    ndiv = 5'd16;
    gain = 250.0e3;
    base = (4.0e9 + gain * 200.0) / (1.04 ** 14);
    trim(14);
    check("target under the band: result", int'(result), 1);
    compare("target under the band");
    base = (4.0e9 - gain * 1300.0) / (1.04 ** 14);
    trim(14);
    check("target over the band: result", int'(result), 2);
    compare("target over the band");

    // ENDS OF THE RANGE
    // Band 0 and band 31 have no band beyond them, so a code past the end by
    // at most 5/3 count is clamped there. One count is 15.6 LSB here. With
    // the counts rounded, codes 12 LSB past an end always land past it.
    fixed_phase = 0.5;
    range_end_case(0, -12);
    range_end_case(31, 1035);
    range_end_case(14, -12);
    range_end_case(14, 1035);
    fixed_phase = -1.0;
    range_end_case(0, 0);
    range_end_case(0, -300);
    range_end_case(31, 1023);
    range_end_case(31, 1323);
    gain = 0.0;
    trim(14);
    check("no gain: result", int'(result), 3);
    compare("no gain");

    // ADAPTATION
    // A run length of 8 gives 7/8 equal pairs, over 0.86 plus the dead band,
    // so KP rises by an eighth and KI follows. A run of 7 (0.857) sits
    // inside the dead band, and a run of 4 (0.75) lowers KP. KI comes from
    // the shared multiplier, so it is read 32 cycles after KP moves.
    load_kp    = 6'd16;
    load_ki    = 10'd124;
    zero       = 13'd1200;
    load_gains = 1'b1;
    @(negedge clk_ref);
    load_gains = 1'b0;
    adapt      = 1'b1;
    adapt_window(8);
    repeat (2) @(negedge clk_ref);
    check("adapt: KP up by an eighth", int'(kp), 18);
    fork
      adapt_window(7);
      begin
        repeat (30) @(negedge clk_ref);
        check_near("adapt: KI follows KP", int'(ki), 18 * 1200e3 * 256.0 * 2.0 * PI / FREF, 0.52);
        compare("adapt: words after KP up");
      end
    join
    check("adapt: KP held inside the dead band", int'(kp), 18);
    adapt_window(4);
    repeat (2) @(negedge clk_ref);
    check("adapt: KP down by an eighth", int'(kp), 16);
    repeat (16) adapt_window(4);
    repeat (2) @(negedge clk_ref);
    check("adapt: KP stops at a quarter of the loaded 16", int'(kp), 4);
    adapt_window(8);
    repeat (2) @(negedge clk_ref);
    check("adapt: KP rises again from its floor", int'(kp), 5);
    adapt = 1'b0;
    load_kp    = 6'd16;
    load_gains = 1'b1;
    @(negedge clk_ref);
    load_gains = 1'b0;
    repeat (30) @(negedge clk_ref);
    compare("adapt: words after KP down");
    up = 1'b1;
    repeat (5000) @(negedge clk_ref);
    check("adapt off: KP held", int'(kp), 16);

    // KP ABOVE THE BANK
    // Only a WARM_GAINS write loads more than 32 cells. A step up from 57
    // or more passes 63, and must stop at the bank's 32 cells.
    foreach (high_kp[index]) begin
      load_kp    = 6'(high_kp[index]);
      load_ki    = 10'd124;
      load_gains = 1'b1;
      @(negedge clk_ref);
      load_gains = 1'b0;
      adapt      = 1'b1;
      adapt_window(8);
      adapt = 1'b0;
      repeat (2) @(negedge clk_ref);
      check($sformatf("adapt: KP up from %0d stops at the bank", high_kp[index]), int'(kp), 32);
      repeat (30) @(negedge clk_ref);
      check_near($sformatf("adapt: KI follows KP up from %0d", high_kp[index]), int'(ki),
                 32 * 1200e3 * 256.0 * 2.0 * PI / FREF, 0.52);
      compare($sformatf("adapt: words after KP up from %0d", high_kp[index]));
    end

    // RANDOM TRIMS AGAINST THE REFERENCE
    // Windows of 64 to 80 cycles, as the frequency counter gives them.
    random_counts = 1'b1;
    for (int index = 0; index < RANDOM_TRIMS; index++) begin
      draw_case();
      windows(64, 80);
      trim(int'(band));
      compare($sformatf("random trim %0d", index));
      outcomes[result]++;
    end
    $display("random trims: %0d good, %0d under, %0d over, %0d without gain",
             outcomes[0], outcomes[1], outcomes[2], outcomes[3]);

    // Short windows leave the datapath waiting on its own terms, so the same
    // case must give the same words. The reference assumes 64-cycle windows
    // and is not compared here.
    for (int index = 0; index < SHORT_TRIMS; index++) begin
      logic [38:0] words;
      draw_case();
      windows(64, 64);
      trim(int'(band));
      compare($sformatf("short-window case %0d, long windows", index));
      words = {result, first_code, band_step, band_step_valid, kp, ki};
      windows(0, 6);
      @(negedge clk_ref);
      start = 1'b1;
      @(negedge clk_ref);
      start = 1'b0;
      @(posedge done);
      @(negedge clk_ref);
      check($sformatf("short-window case %0d: same words", index),
            int'({result, first_code, band_step, band_step_valid, kp, ki} == words), 1);
      wait (!reference_busy);
      @(negedge clk_ref);
    end

    // A trim cut short before its last count leaves every word alone, and
    // the next one starts clean.
    for (int index = 0; index < CANCELLED_TRIMS; index++) begin
      int cut;
      draw_case();
      windows(64, 80);
      cut = draw(1, 200);
      @(negedge clk_ref);
      start = 1'b1;
      @(negedge clk_ref);
      start = 1'b0;
      repeat (cut) @(negedge clk_ref);
      cancel = 1'b1;
      @(negedge clk_ref);
      cancel = 1'b0;
      compare($sformatf("cancelled trim %0d, after %0d cycles", index, cut));
      // let a window that was counting at the cancel run out first
      repeat (100 + draw(0, 3) * 40) @(negedge clk_ref);
      draw_case();
      windows(64, 80);
      trim(int'(band));
      compare($sformatf("trim %0d after a cancel", index));
    end
    random_counts = 1'b0;

    // KI FROM ADAPTED KP AGAINST THE REFERENCE
    // Loaded gains over their whole range, then one window whose run length
    // moves KP up, down or not at all.
    for (int index = 0; index < RANDOM_ADAPTATIONS; index++) begin
      load_kp      = 6'(register_value(63));
      load_ki      = 10'(register_value(1023));
      zero         = 13'(register_value(8191));
      adapt_target = 12'(draw(2900, 3900));
      load_gains   = 1'b1;
      @(negedge clk_ref);
      load_gains = 1'b0;
      adapt      = 1'b1;
      adapt_window(draw(1, 12));
      repeat (30) @(negedge clk_ref);
      adapt = 1'b0;
      compare($sformatf("adaptation %0d from KP %0d", index, load_kp));
    end

    check("lockstep of windows and trial codes", lockstep_errors, 0);
    check("done never later than the reference's", int'(earliest >= 0), 1);
    $display("done came %0d to %0d cycles before the reference's", earliest, latest);
    $display("%0d word sets matched the reference", compared);

    if (failures == 0) begin
      $display("tb_gain_trim: all checks passed");
      $finish;
    end else begin
      $fatal(1, "tb_gain_trim: %0d checks failed", failures);
    end
  end

endmodule

// The gain trim as first built, with a multiplier for every product; the reference for the shared datapath.
module gain_trim_reference #(
  parameter int         SETTLE_CYCLES  = 4,   // two for the DAC, two for the counter's sampling pipeline
  parameter logic [5:0] RESET_KP       = 6'd16,
  parameter logic [9:0] RESET_KI       = 10'd124,
  parameter int         ADAPT_DEADBAND = 32   // equal pairs in a 4096-cycle window
) (
  input  logic        clk_ref,
  input  logic        rst_n,

  // calibration
  input  logic        start,
  input  logic        cancel,
  input  logic [4:0]  band,
  input  logic [4:0]  ndiv,
  input  logic [12:0] target_crossover,   // kHz
  input  logic [12:0] target_zero,        // kHz
  input  logic [7:0]  sigma_j,            // 1/16 ps
  input  logic        count_done,
  input  logic [11:0] count,
  output logic        count_start,
  output logic [6:0]  count_window,
  output logic        apply,              // pulse: new trial codes
  output logic [4:0]  coarse,
  output logic [9:0]  fine,
  output logic        busy,
  output logic        done,               // pulse
  output logic [1:0]  result,
  output logic [9:0]  first_code,
  output logic [9:0]  band_step,          // fine LSB between adjacent bands
  output logic        band_step_valid,

  // gains
  input  logic        load_gains,
  input  logic [5:0]  load_kp,
  input  logic [9:0]  load_ki,
  input  logic        adapt,
  input  logic        up,
  input  logic [11:0] adapt_target,       // equal consecutive decisions in 4096
  output logic [5:0]  kp,                 // proportional cells of 1/4 fine LSB
  output logic [9:0]  ki                  // integral steps of 1/2048 fine LSB
);

  localparam logic [1:0] RESULT_GOOD    = 2'd0;
  localparam logic [1:0] RESULT_BELOW   = 2'd1;   // target under the band's range
  localparam logic [1:0] RESULT_ABOVE   = 2'd2;
  localparam logic [1:0] RESULT_NO_GAIN = 2'd3;

  localparam logic [9:0] CODE_LOW  = 10'd128;
  localparam logic [9:0] CODE_HIGH = 10'd896;
  localparam logic [9:0] CODE_MID  = 10'd512;

  // KP = KP_SCALE * N * g * sigma_j / (count span) / 2**29, with g the
  // crossover times sin(PM0) in kHz and KP_SCALE = 8 * 2 pi * sqrt(pi/2)
  // * 64 windows * 384 codes * 1e3 Hz/kHz * 1e-12/16 s per sigma_j LSB * 2**29.
  localparam logic [15:0] KP_SCALE = 16'd51951;
  // KI = KP * zero * KI_SCALE / 2**24, with 256 * 2 pi * 1e3 / 250 MHz.
  localparam logic [16:0] KI_SCALE = 17'd107945;

  function automatic logic [9:0] integral_gain(input logic [5:0] proportional, input logic [12:0] zero);
    logic [11:0] whole;
    whole = 12'((36'(proportional) * 36'(zero) * 36'(KI_SCALE) + 36'd8388608) >> 24);
    return (whole > 12'd1023) ? 10'd1023 : whole[9:0];
  endfunction

  // CROSSOVER TERM
  // g = fu^2 / sqrt(fu^2 + fz^2) is worked out at the start of each trim,
  // while the first window counts, so it is ready long before the gains.
  logic [25:0] crossover_square;
  logic [27:0] radicand;
  logic [27:0] radicand_left;        // bit pairs not yet brought down
  logic [14:0] root_rest;
  logic [13:0] root;
  logic [3:0]  root_steps;
  logic        root_busy;
  logic        root_done;
  logic        g_busy;
  logic        g_done;
  logic [25:0] g_quotient;
  logic [12:0] g;

  assign crossover_square = 26'(target_crossover) * 26'(target_crossover);
  assign radicand         = 28'(crossover_square) + 28'(26'(target_zero) * 26'(target_zero));

  // digit-by-digit square root, one bit a cycle, by subtraction only
  logic [16:0] root_partial;
  logic [16:0] root_trial;

  assign root_partial = {root_rest, radicand_left[27:26]};
  assign root_trial   = {1'b0, root, 2'b01};

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      root          <= '0;
      root_rest     <= '0;
      radicand_left <= '0;
      root_steps    <= '0;
      root_busy     <= 1'b0;
      root_done     <= 1'b0;
      g             <= '0;
    end else begin
      root_done <= 1'b0;
      if (start && !busy) begin
        root          <= '0;
        root_rest     <= '0;
        radicand_left <= radicand;
        root_steps    <= 4'd13;
        root_busy     <= 1'b1;
      end else if (root_busy) begin
        radicand_left <= radicand_left << 2;
        if (root_partial >= root_trial) begin
          root_rest <= 15'(root_partial - root_trial);
          root      <= {root[12:0], 1'b1};
        end else begin
          root_rest <= root_partial[14:0];
          root      <= {root[12:0], 1'b0};
        end
        root_steps <= root_steps - 4'd1;
        if (root_steps == '0) begin
          root_busy <= 1'b0;
          root_done <= 1'b1;
        end
      end
      if (g_done)
        g <= (g_quotient[25:13] != '0) ? '1 : g_quotient[12:0];
    end
  end

  divider #(
    .WIDTH         (26),
    .DIVISOR_WIDTH (14)
  ) crossover_divider (
    .clk_ref,
    .rst_n,
    .start     (root_done),
    .numerator (crossover_square),
    .divisor   (root == '0 ? 14'd1 : root),
    .busy      (g_busy),
    .done      (g_done),
    .quotient  (g_quotient)
  );

  // MEASUREMENT SEQUENCE
  typedef enum logic [2:0] {IDLE, SETTLE, COUNT, RECIPROCAL, PRODUCTS, GAINS, FINISH} state_t;

  state_t      state;
  logic [1:0]  point;                // 0: middle code, 1: end of the half, 2: next band
  logic [2:0]  settle;
  logic [11:0] count_mid;
  logic [11:0] count_side;
  logic [11:0] count_next;
  logic        lower_half;
  logic [4:0]  next_band;

  assign next_band    = (band == 5'd31) ? 5'd30 : band + 5'd1;
  assign busy         = state != IDLE;
  assign count_start  = state == SETTLE && settle == '0;
  assign count_window = count_start ? 7'd64 : 7'd0;

  // RECIPROCAL OF THE GAIN
  logic [12:0] count_span;           // 384 codes of the half, 64 cycles
  logic        reciprocal_start;
  logic        reciprocal_busy;
  logic        reciprocal_done;
  logic [20:0] reciprocal;           // 2**20 / count_span

  assign count_span = lower_half ? 13'(count_mid) - 13'(count_side) : 13'(count_side) - 13'(count_mid);

  divider #(
    .WIDTH         (21),
    .DIVISOR_WIDTH (12)
  ) gain_divider (
    .clk_ref,
    .rst_n,
    .start     (reciprocal_start),
    .numerator (21'h100000),
    .divisor   (count_span[11:0]),
    .busy      (reciprocal_busy),
    .done      (reciprocal_done),
    .quotient  (reciprocal)
  );

  // PRODUCTS
  // 384 / 2**20 = 3 / 2**13, so the code and step products need only a
  // multiply by the reciprocal. Each wide product
  // has a register of its own to keep the paths short, and their inputs are
  // steady long before the gains are taken.
  logic signed [14:0] target_gap;    // N * 64 less the middle code's count
  logic signed [15:0] step_gap;      // next band less the middle code
  logic signed [36:0] code_product;
  logic signed [37:0] step_product;
  logic [25:0]        kp_operand;
  logic [25:0]        kp_scaled;
  logic [46:0]        kp_product;
  logic signed [38:0] code_scaled;
  logic signed [39:0] step_scaled;
  logic signed [26:0] code_offset;
  logic [26:0]        step_size;
  logic [14:0]        kp_rounded;
  logic signed [27:0] first_signed;
  logic signed [27:0] end_margin;    // 5/3 count, 640 / count_span LSB

  assign target_gap = signed'({4'd0, ndiv, 6'd0}) - signed'({3'd0, count_mid});
  assign step_gap   = signed'({4'd0, count_next}) - signed'({4'd0, count_mid});

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      code_product <= '0;
      step_product <= '0;
      kp_operand   <= '0;
      kp_scaled    <= '0;
      kp_product   <= '0;
    end else begin
      code_product <= 37'(target_gap) * signed'({16'd0, reciprocal});
      step_product <= 38'(step_gap) * signed'({17'd0, reciprocal});
      kp_operand   <= 26'(ndiv) * 26'(g) * 26'(sigma_j);
      kp_scaled    <= 26'((42'(kp_operand) * 42'(KP_SCALE)) >> 16);
      kp_product   <= 47'(kp_scaled) * 47'(reciprocal);
    end
  end

  assign code_scaled  = 39'(code_product) * 39'sd3;
  assign step_scaled  = 40'(step_product) * 40'sd3;
  assign code_offset  = 27'((code_scaled + 39'sd4096) >>> 13);
  assign step_size    = (step_scaled < 0) ? 27'((-step_scaled + 40'sd4096) >>> 13)
                                          : 27'((step_scaled + 40'sd4096) >>> 13);
  assign kp_rounded   = 15'((kp_product + 47'h100000000) >> 33);
  assign first_signed = 28'(code_offset) + 28'sd512;
  assign end_margin   = signed'(28'((28'(reciprocal) * 28'd5) >> 13));

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      state            <= IDLE;
      point            <= '0;
      settle           <= '0;
      count_mid        <= '0;
      count_side       <= '0;
      count_next       <= '0;
      lower_half       <= 1'b0;
      apply            <= 1'b0;
      coarse           <= '0;
      fine             <= '0;
      done             <= 1'b0;
      result           <= RESULT_GOOD;
      first_code       <= '0;
      band_step        <= '0;
      band_step_valid  <= 1'b0;
      reciprocal_start <= 1'b0;
    end else begin
      apply            <= 1'b0;
      done             <= 1'b0;
      reciprocal_start <= 1'b0;
      if (cancel) begin
        state <= IDLE;
      end else begin
        case (state)
          IDLE: begin
            if (start) begin
              state      <= SETTLE;
              point      <= 2'd0;
              settle     <= 3'(SETTLE_CYCLES);
              coarse     <= band;
              fine       <= CODE_MID;
              apply      <= 1'b1;
            end
          end

          SETTLE: begin
            if (settle == '0)
              state <= COUNT;
            else
              settle <= settle - 3'd1;
          end

          COUNT: begin
            if (count_done) begin
              settle <= 3'(SETTLE_CYCLES);
              case (point)
                2'd0: begin
                  count_mid  <= count;
                  lower_half <= count > 12'(64 * int'(ndiv));
                  fine       <= (count > 12'(64 * int'(ndiv))) ? CODE_LOW : CODE_HIGH;
                  point      <= 2'd1;
                  apply      <= 1'b1;
                  state      <= SETTLE;
                end
                2'd1: begin
                  count_side <= count;
                  coarse     <= next_band;
                  fine       <= CODE_MID;
                  point      <= 2'd2;
                  apply      <= 1'b1;
                  state      <= SETTLE;
                end
                default: begin
                  count_next <= count;
                  state      <= RECIPROCAL;
                end
              endcase
            end
          end

          RECIPROCAL: begin
            if (count_span[12] || count_span < 13'd2) begin
              result <= RESULT_NO_GAIN;
              state  <= FINISH;
            end else if (!reciprocal_busy && !reciprocal_start && !reciprocal_done) begin
              reciprocal_start <= 1'b1;
            end else if (reciprocal_done) begin
              state <= PRODUCTS;
            end
          end

          // one cycle for the products to settle in their registers
          PRODUCTS: state <= GAINS;

          GAINS: begin
            state <= FINISH;
            if (first_signed < 0) begin
              result     <= (band == 5'd0 && -first_signed <= end_margin) ? RESULT_GOOD : RESULT_BELOW;
              first_code <= '0;
            end else if (first_signed > 28'sd1023) begin
              result     <= (band == 5'd31 && first_signed - 28'sd1023 <= end_margin) ? RESULT_GOOD : RESULT_ABOVE;
              first_code <= '1;
            end else begin
              result     <= RESULT_GOOD;
              first_code <= first_signed[9:0];
            end
            band_step       <= (step_size > 27'd1023) ? 10'd1023 : step_size[9:0];
            band_step_valid <= step_size >= 27'd128 && step_size <= 27'd768;
          end

          FINISH: begin
            state <= IDLE;
            done  <= 1'b1;
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

  // GAINS AND ADAPTATION
  // Once tracking, KP steps by an eighth towards the share of equal
  // consecutive decisions set in adapt_target, and KI follows it.
  logic [11:0] adapt_cycle;
  logic [12:0] equal_pairs;
  logic        previous_up;
  logic [5:0]  kp_step;
  logic [6:0]  kp_raised;
  logic        recompute_ki;
  logic [12:0] adapt_high;
  logic [12:0] adapt_low;
  logic [5:0]  kp_trimmed;

  assign kp_step    = (kp[5:3] == '0) ? 6'd1 : {3'd0, kp[5:3]};
  assign kp_raised  = 7'(kp) + 7'(kp_step);
  assign adapt_high = 13'(adapt_target) + 13'(ADAPT_DEADBAND);
  assign adapt_low  = (adapt_target > 12'(ADAPT_DEADBAND)) ? 13'(adapt_target) - 13'(ADAPT_DEADBAND) : '0;
  assign kp_trimmed = (kp_rounded > 15'd32) ? 6'd32 : (kp_rounded == '0) ? 6'd1 : kp_rounded[5:0];

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      kp           <= RESET_KP;
      ki           <= RESET_KI;
      adapt_cycle  <= '0;
      equal_pairs  <= '0;
      previous_up  <= 1'b0;
      recompute_ki <= 1'b0;
    end else begin
      recompute_ki <= 1'b0;
      previous_up  <= up;

      if (load_gains) begin
        kp <= load_kp;
        ki <= load_ki;
      end else if (state == GAINS) begin
        kp           <= kp_trimmed;
        recompute_ki <= 1'b1;
      end else if (recompute_ki) begin
        ki <= integral_gain(kp, target_zero);
      end

      if (!adapt || load_gains) begin
        adapt_cycle <= '0;
        equal_pairs <= '0;
      end else begin
        adapt_cycle <= adapt_cycle + 12'd1;
        if (adapt_cycle == '1) begin
          equal_pairs <= '0;
          if (equal_pairs > adapt_high) begin
            kp           <= (kp_raised > 7'd32) ? 6'd32 : kp_raised[5:0];
            recompute_ki <= 1'b1;
          end else if (equal_pairs < adapt_low) begin
            kp           <= (kp <= kp_step) ? 6'd1 : kp - kp_step;
            recompute_ki <= 1'b1;
          end
        end else if (adapt_cycle != '0 && up == previous_up) begin
          equal_pairs <= equal_pairs + 13'd1;
        end
      end
    end
  end

  // LINT SINK
  logic unused;
  assign unused = g_busy;

endmodule
