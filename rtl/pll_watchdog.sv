// ------------------------------------------------------------------------------
// pll_watchdog.sv    reference watchdog clocked by tap
// ------------------------------------------------------------------------------
// reference_toggle flips on every ref_half edge. Its synchronised copy must
// change on almost every tap edge, because tap and ref_half both run near
// 62.5 MHz. A false alarm needs tap below about half or above about four times
// the ref_half rate, which the bands cannot reach with a reference in range.

module pll_watchdog (
  input  logic tap,
  input  logic reset_n,
  input  logic reference_toggle,
  output logic reference_lost
);

  // Seven tap edges from the last ref_half edge with the synchroniser's
  // latency, eight when the synchroniser resolves late.
  localparam logic [2:0] QUIET_LAST   = 3'd3;
  localparam logic [3:0] RETURN_EDGES = 4'd8;

  logic       toggle_seen;
  logic       toggle_previous;
  logic       edge_seen;
  logic [2:0] quiet;
  logic [3:0] returned;

  pll_synchroniser toggle_synchroniser (
    .clk     (tap),
    .reset_n (reset_n),
    .d       (reference_toggle),
    .q       (toggle_seen)
  );

  assign edge_seen = toggle_seen ^ toggle_previous;

  // Once set, the flag holds through eight ref_half edges, long enough for
  // the ref_half domain to see it and restart before lock can show again.
  always_ff @(posedge tap or negedge reset_n) begin
    if (!reset_n) begin
      toggle_previous <= 1'b0;
      quiet           <= '0;
      returned        <= '0;
      reference_lost  <= 1'b0;
    end else begin
      toggle_previous <= toggle_seen;

      if (edge_seen) begin
        quiet <= '0;
      end else if (quiet != QUIET_LAST) begin
        quiet <= quiet + 1'b1;
      end

      if (!reference_lost) begin
        returned <= '0;
        if (!edge_seen && quiet == QUIET_LAST) begin
          reference_lost <= 1'b1;
        end
      end else if (edge_seen) begin
        returned <= returned + 1'b1;
        if (returned == RETURN_EDGES - 1'b1) begin
          reference_lost <= 1'b0;
        end
      end
    end
  end

endmodule
