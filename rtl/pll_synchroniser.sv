// ------------------------------------------------------------------------------
// pll_synchroniser.sv    two-flop synchroniser
// ------------------------------------------------------------------------------
// Each bit is synchronised on its own, so a bus may pass only when at most one
// bit changes between samples (a Gray code, or a level held for a whole write).

module pll_synchroniser #(
  parameter int WIDTH = 1
) (
  input  logic             clk,
  input  logic             reset_n,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);

  logic [WIDTH-1:0] capture;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      capture <= '0;
      q       <= '0;
    end else begin
      capture <= d;
      q       <= capture;
    end
  end

endmodule
