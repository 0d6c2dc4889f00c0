// Wrapper of the loop logic for d_cosim in the loop deck.
module flebo_cosim #(
  // Plain integers, so that -G values need no size on the command line
  parameter int unsigned RESET_COARSE = 16,
  parameter int unsigned RESET_FINE   = 512,
  parameter int unsigned RESET_KP     = 16,
  parameter int unsigned RESET_KI     = 124,
  parameter int unsigned RESET_N      = 16,
  parameter int unsigned RESET_RUN    = 0,
  // Output bits sent inverted, so that every word reads 0 after reset (see OUTPUTS)
  parameter int unsigned FLIP_0       = 0,
  parameter int unsigned FLIP_1       = 0,
  parameter int unsigned FLIP_2       = 0,
  parameter int unsigned FLIP_3       = 0,
  parameter int unsigned FLIP_4       = 0,
  parameter int unsigned FLIP_5       = 0,
  parameter int unsigned FLIP_6       = 0
) (
  input  logic [7:0]  din,      // {j[3:0], up, clk_tap, clk_ref, rst_n}
  output logic [31:0] dout_0,   // pp[31:0]
  output logic [31:0] dout_1,   // {dith, ct[30:0]}
  output logic [31:0] dout_2,   // {en_gate, restart, s, p[3:0], dco_en, bias_en, fc[126:104]}
  output logic [31:0] dout_3,   // fc[103:72]
  output logic [31:0] dout_4,   // fc[71:40]
  output logic [19:0] dout_5,   // fc[39:20]
  output logic [19:0] dout_6    // fc[19:0]
);

  // PORT WIDTHS
  // The ngspice shim handles ports of at most 32 bits, and vlnggen lists them
  // by Verilator's size class before declaration order. Every output is 17 to
  // 32 bits wide, so the deck sees them in the order declared here, and the
  // last 40 fine lines are split in two halves to keep both in that class.

  // INPUTS
  // Every flop starts at 0 in this two-state model, and an input that is
  // already low at the first evaluation gives no edge. The deck must take
  // rst_n from high to low after time zero. Otherwise reset only lands on a
  // clock edge that finds rst_n low, and the codes and N read 0 until then.
  logic       rst_n;
  logic       clk_ref;
  logic       clk_tap;
  logic       up;
  logic [3:0] j;

  assign {j, up, clk_tap, clk_ref, rst_n} = din;

  // OUTPUTS
  logic        bias_en;
  logic        dco_en;
  logic [30:0] ct;
  logic [126:0] fc;
  logic        dith;
  logic [31:0] pp;
  logic [3:0]  p;
  logic        s;
  logic        restart;
  logic        en_gate;
  logic [15:0] unused_rdata;
  logic        unused_locked;
  logic        unused_fail;
  logic        unused_no_reference;

  // d_cosim holds every output at 0 until the logic first runs, so the deck's operating point sees 0 on every
  // word. A bit that is 1 after reset is sent inverted and restored by the deck, which then starts with every line
  // already at its reset level instead of moving them all at once after reset.
  assign dout_0 = pp ^ FLIP_0;
  assign dout_1 = {dith, ct} ^ FLIP_1;
  assign dout_2 = {en_gate, restart, s, p, dco_en, bias_en, fc[126:104]} ^ FLIP_2;
  assign dout_3 = fc[103:72] ^ FLIP_3;
  assign dout_4 = fc[71:40] ^ FLIP_4;
  assign dout_5 = fc[39:20] ^ 20'(FLIP_5);
  assign dout_6 = fc[19:0] ^ 20'(FLIP_6);

  flebo_ctrl #(
    .RESET_COARSE (5'(RESET_COARSE)),
    .RESET_FINE   (10'(RESET_FINE)),
    .RESET_KP     (6'(RESET_KP)),
    .RESET_KI     (10'(RESET_KI)),
    .RESET_N      (5'(RESET_N)),
    .RESET_RUN    (1'(RESET_RUN))
  ) logic_top (
    .clk_ref,
    .rst_n,
    .clk_tap,
    .j,
    .up,
    .reg_write (1'b0),
    .reg_addr  (4'h0),
    .reg_wdata (16'h0000),
    .reg_rdata (unused_rdata),
    .bias_en,
    .dco_en,
    .ct,
    .fc,
    .dith,
    .pp,
    .p,
    .s,
    .restart,
    .en_gate,
    .locked       (unused_locked),
    .fail         (unused_fail),
    .no_reference (unused_no_reference)
  );

endmodule
