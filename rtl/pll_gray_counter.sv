// ------------------------------------------------------------------------------
// pll_gray_counter.sv    free-running Gray counter on tap
// ------------------------------------------------------------------------------

module pll_gray_counter #(
  parameter int WIDTH = 12
) (
  input  logic             tap,
  input  logic             reset_n,
  output logic [WIDTH-1:0] gray
);

  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] binary_next;

  assign binary_next = binary + 1'b1;

  // gray is a register of its own, so one bit changes per tap edge
  always_ff @(posedge tap or negedge reset_n) begin
    if (!reset_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end
  end

endmodule
