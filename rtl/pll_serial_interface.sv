// ------------------------------------------------------------------------------
// pll_serial_interface.sv    shift register and shadow register
// ------------------------------------------------------------------------------
// Both domains take rst_n directly. sclk and sle only move during a write,
// which must not overlap the release of rst_n.

module pll_serial_interface #(
  parameter logic [19:0] RESET_VALUE = '0
) (
  input  logic        rst_n,
  input  logic        sclk,
  input  logic        sdi,
  input  logic        sle,
  output logic        sdo,
  output logic [19:0] shadow,
  output logic        write_toggle
);

  logic [31:0] shift;

  // shift register, first bit in leaves first on sdo
  always_ff @(posedge sclk or negedge rst_n) begin
    if (!rst_n) begin
      shift <= '0;
    end else begin
      shift <= {shift[30:0], sdi};
    end
  end

  assign sdo = shift[31];

  // shadow register, reserved bits 31:20 not kept
  always_ff @(posedge sle or negedge rst_n) begin
    if (!rst_n) begin
      shadow       <= RESET_VALUE;
      write_toggle <= 1'b0;
    end else begin
      shadow       <= shift[19:0];
      write_toggle <= ~write_toggle;
    end
  end

endmodule
