// ------------------------------------------------------------------------------
// rp_table_duplicate.sv    Rp table with band code 7 listed twice
// ------------------------------------------------------------------------------

module rp_table (
  input  logic [3:0] band,
  output logic [2:0] rp_sel
);

  always_comb begin
    case (band)
      4'd0:  rp_sel = 3'd0;
      4'd1:  rp_sel = 3'd0;
      4'd2:  rp_sel = 3'd0;
      4'd3:  rp_sel = 3'd1;
      4'd4:  rp_sel = 3'd1;
      4'd5:  rp_sel = 3'd1;
      4'd6:  rp_sel = 3'd2;
      4'd7:  rp_sel = 3'd2;
      4'd7:  rp_sel = 3'd3;
      4'd8:  rp_sel = 3'd2;
      4'd9:  rp_sel = 3'd2;
      4'd10: rp_sel = 3'd3;
      4'd11: rp_sel = 3'd3;
      4'd12: rp_sel = 3'd3;
      4'd13: rp_sel = 3'd4;
      4'd14: rp_sel = 3'd4;
      4'd15: rp_sel = 3'd4;
    endcase
  end

endmodule
