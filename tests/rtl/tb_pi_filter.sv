// Known-answer testbench for the PI loop filter.
module tb_pi_filter;
  timeunit 1ns;
  timeprecision 1ps;

  localparam logic [4:0] RESET_COARSE = 5'd12;
  localparam logic [9:0] RESET_FINE   = 10'd300;

  logic        clk_ref         = 1'b0;
  logic        rst_n           = 1'b1;
  logic        hold            = 1'b0;
  logic        run             = 1'b0;
  logic        load            = 1'b0;
  logic [4:0]  load_coarse     = '0;
  logic [9:0]  load_fine       = '0;
  logic        up              = 1'b0;
  logic [1:0]  gear            = '0;
  logic [1:0]  landing         = '0;
  logic [5:0]  kp              = '0;
  logic [9:0]  ki              = '0;
  logic        handover_enable = 1'b0;
  logic [9:0]  band_step       = '0;
  logic        handover;
  logic [4:0]  coarse;
  logic [9:0]  fine;
  logic [30:0] ct;
  logic [126:0] fc;
  logic [31:0] pp;
  int          failures        = 0;

  pi_filter #(
    .RESET_COARSE (RESET_COARSE),
    .RESET_FINE   (RESET_FINE)
  ) dut (
    .clk_ref         (clk_ref),
    .rst_n           (rst_n),
    .hold            (hold),
    .run             (run),
    .load            (load),
    .load_coarse     (load_coarse),
    .load_fine       (load_fine),
    .up              (up),
    .gear            (gear),
    .landing         (landing),
    .kp              (kp),
    .ki              (ki),
    .handover_enable (handover_enable),
    .band_step       (band_step),
    .handover        (handover),
    .coarse          (coarse),
    .fine            (fine),
    .ct              (ct),
    .fc              (fc),
    .pp              (pp)
  );

  always #2 clk_ref = !clk_ref;

  // HELPERS
  // Inputs change on the falling edge, as they do behind the BBPD retiming
  // flop, and the outputs are read on the falling edge before that.
  task automatic check(input string name, input int got, input int want);
    if (got == want) begin
      $display("PASS %s: %0d", name, got);
    end else begin
      $display("FAIL %s: %0d, expected %0d", name, got, want);
      failures++;
    end
  endtask

  // The thermometer lines must always agree with the binary codes.
  task automatic check_lines(input string name);
    check({name, ": ct is a thermometer of coarse"}, int'(ct == 31'((32'd1 << coarse) - 1)), 1);
    check({name, ": fc is a thermometer"}, int'(fc == 127'((128'd1 << $countones(fc)) - 1)), 1);
    check({name, ": fc holds fine[9:3] cells"}, $countones(fc), int'(fine[9:3]));
  endtask

  // The code word in fine LSB. The three bits below the cells go to the DSM.
  function automatic int word();
    return int'(fine);
  endfunction

  task automatic cycles(input int count);
    repeat (count) @(negedge clk_ref);
  endtask

  task automatic load_codes(input int band, input int code);
    run         = 1'b0;
    load_coarse = band[4:0];
    load_fine   = code[9:0];
    load        = 1'b1;
    cycles(1);
    load        = 1'b0;
  endtask

  // Runs up for a number of cycles and returns the code word with the last
  // decision still applied.
  task automatic run_up(input int count, output int result);
    up  = 1'b1;
    run = 1'b1;
    cycles(count);
    run = 1'b0;
    cycles(1);
    result = word();
    cycles(1);
  endtask

  int kp_cells_list[2] = '{4, 32};
  int previous;
  int after;
  int short_word;
  int long_word;
  int ki_effective;
  int kp_cells;
  int kp_total;
  int changed_together;
  int jump;

  initial begin
    // RESET
    #1 rst_n = 1'b0;
    #0.5;
    check("reset coarse", int'(coarse), 12);
    check("reset fine", int'(fine), 300);
    check("reset bank off", int'(pp), 0);
    check_lines("reset");
    @(negedge clk_ref);
    rst_n = 1'b1;
    cycles(2);

    // HOLD WITH RUN LOW
    kp = 6'd8;
    ki = 10'd256;
    up = 1'b1;
    cycles(4);
    check("run low holds the code", word(), 300);
    check("run low keeps the bank off", int'(pp), 0);

    // LOAD
    load_codes(21, 1000);
    check("load coarse on the next edge", int'(coarse), 21);
    check("load fine on the next edge", int'(fine), 1000);
    check_lines("load 21/1000");
    load_codes(0, 63);
    check_lines("load 0/63");
    load_codes(31, 64);
    check_lines("load 31/64");
    load_codes(5, 1023);
    check("load 5/1023: every fine line on", int'(&fc), 1);
    check_lines("load 5/1023");
    load_codes(5, 7);
    check_lines("load 5/7");

    // PROPORTIONAL BANK
    // KP cells while up, none while down, and the word KP/8 LSB under the
    // integral, so the DAC swings by KP/8 LSB either side of it. The word is
    // rounded to whole LSB: 5/8 under 500 reads 499 and 3/8 under it 500.
    kp = 6'd5;
    ki = 10'd0;
    load_codes(16, 500);
    up  = 1'b1;
    run = 1'b1;
    cycles(3);
    check("bank up is KP cells", int'(pp), 32'h1f);
    check("word KP/8 LSB under the integral, up", word(), 499);
    up = 1'b0;
    cycles(3);
    check("bank down is empty", int'(pp), 0);
    check("word KP/8 LSB under the integral, down", word(), 499);
    kp = 6'd3;
    cycles(3);
    check("word 3/8 LSB under the integral rounds up", word(), 500);
    check_lines("word 500");
    kp = 6'd5;
    kp = 6'd40;
    up = 1'b1;
    cycles(3);
    check("bank holds at most 32 cells", int'($countones(pp)), 32);
    kp = 6'd8;

    // LATENCY
    // up set after a falling edge reaches the bank on the second rising edge.
    up = 1'b0;
    cycles(3);
    up = 1'b1;
    cycles(1);
    check("latency, first edge", int'(pp), 0);
    cycles(1);
    check("latency, second edge", int'(pp), 32'hff);
    up = 1'b0;
    cycles(1);
    check("latency down, first edge", int'(pp), 32'hff);
    cycles(1);
    check("latency down, second edge", int'(pp), 0);
    run = 1'b0;

    // INTEGRAL PATH
    // In gear 0 the proportional step is all in the bank, so the word only
    // shows the integral.
    kp = 6'd8;
    ki = 10'd256;
    load_codes(16, 500);
    run_up(8, after);
    check("integral 8 cycles of +1/8, less KP/8", after, 500);
    load_codes(16, 500);
    ki = 10'd3;
    run_up(341, after);
    check("guard bits 341 x 3/2048, less KP/8, rounded", after, 499);
    run_up(1, after);
    check("guard bits 342 x 3/2048, less KP/8, rounded", after, 500);

    // GEARS
    // Each gear's KP/KI ratio, taken from the outputs: KI from the slope of
    // the word, KP from the word and the bank with the last decision up. The
    // runs are 16 and 48 cycles long, so every term of the word is a whole
    // LSB and its rounding is exact. The ratio is the proportional step
    // either side of the integral over the integral step, in cycles, and must
    // be at least 3 times the 2.5-cycle latency.
    kp = 6'd16;
    ki = 10'd128;
    for (int g = 0; g < 4; g++) begin
      gear = g[1:0];
      load_codes(16, 400);
      run_up(16, short_word);
      load_codes(16, 400);
      run_up(48, long_word);
      ki_effective = (long_word - short_word) * 64;
      kp_total     = 8 * (short_word - 400 - ki_effective / 128) + 2 * 16;
      check($sformatf("gear %0d: KI step in 1/2048 LSB", g), ki_effective, (g == 0) ? 128 : (g == 1) ? 512 : (g == 2) ? 2048 : 4096);
      check($sformatf("gear %0d: KP step in 1/8 LSB", g), kp_total, 16 << g);
      check($sformatf("gear %0d: KP/KI of at least 7.5 cycles", g), int'(256 * kp_total >= 7.5 * ki_effective), 1);
      $display("gear %0d: KP/KI = %0.1f cycles", g, 256.0 * kp_total / ki_effective);
    end

    // LANDING GAINS
    // Fixed after a handover, whatever KP and KI the trim has left: 64 LSB
    // either side and 4 LSB a cycle first, then 16 LSB and 1/2 LSB.
    for (int stage = 2; stage >= 1; stage--) begin
      foreach (kp_cells_list[n]) begin
        kp      = kp_cells_list[n][5:0];
        ki      = 10'(8 * kp_cells_list[n]);
        landing = stage[1:0];
        load_codes(16, 400);
        run_up(16, short_word);
        load_codes(16, 400);
        run_up(48, long_word);
        ki_effective = (long_word - short_word) * 64;
        kp_total     = 8 * (short_word - 400 - ki_effective / 128) + 2 * int'(kp);
        check($sformatf("landing %0d, KP %0d: KI step in 1/2048 LSB", stage, kp), ki_effective, (stage == 2) ? 8192 : 1024);
        check($sformatf("landing %0d, KP %0d: KP step in 1/8 LSB", stage, kp), kp_total, (stage == 2) ? 512 : 128);
      end
    end
    landing = 2'd0;

    // KI LIMIT
    // A KI too large for its KP is held at 8 cycles, and KP = 0 stops the
    // integral as well.
    gear = 2'd0;
    kp   = 6'd4;
    ki   = 10'd1000;
    load_codes(16, 400);
    run_up(16, short_word);
    load_codes(16, 400);
    run_up(48, long_word);
    check("KI held to KP/8", (long_word - short_word) * 64, 128);
    kp = 6'd0;
    load_codes(16, 400);
    run_up(16, short_word);
    check("no integral with KP = 0", short_word, 400);

    // HANDOVER UP
    // Near the top, coarse steps up and the integral drops by the band step
    // on the same output edge, landing at least 128 LSB from the bottom.
    kp              = 6'd32;
    ki              = 10'd1023;
    gear            = 2'd0;
    band_step       = 10'd300;
    handover_enable = 1'b1;
    load_codes(10, 880);
    up  = 1'b1;
    run = 1'b1;
    changed_together = 1;
    previous = word();
    for (int n = 0; n < 40 && coarse == 5'd10; n++) begin
      previous = word();
      cycles(1);
      if (coarse != 5'd10 && word() >= previous)
        changed_together = 0;
    end
    run = 1'b0;
    check("handover up: coarse", int'(coarse), 11);
    check("handover up: fine moved on the same edge", changed_together, 1);
    check("handover up: fine lands 300 LSB lower", int'(fine >= 10'd590 && fine <= 10'd597), 1);
    check("handover up: lands 128 LSB or more from the bottom", int'(fine >= 10'd128), 1);
    cycles(2);

    // HANDOVER DOWN
    load_codes(10, 140);
    up  = 1'b0;
    run = 1'b1;
    for (int n = 0; n < 40 && coarse == 5'd10; n++)
      cycles(1);
    run = 1'b0;
    check("handover down: coarse", int'(coarse), 9);
    check("handover down: fine lands 300 LSB higher", int'(fine >= 10'd416 && fine < 10'd428), 1);
    check("handover down: lands 128 LSB or more from the top", int'(fine < 10'd896), 1);
    check_lines("after handover");

    // BAND STEP LEARNING
    // The integral settles 350 LSB below the code it left, so after 256
    // cycles in gear 0 the next handover up moves by 350. A handover down
    // keeps the calibrated 300, and a load restores it for both.
    kp              = 6'd32;
    ki              = 10'd1023;
    band_step       = 10'd300;
    handover_enable = 1'b1;
    load_codes(10, 880);
    up  = 1'b1;
    run = 1'b1;
    for (int n = 0; n < 100 && coarse == 5'd10; n++)
      cycles(1);
    check("learning: first handover", int'(coarse), 11);
    up = 1'b0;
    cycles(100);
    for (int n = 0; n < 300; n++) begin
      up = n[0];
      cycles(1);
    end
    up = 1'b1;
    for (int n = 0; n < 2000 && coarse == 5'd11; n++) begin
      previous = word();
      cycles(1);
    end
    jump = previous - word();
    check("learned rise: coarse", int'(coarse), 12);
    check("learned rise: integral drops by the settled step", int'(jump >= 348 && jump <= 351), 1);
    up = 1'b0;
    for (int n = 0; n < 2000 && coarse == 5'd12; n++) begin
      previous = word();
      cycles(1);
    end
    jump = word() - previous;
    check("fall keeps the calibrated step", int'(jump >= 299 && jump <= 301), 1);
    run = 1'b0;
    load_codes(10, 880);
    up  = 1'b1;
    run = 1'b1;
    for (int n = 0; n < 40 && coarse == 5'd10; n++) begin
      previous = word();
      cycles(1);
    end
    run  = 1'b0;
    jump = previous - word();
    check("a load restores the calibrated step", int'(jump >= 299 && jump <= 301), 1);

    // NO LEARNING ABOVE GEAR 0
    // The same settling in gear 2 leaves the step as calibrated. The next
    // handover comes in gear 2 as well, whose 2 LSB of integral a cycle
    // show in the jump.
    load_codes(10, 880);
    up  = 1'b1;
    run = 1'b1;
    for (int n = 0; n < 100 && coarse == 5'd10; n++)
      cycles(1);
    check("gear 2: first handover", int'(coarse), 11);
    gear = 2'd2;
    up   = 1'b0;
    cycles(25);
    for (int n = 0; n < 300; n++) begin
      up = n[0];
      cycles(1);
    end
    up = 1'b1;
    for (int n = 0; n < 2000 && coarse == 5'd11; n++) begin
      previous = word();
      cycles(1);
    end
    run  = 1'b0;
    gear = 2'd0;
    jump = previous - word();
    check("no learning in gear 2", int'(jump >= 297 && jump <= 299), 1);
    cycles(2);

    // NO HANDOVER
    // Not when disabled, and never past the top band.
    handover_enable = 1'b0;
    load_codes(10, 880);
    run_up(40, after);
    check("no handover when disabled", int'(coarse), 10);
    handover_enable = 1'b1;
    load_codes(31, 880);
    run_up(300, after);
    check("no handover from the top band", int'(coarse), 31);
    check("top band saturates, KP/8 under the top, rounded", int'(fine), 1020);
    handover_enable = 1'b0;

    // HOLD
    // Nothing moves while the reference is lost, loads included.
    kp = 6'd8;
    ki = 10'd256;
    load_codes(16, 500);
    up  = 1'b1;
    run = 1'b1;
    cycles(4);
    previous = word();
    kp_cells = int'(pp);
    hold = 1'b1;
    up   = 1'b0;
    cycles(10);
    load = 1'b1;
    cycles(1);
    load = 1'b0;
    check("hold keeps the word", word(), previous);
    check("hold keeps the bank", int'(pp), kp_cells);
    check("hold keeps coarse", int'(coarse), 16);
    hold = 1'b0;
    run  = 1'b0;
    cycles(2);

    // SATURATION
    kp   = 6'd32;
    ki   = 10'd1023;
    gear = 2'd3;
    load_codes(16, 1023);
    run_up(10, after);
    check("top end", after, 1023);
    check_lines("top end");
    load_codes(16, 0);
    up  = 1'b0;
    run = 1'b1;
    cycles(10);
    run = 1'b0;
    cycles(1);
    check("bottom end", word(), 0);
    check("bottom end: every fine line off", int'(fc == '0), 1);
    gear = 2'd0;

    // LOAD OVER RUN
    up          = 1'b1;
    run         = 1'b1;
    load_coarse = 5'd3;
    load_fine   = 10'd700;
    load        = 1'b1;
    cycles(1);
    load        = 1'b0;
    run         = 1'b0;
    check("load wins over run", word(), 700);
    check("load clears the bank", int'(pp), 0);

    if (failures == 0) begin
      $display("tb_pi_filter: all checks passed");
      $finish;
    end else begin
      $fatal(1, "tb_pi_filter: %0d checks failed", failures);
    end
  end

endmodule
