// Reference-loss watchdog and start-up timeout, clocked by the tap.
module ref_watchdog #(
  parameter int LOCKED_LIMIT  = 3,     // tap cycles without a reference edge, in lock
  parameter int SEARCH_LIMIT  = 8,     // the same before lock, when the DCO may run near 7 GHz
  parameter int TIMEOUT_WIDTH = 12     // start-up timeout of 2**TIMEOUT_WIDTH - 1 tap cycles
) (
  input  logic rst_n,                  // raw reset, for the reference toggle
  input  logic clk_ref,
  input  logic ref_rst_n,
  input  logic clk_tap,
  input  logic tap_rst_n,
  input  logic tracking,               // reference domain, from a flop
  input  logic gate_enabled,           // tap domain, en_gate
  output logic locked,                 // reference domain, cleared asynchronously
  output logic freeze,                 // reference domain, set asynchronously
  output logic no_reference,           // tap domain
  output logic timeout                 // tap domain
);

  // REFERENCE DIVIDED BY 2
  // This toggle takes the raw reset because the reference-domain reset is
  // only released by reference edges, which the watchdog has to see first.
  logic ref_half;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      ref_half <= 1'b0;
    else
      ref_half <= !ref_half;
  end

  // EDGE DETECT
  logic [2:0] half_sync;
  logic       seen;

  always_ff @(posedge clk_tap or negedge tap_rst_n) begin
    if (!tap_rst_n)
      half_sync <= '0;
    else
      half_sync <= {half_sync[1:0], ref_half};
  end

  assign seen = half_sync[2] ^ half_sync[1];

  // LOCK STATE IN THE TAP DOMAIN
  logic [1:0] locked_sync;

  always_ff @(posedge clk_tap or negedge tap_rst_n) begin
    if (!tap_rst_n)
      locked_sync <= '0;
    else
      locked_sync <= {locked_sync[0], locked};
  end

  // GAP COUNT
  logic [3:0] gap;
  logic [3:0] limit;

  assign limit = locked_sync[1] ? 4'(LOCKED_LIMIT) : 4'(SEARCH_LIMIT);

  always_ff @(posedge clk_tap or negedge tap_rst_n) begin
    if (!tap_rst_n) begin
      gap          <= '0;
      no_reference <= 1'b0;
    end else if (seen) begin
      gap          <= '0;
      no_reference <= 1'b0;
    end else begin
      if (gap != 4'hf)
        gap <= gap + 4'd1;
      if (gap + 4'd1 >= limit)
        no_reference <= 1'b1;
    end
  end

  // START-UP TIMEOUT
  // The gate is open without lock only while the codes are held through a
  // reference loss from tracking. The spine still carries the held clock
  // then, so the wait starts again when the gate closes for the relock.
  logic [TIMEOUT_WIDTH-1:0] wait_count;

  always_ff @(posedge clk_tap or negedge tap_rst_n) begin
    if (!tap_rst_n) begin
      wait_count <= '0;
      timeout    <= 1'b0;
    end else if (locked_sync[1] || gate_enabled) begin
      wait_count <= '0;
      timeout    <= 1'b0;
    end else if (wait_count != '1) begin
      wait_count <= wait_count + 1'b1;
    end else begin
      timeout <= 1'b1;
    end
  end

  // FREEZE
  // Set at once from the tap domain, released on the second reference edge
  // after the reference is seen again, like a reset synchroniser.
  logic       freeze_set;
  logic [1:0] freeze_sync;

  assign freeze_set = no_reference || !ref_rst_n;

  always_ff @(posedge clk_ref or posedge freeze_set) begin
    if (freeze_set)
      freeze_sync <= '1;
    else
      freeze_sync <= {freeze_sync[0], 1'b0};
  end

  assign freeze = freeze_sync[1];

  // LOCK FLAG
  // A flop, because the tap-domain synchroniser above samples it. It falls
  // with freeze_set, with no reference edge, and rises on the first edge
  // after freeze is released.
  always_ff @(posedge clk_ref or posedge freeze_set) begin
    if (freeze_set)
      locked <= 1'b0;
    else
      locked <= tracking && !freeze;
  end

endmodule
