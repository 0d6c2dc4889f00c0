// Testbench for the output gate enable and its read-back.
module tb_out_gate;
  timeunit 1ns;
  timeprecision 1ps;

  logic clk_ref      = 1'b0;
  logic clk_tap      = 1'b0;
  logic rst_n        = 1'b1;
  logic open_request = 1'b0;
  logic en_gate, gate_open;
  int   failures     = 0;
  int   tap_edges;

  out_gate dut (
    .clk_ref      (clk_ref),
    .ref_rst_n    (rst_n),
    .clk_tap      (clk_tap),
    .tap_rst_n    (rst_n),
    .open_request (open_request),
    .en_gate      (en_gate),
    .gate_open    (gate_open)
  );

  always #2 clk_ref = !clk_ref;
  always #0.8 clk_tap = !clk_tap;     // 625 MHz tap

  always @(posedge clk_tap) tap_edges++;

  task automatic check(input string name, input int got, input int want);
    if (got == want) begin
      $display("PASS %s: %0d", name, got);
    end else begin
      $display("FAIL %s: %0d, expected %0d", name, got, want);
      failures++;
    end
  endtask

  // en_gate changes only just after a tap edge, never between them.
  real last_tap_edge;
  int  off_edge_changes;
  always @(posedge clk_tap) last_tap_edge = $realtime;
  always @(en_gate) if ($realtime - last_tap_edge > 0.01 && $realtime > 1.0) off_edge_changes++;

  initial begin
    #0.3 rst_n = 1'b0;
    #0.2;
    check("closed in reset", int'(en_gate), 0);
    #10 rst_n = 1'b1;
    #20;
    check("closed out of reset", int'(en_gate), 0);

    // OPEN
    @(negedge clk_ref);
    open_request = 1'b1;
    tap_edges    = 0;
    @(posedge en_gate);
    check("opens on the second tap edge", tap_edges, 2);
    @(posedge gate_open);
    check("read back as open", int'(gate_open), 1);

    // CLOSE
    @(negedge clk_ref);
    open_request = 1'b0;
    tap_edges    = 0;
    @(negedge en_gate);
    check("closes on the second tap edge", tap_edges, 2);
    @(negedge gate_open);
    check("read back as closed", int'(gate_open), 0);
    check("en_gate moved only on tap edges", off_edge_changes, 0);

    if (failures == 0) begin
      $display("tb_out_gate: all checks passed");
      $finish;
    end else begin
      $fatal(1, "tb_out_gate: %0d checks failed", failures);
    end
  end

endmodule
