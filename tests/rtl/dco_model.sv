// Behavioural DCO with the divide-by-8 Johnson tap, for the testbenches.
module dco_model (
  input  logic [63:0] frequency_bits,   // $realtobits of the frequency in Hz, 0 stops the ring
  output logic        clock,
  output logic [3:0]  j,
  output logic        clk_tap
);
  timeunit 1ns;
  timeprecision 1ps;

  // Edge times are kept in a real and rounded only when waited for, so the
  // 1 ps grid never pulls the mean frequency. Period jitter goes on each
  // rising edge, so the phase of the ring wanders as a random walk.
  real frequency;
  real next_edge;
  int  jitter_fs = 0;     // rms period jitter of each output cycle, set by a testbench
  int  jitter_seed = 5;

  initial begin
    clock     = 1'b0;
    j         = 4'b0000;
    next_edge = 0.0;
    forever begin
      frequency = $bitstoreal(frequency_bits);
      if (frequency <= 0.0) begin
        @(frequency_bits);
        next_edge = $realtime;
      end else begin
        next_edge = next_edge + 0.5e9 / frequency;
        if (!clock && jitter_fs > 0)
          next_edge = next_edge + $dist_normal(jitter_seed, 0, jitter_fs) * 1.0e-6;
        #(next_edge - $realtime);
        clock = !clock;
        if (clock)
          j = {!j[0], j[3:1]};
      end
    end
  end

  assign clk_tap = j[3];

endmodule

// The same DCO following the code lines of flebo_ctrl. Bands lie 4 % apart and the
// fine range spans 1.8 band steps with a slight bow, in cells of 8 fine LSB for fc
// and dith and a quarter LSB for each proportional cell.
module dco_codes (
  input  logic         dco_en,
  input  logic [30:0]  ct,
  input  logic [126:0] fc,
  input  logic         dith,
  input  logic [31:0]  pp,
  output logic         clock,
  output logic [3:0]   j,
  output logic         clk_tap
);
  timeunit 1ns;
  timeprecision 1ps;

  localparam real BASE = 4.0e9 / (1.04 ** 15);

  real         code;
  real         x;
  logic [63:0] frequency_bits = '0;

  always @(dco_en, ct, fc, dith, pp) begin
    code = 8.0 * ($countones(fc) + dith) + 0.25 * $countones(pp);
    x    = (code - 512.0) / 1024.0;
    frequency_bits = (dco_en === 1'b1)
                     ? $realtobits(BASE * (1.04 ** $countones(ct)) * (1.0 + 0.072 * x + 0.004 * x * x))
                     : '0;
  end

  dco_model ring (
    .frequency_bits (frequency_bits),
    .clock          (clock),
    .j              (j),
    .clk_tap        (clk_tap)
  );

endmodule
