// Reset test: every output of the loop logic must be known from reset on, with and without a reference.
module reset_test;
  timeunit 1ns;
  timeprecision 1ps;

  logic        clk_ref     = 1'b0;
  logic        ref_running = 1'b0;
  logic        rst_n       = 1'b1;
  logic        up          = 1'b0;
  logic [3:0]  reg_addr    = '0;
  logic [15:0] reg_rdata;
  logic        bias_en, dco_en, dith, s, restart, en_gate, locked, fail, no_reference;
  logic [30:0] ct;
  logic [126:0] fc;
  logic [31:0] pp;
  logic [3:0]  p;
  logic [63:0] frequency_bits;
  logic        dco_clock, clk_tap;
  logic [3:0]  j;

  // Inputs other than the clocks are driven known from time zero, as the
  // chip's own pins would be. The ring runs from the preset band as soon as
  // dco_en is high, so its tap clock needs no reference.
  assign frequency_bits = (dco_en === 1'b1) ? $realtobits(3.2e9) : '0;

  dco_model dco (
    .frequency_bits (frequency_bits),
    .clock          (dco_clock),
    .j              (j),
    .clk_tap        (clk_tap)
  );

  flebo_ctrl dut (
    .clk_ref      (clk_ref),
    .rst_n        (rst_n),
    .clk_tap      (clk_tap),
    .j            (j),
    .up           (up),
    .reg_write    (1'b0),
    .reg_addr     (reg_addr),
    .reg_wdata    (16'h0000),
    .reg_rdata    (reg_rdata),
    .bias_en      (bias_en),
    .dco_en       (dco_en),
    .ct           (ct),
    .fc           (fc),
    .dith         (dith),
    .pp           (pp),
    .p            (p),
    .s            (s),
    .restart      (restart),
    .en_gate      (en_gate),
    .locked       (locked),
    .fail         (fail),
    .no_reference (no_reference)
  );

  always #2 if (ref_running) clk_ref = !clk_ref; else clk_ref = 1'b0;
  always @(negedge clk_ref) up <= !up;

  // UNKNOWN OUTPUTS
  // An output bit counts once if it is ever unknown at a sample after reset
  // is asserted. reg_rdata is read at every address at each sample.
  logic [202:0] outputs_unknown = '0;
  logic [15:0]  rdata_unknown   = '0;
  logic [202:0] outputs;

  assign outputs = {bias_en, dco_en, ct, fc, dith, pp, p, s, restart, en_gate, locked, fail, no_reference};

  task automatic sample();
    for (int address = 0; address < 16; address++) begin
      reg_addr = address[3:0];
      #0.01;
      for (int bit_index = 0; bit_index < 16; bit_index++)
        if (reg_rdata[bit_index] !== 1'b0 && reg_rdata[bit_index] !== 1'b1)
          rdata_unknown[bit_index] = 1'b1;
    end
    for (int bit_index = 0; bit_index < 203; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
        outputs_unknown[bit_index] = 1'b1;
  endtask

  task automatic run_sampled(input int samples, input real spacing);
    repeat (samples) begin
      #(spacing);
      sample();
    end
  endtask

  int unknowns_running;
  int unknowns_no_reference;
  int unknowns;

  initial begin
    // REFERENCE RUNNING
    // Reset falls after time zero and is released with both clocks running.
    ref_running = 1'b1;
    #1 rst_n = 1'b0;
    run_sampled(10, 2.0);
    rst_n = 1'b1;
    run_sampled(200, 10.0);
    unknowns_running = $countones(outputs_unknown) + $countones(rdata_unknown);
    $display("# reference running: %0d unknown output bits", unknowns_running);

    // REFERENCE HELD LOW FROM RESET
    // Long enough for the start-up timeout, 4095 tap cycles at 400 MHz.
    outputs_unknown = '0;
    rdata_unknown   = '0;
    ref_running     = 1'b0;
    #10 rst_n = 1'b0;
    run_sampled(10, 2.0);
    rst_n = 1'b1;
    run_sampled(120, 100.0);
    unknowns_no_reference = $countones(outputs_unknown) + $countones(rdata_unknown);
    $display("# reference held low: %0d unknown output bits, no_reference %b, fail %b, en_gate %b, lock %b",
             unknowns_no_reference, no_reference, fail, en_gate, locked);

    unknowns = unknowns_running + unknowns_no_reference;
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
