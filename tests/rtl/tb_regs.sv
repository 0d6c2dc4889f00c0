// Register map testbench: reset values, writes, clamping, pulses and read-back.
module tb_regs;
  timeunit 1ns;
  timeprecision 1ps;

  logic        clk_ref   = 1'b0;
  logic        rst_n     = 1'b1;
  logic        reg_write = 1'b0;
  logic [3:0]  reg_addr  = '0;
  logic [15:0] reg_wdata = '0;
  logic [15:0] reg_rdata;
  logic        power_down, warm, recalibrate, adapt_enable, override_enable, ndiv_written;
  logic [4:0]  ndiv, warm_coarse, override_coarse;
  logic [12:0] crossover, zero;
  logic [7:0]  sigma_j;
  logic [11:0] adapt_target;
  logic [9:0]  warm_fine, override_fine, warm_ki;
  logic [5:0]  warm_kp;
  int          failures  = 0;
  int          warm_pulses, recalibrate_pulses, ndiv_pulses;

  regs #(
    .RESET_COARSE (5'd14),
    .RESET_FINE   (10'd181),
    .RESET_KP     (6'd22),
    .RESET_KI     (10'd170),
    .RESET_N      (5'd13)
  ) dut (
    .clk_ref         (clk_ref),
    .rst_n           (rst_n),
    .reg_write       (reg_write),
    .reg_addr        (reg_addr),
    .reg_wdata       (reg_wdata),
    .reg_rdata       (reg_rdata),
    .power_down      (power_down),
    .warm            (warm),
    .recalibrate     (recalibrate),
    .adapt_enable    (adapt_enable),
    .override_enable (override_enable),
    .ndiv            (ndiv),
    .ndiv_written    (ndiv_written),
    .crossover       (crossover),
    .zero            (zero),
    .sigma_j         (sigma_j),
    .adapt_target    (adapt_target),
    .warm_coarse     (warm_coarse),
    .warm_fine       (warm_fine),
    .warm_kp         (warm_kp),
    .warm_ki         (warm_ki),
    .override_coarse (override_coarse),
    .override_fine   (override_fine),
    .locked          (1'b1),
    .fail            (1'b0),
    .no_reference    (1'b1),
    .en_gate         (1'b0),
    .state           (4'd8),
    .gear            (2'd2),
    .coarse          (5'd19),
    .fine            (10'd777),
    .kp              (6'd15),
    .ki              (10'd116),
    .band_step       (10'd603),
    .band_step_valid (1'b1),
    .count           (12'd2048)
  );

  always #2 clk_ref = !clk_ref;

  always @(posedge clk_ref) begin
    if (warm) warm_pulses++;
    if (recalibrate) recalibrate_pulses++;
    if (ndiv_written) ndiv_pulses++;
  end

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
    @(negedge clk_ref);
  endtask

  task automatic read_reg(input string name, input int address, input int want);
    reg_addr = address[3:0];
    #0.1 check(name, int'(reg_rdata), want);
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #1 rst_n = 1'b1;

    // RESET VALUES
    read_reg("CTRL", 0, 32'h0008);
    read_reg("NDIV", 1, 13);
    read_reg("CROSSOVER", 2, 4000);
    read_reg("ZERO", 3, 1200);
    read_reg("SIGMA_J", 4, 64);
    read_reg("ADAPT_TARGET", 5, 3460);
    read_reg("WARM_COARSE", 6, 14);
    read_reg("WARM_FINE", 7, 181);
    read_reg("WARM_GAINS", 8, 170 * 64 + 22);
    read_reg("OVERRIDE", 9, 181 * 32 + 14);

    // READ-ONLY
    read_reg("STATUS", 10, 32'h0285);
    read_reg("CODES", 11, 777 * 32 + 19);
    read_reg("GAINS", 12, 116 * 64 + 15);
    read_reg("BAND_STEP", 13, 1024 + 603);
    read_reg("COUNT", 14, 2048);
    read_reg("unused address", 15, 0);
    write_reg(10, 32'hffff);
    read_reg("STATUS ignores writes", 10, 32'h0285);

    // WRITES
    write_reg(2, 3000);
    write_reg(3, 900);
    write_reg(4, 48);
    write_reg(5, 3600);
    write_reg(6, 7);
    write_reg(7, 300);
    write_reg(8, 100 * 64 + 12);
    write_reg(9, 512 * 32 + 20);
    read_reg("CROSSOVER written", 2, 3000);
    read_reg("ZERO written", 3, 900);
    read_reg("SIGMA_J written", 4, 48);
    read_reg("ADAPT_TARGET written", 5, 3600);
    check("warm codes", int'(warm_coarse) * 1024 + int'(warm_fine), 7 * 1024 + 300);
    check("warm gains", int'(warm_kp) * 1024 + int'(warm_ki), 12 * 1024 + 100);
    check("override codes", int'(override_coarse) * 1024 + int'(override_fine), 20 * 1024 + 512);

    // CONTROL PULSES
    write_reg(0, 32'h0002);
    write_reg(0, 32'h0004);
    check("one warm pulse", warm_pulses, 1);
    check("one recalibrate pulse", recalibrate_pulses, 1);
    read_reg("pulse bits read 0, adapt cleared", 0, 0);
    write_reg(0, 32'h0019);
    check("power down", int'(power_down), 1);
    check("adapt", int'(adapt_enable), 1);
    check("override", int'(override_enable), 1);

    // DIVIDER RATIO
    write_reg(1, 11);
    check("N = 11", int'(ndiv), 11);
    write_reg(1, 9);
    check("N = 9 clamps to 10", int'(ndiv), 10);
    write_reg(1, 17);
    check("N = 17 clamps to 16", int'(ndiv), 16);
    write_reg(1, 65535);
    check("N = 65535 clamps to 16", int'(ndiv), 16);
    check("one pulse a write of N", ndiv_pulses, 4);

    if (failures == 0) begin
      $display("tb_regs: all checks passed");
      $finish;
    end else begin
      $fatal(1, "tb_regs: %0d checks failed", failures);
    end
  end

endmodule
