// ------------------------------------------------------------------------------
// pll_control_cosim.sv    pll_control as two vectors for d_cosim
// ------------------------------------------------------------------------------
// vlnggen orders the ports of a Verilator model its own way, so the model
// bench sees one input vector and one output vector. d_cosim lists each
// vector's most significant bit first.

module pll_control_cosim (
  input  logic [9:0]  inputs,
  output logic [20:0] outputs
);

  pll_control control (
    .clk       (inputs[0]),
    .rst_n     (inputs[1]),
    .sclk      (inputs[2]),
    .sdi       (inputs[3]),
    .sle       (inputs[4]),
    .tap       (inputs[5]),
    .swing_ok  (inputs[6]),
    .late      (inputs[7]),
    .vz_low    (inputs[8]),
    .vz_high   (inputs[9]),
    .band      (outputs[3:0]),
    .tail      (outputs[7:4]),
    .rp_sel    (outputs[10:8]),
    .cp_trim   (outputs[13:11]),
    .cp_en     (outputs[14]),
    .cz_preset (outputs[15]),
    .det_reset (outputs[16]),
    .lock      (outputs[17]),
    .cal_done  (outputs[18]),
    .cal_fail  (outputs[19]),
    .sdo       (outputs[20])
  );

endmodule
