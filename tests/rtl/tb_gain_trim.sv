// Known-answer testbench for the gain trim: first code, band step, KP, KI and their adaptation.
module tb_gain_trim;
  timeunit 1ns;
  timeprecision 1ps;

  localparam real PI   = 3.14159265358979;
  localparam real FREF = 250.0e6;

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
  logic        count_start, apply, busy, done, band_step_valid;
  logic [6:0]  count_window;
  logic [4:0]  coarse;
  logic [9:0]  fine, first_code, band_step;
  logic [1:0]  result;
  logic [5:0]  kp;
  logic [9:0]  ki;
  int          failures     = 0;

  gain_trim #(
    .RESET_KP (6'd16),
    .RESET_KI (10'd124)
  ) dut (
    .clk_ref          (clk_ref),
    .rst_n            (rst_n),
    .start            (start),
    .cancel           (1'b0),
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

  always #2 clk_ref = !clk_ref;

  // DCO AND COUNTER
  // A linear DCO, f = base * 1.04**band + gain * code, counted like the real
  // counter: the floor of the cycles in the window plus a start phase.
  real   base;
  real   gain;
  real   phase;
  int    applied_coarse;
  int    applied_fine;
  int    counts [3];
  int    count_index;
  int    seed = 7;

  function automatic real dco(input int band_code, input int fine_code);
    return base * (1.04 ** band_code) + gain * fine_code;
  endfunction

  always @(posedge clk_ref) begin
    if (apply) begin
      applied_coarse <= int'(coarse);
      applied_fine   <= int'(fine);
    end
  end

  initial begin
    forever begin
      @(posedge clk_ref);
      if (count_start) begin
        int  cycles;
        real exact;
        cycles = int'(count_window);
        exact  = cycles * dco(applied_coarse, applied_fine) / FREF;
        phase  = $urandom(seed) % 1000 / 1000.0;
        seed   = seed + 1;
        repeat (cycles) @(posedge clk_ref);
        #0.1;
        count       = 12'(int'($floor(exact + phase)));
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

  task automatic trim(input int band_code);
    band        = band_code[4:0];
    count_index = 0;
    @(negedge clk_ref);
    start = 1'b1;
    @(negedge clk_ref);
    start = 1'b0;
    @(posedge done);
    @(negedge clk_ref);
  endtask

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

    span          = counts[1] - counts[0];
    measured_gain = span * FREF / (64.0 * 768.0);
    first_exact   = 128.0 + (64.0 * ratio - counts[0]) * 768.0 / span;
    // the top band is measured against the band below it
    step_exact    = (2.0 * (counts[2] - counts[0]) - span) * 384.0 / span;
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
    $display("%s: KP %0d (%0.3f), KI %0d (%0.3f), first %0d, step %0d (true %0.1f)",
             name, kp, kp_exact, ki, ki_exact, first_code, band_step, step_true);
  endtask

  // Feeds decisions with a fixed run length for one adaptation window.
  task automatic adapt_window(input int run_length);
    for (int n = 0; n < 4096; n++) begin
      up = ((n / run_length) % 2) == 1;
      @(negedge clk_ref);
    end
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

    // OUT OF RANGE AND NO GAIN
    ndiv = 5'd16;
    gain = 250.0e3;
    base = (4.0e9 + gain * 200.0) / (1.04 ** 14);
    trim(14);
    check("target under the band: result", int'(result), 1);
    base = (4.0e9 - gain * 1300.0) / (1.04 ** 14);
    trim(14);
    check("target over the band: result", int'(result), 2);
    gain = 0.0;
    trim(14);
    check("no gain: result", int'(result), 3);

    // ADAPTATION
    // A run length of 8 gives 7/8 equal pairs, over 0.86 plus the dead band,
    // so KP rises by an eighth and KI follows. A run of 7 (0.857) sits
    // inside the dead band, and a run of 4 (0.75) lowers KP.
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
    check_near("adapt: KI follows KP", int'(ki), 18 * 1200e3 * 256.0 * 2.0 * PI / FREF, 0.52);
    adapt_window(7);
    check("adapt: KP held inside the dead band", int'(kp), 18);
    adapt_window(4);
    repeat (2) @(negedge clk_ref);
    check("adapt: KP down by an eighth", int'(kp), 16);
    adapt = 1'b0;
    repeat (2) @(negedge clk_ref);
    up = 1'b1;
    repeat (5000) @(negedge clk_ref);
    check("adapt off: KP held", int'(kp), 16);

    if (failures == 0) begin
      $display("tb_gain_trim: all checks passed");
      $finish;
    end else begin
      $fatal(1, "tb_gain_trim: %0d checks failed", failures);
    end
  end

endmodule
