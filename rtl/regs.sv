// Register block of the loop logic on the reference clock.
module regs #(
  parameter logic [4:0] RESET_COARSE = 5'd16,
  parameter logic [9:0] RESET_FINE   = 10'd512,
  parameter logic [5:0] RESET_KP     = 6'd16,
  parameter logic [9:0] RESET_KI     = 10'd124,
  parameter logic [4:0] RESET_N      = 5'd16
) (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        reg_write,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,

  // control
  output logic        power_down,
  output logic        warm,               // pulse
  output logic        recalibrate,        // pulse
  output logic        adapt_enable,
  output logic        override_enable,
  output logic [4:0]  ndiv,
  output logic        ndiv_written,       // pulse
  output logic [12:0] crossover,          // kHz
  output logic [12:0] zero,               // kHz
  output logic [7:0]  sigma_j,            // 1/16 ps
  output logic [11:0] adapt_target,       // equal decisions in 4096
  output logic [4:0]  warm_coarse,
  output logic [9:0]  warm_fine,
  output logic [5:0]  warm_kp,
  output logic [9:0]  warm_ki,
  output logic [4:0]  override_coarse,
  output logic [9:0]  override_fine,

  // read-back
  input  logic        locked,
  input  logic        fail,
  input  logic        no_reference,       // tap domain, read as it is
  input  logic        en_gate,            // tap domain, read as it is
  input  logic [3:0]  state,
  input  logic [1:0]  gear,
  input  logic [4:0]  coarse,
  input  logic [9:0]  fine,
  input  logic [5:0]  kp,
  input  logic [9:0]  ki,
  input  logic [9:0]  band_step,
  input  logic        band_step_valid,
  input  logic [11:0] count
);

  // ADDRESS MAP
  localparam logic [3:0] ADDR_CTRL         = 4'h0;
  localparam logic [3:0] ADDR_NDIV         = 4'h1;
  localparam logic [3:0] ADDR_CROSSOVER    = 4'h2;
  localparam logic [3:0] ADDR_ZERO         = 4'h3;
  localparam logic [3:0] ADDR_SIGMA_J      = 4'h4;
  localparam logic [3:0] ADDR_ADAPT_TARGET = 4'h5;
  localparam logic [3:0] ADDR_WARM_COARSE  = 4'h6;
  localparam logic [3:0] ADDR_WARM_FINE    = 4'h7;
  localparam logic [3:0] ADDR_WARM_GAINS   = 4'h8;
  localparam logic [3:0] ADDR_OVERRIDE     = 4'h9;
  localparam logic [3:0] ADDR_STATUS       = 4'hA;
  localparam logic [3:0] ADDR_CODES        = 4'hB;
  localparam logic [3:0] ADDR_GAINS        = 4'hC;
  localparam logic [3:0] ADDR_BAND_STEP    = 4'hD;
  localparam logic [3:0] ADDR_COUNT        = 4'hE;

  function automatic logic [4:0] clamp_ratio(input logic [15:0] value);
    if (value < 16'd10)
      return 5'd10;
    else if (value > 16'd16)
      return 5'd16;
    else
      return value[4:0];
  endfunction

  // WRITES
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      power_down      <= 1'b0;
      warm            <= 1'b0;
      recalibrate     <= 1'b0;
      adapt_enable    <= 1'b1;
      override_enable <= 1'b0;
      ndiv            <= RESET_N;
      ndiv_written    <= 1'b0;
      crossover       <= 13'd4000;
      zero            <= 13'd1200;
      sigma_j         <= 8'd64;
      adapt_target    <= 12'd3460;
      warm_coarse     <= RESET_COARSE;
      warm_fine       <= RESET_FINE;
      warm_kp         <= RESET_KP;
      warm_ki         <= RESET_KI;
      override_coarse <= RESET_COARSE;
      override_fine   <= RESET_FINE;
    end else begin
      warm         <= 1'b0;
      recalibrate  <= 1'b0;
      ndiv_written <= 1'b0;
      if (reg_write) begin
        case (reg_addr)
          ADDR_CTRL: begin
            power_down   <= reg_wdata[0];
            warm         <= reg_wdata[1];
            recalibrate  <= reg_wdata[2];
            adapt_enable <= reg_wdata[3];
            override_enable <= reg_wdata[4];
          end
          ADDR_NDIV: begin
            ndiv         <= clamp_ratio(reg_wdata);
            ndiv_written <= 1'b1;
          end
          ADDR_CROSSOVER:    crossover    <= reg_wdata[12:0];
          ADDR_ZERO:         zero         <= reg_wdata[12:0];
          ADDR_SIGMA_J:      sigma_j      <= reg_wdata[7:0];
          ADDR_ADAPT_TARGET: adapt_target <= reg_wdata[11:0];
          ADDR_WARM_COARSE:  warm_coarse  <= reg_wdata[4:0];
          ADDR_WARM_FINE:    warm_fine    <= reg_wdata[9:0];
          ADDR_WARM_GAINS: begin
            warm_kp <= reg_wdata[5:0];
            warm_ki <= reg_wdata[15:6];
          end
          ADDR_OVERRIDE: begin
            override_coarse <= reg_wdata[4:0];
            override_fine   <= reg_wdata[14:5];
          end
          default: ;
        endcase
      end
    end
  end

  // READS
  // Status reads need no clock, so the flags can be read with no reference.
  always_comb begin
    reg_rdata = '0;
    case (reg_addr)
      ADDR_CTRL:         reg_rdata[4:0]  = {override_enable, adapt_enable, 2'b00, power_down};
      ADDR_NDIV:         reg_rdata[4:0]  = ndiv;
      ADDR_CROSSOVER:    reg_rdata[12:0] = crossover;
      ADDR_ZERO:         reg_rdata[12:0] = zero;
      ADDR_SIGMA_J:      reg_rdata[7:0]  = sigma_j;
      ADDR_ADAPT_TARGET: reg_rdata[11:0] = adapt_target;
      ADDR_WARM_COARSE:  reg_rdata[4:0]  = warm_coarse;
      ADDR_WARM_FINE:    reg_rdata[9:0]  = warm_fine;
      ADDR_WARM_GAINS:   reg_rdata       = {warm_ki, warm_kp};
      ADDR_OVERRIDE:     reg_rdata[14:0] = {override_fine, override_coarse};
      ADDR_STATUS:       reg_rdata[9:0]  = {gear, state, en_gate, no_reference, fail, locked};
      ADDR_CODES:        reg_rdata[14:0] = {fine, coarse};
      ADDR_GAINS:        reg_rdata       = {ki, kp};
      ADDR_BAND_STEP:    reg_rdata[10:0] = {band_step_valid, band_step};
      ADDR_COUNT:        reg_rdata[11:0] = count;
      default: ;
    endcase
  end

endmodule
