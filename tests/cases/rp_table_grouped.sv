// ------------------------------------------------------------------------------
// rp_table_grouped.sv    Rp step for each band code, grouped arms
// ------------------------------------------------------------------------------

module rp_table (
  input  logic [3:0] band,
  output logic [2:0] rp_sel
);

  always_comb begin
    case (band)
      4'd0,  4'd1,  4'd2:         rp_sel = 3'd0;  // smallest steps at the top
      4'd3,  4'd4,  4'd5:         rp_sel = 3'd1;
      4'd6,  4'd7,  4'd8,  4'd9:  rp_sel = 3'd2;
      /* 4'd10: rp_sel = 3'd7; */
      4'd10, 4'd11, 4'd12:        rp_sel = 3'd3;
      default:                    rp_sel = 3'd4;
    endcase
  end

endmodule
