// ------------------------------------------------------------------------------
// pll_control_reset_test.sv    known outputs after reset, for Icarus
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module pll_control_reset_test;

  logic       clk      = 1'b0;
  logic       rst_n    = 1'b1;
  logic       tap      = 1'b0;
  logic       swing_ok = 1'b0;
  logic       late     = 1'b0;
  logic       vz_low   = 1'b0;
  logic       vz_high  = 1'b0;
  logic       sclk     = 1'b0;
  logic       sdi      = 1'b0;
  logic       sle      = 1'b0;
  logic [3:0] band;
  logic [3:0] tail;
  logic [2:0] rp_sel;
  logic [2:0] cp_trim;
  logic       cp_en;
  logic       cz_preset;
  logic       det_reset;
  logic       lock;
  logic       cal_done;
  logic       cal_fail;
  logic       sdo;

  pll_control dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .tap       (tap),
    .swing_ok  (swing_ok),
    .late      (late),
    .vz_low    (vz_low),
    .vz_high   (vz_high),
    .sclk      (sclk),
    .sdi       (sdi),
    .sle       (sle),
    .band      (band),
    .tail      (tail),
    .rp_sel    (rp_sel),
    .cp_trim   (cp_trim),
    .cp_en     (cp_en),
    .cz_preset (cz_preset),
    .det_reset (det_reset),
    .lock      (lock),
    .cal_done  (cal_done),
    .cal_fail  (cal_fail),
    .sdo       (sdo)
  );

  wire [20:0] outputs = {sdo, cal_fail, cal_done, lock, det_reset, cz_preset, cp_en,
                         cp_trim, rp_sel, tail, band};

  // ref_half at 62.5 MHz, tap slightly slower
  always #8.0 clk = ~clk;
  always #8.1 tap = ~tap;

  int         checks   = 0;
  int         failures = 0;
  logic [20:0] unknown = '0;
  bit         watching = 1'b0;

  task automatic check(input bit condition, input string what);
    checks++;
    if (condition) begin
      $display("PASS reset: %s", what);
    end else begin
      failures++;
      $display("FAIL reset: %s", what);
    end
  endtask

  // any output bit that is ever x or z once reset has been asserted
  always @(outputs) begin
    if (watching) begin
      for (int index = 0; index < 21; index++) begin
        if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown[index] = 1'b1;
      end
    end
  end

  task automatic sample_unknown();
    for (int index = 0; index < 21; index++) begin
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown[index] = 1'b1;
    end
  endtask

  function automatic int count_unknown();
    int total;
    total = 0;
    for (int index = 0; index < 21; index++) total += unknown[index];
    return total;
  endfunction

  initial begin
    // assert reset before the first clock edge, so only the asynchronous path acts
    #3.0;
    rst_n = 1'b0;
    #1.0;
    watching = 1'b1;
    sample_unknown();
    check(count_unknown() == 0, "every output known 1 ns after rst_n falls, before any clock edge");
    check(band === 4'd8 && tail === 4'd12 && rp_sel === 3'd2 && cp_trim === 3'd4,
          $sformatf("codes at reset: band %0d tail %0d rp_sel %0d cp_trim %0d", band, tail, rp_sel, cp_trim));
    check(cp_en === 1'b0 && cz_preset === 1'b1 && det_reset === 1'b0,
          "pumps off, Cz held at vcm, detector not in reset");
    check(lock === 1'b0 && cal_done === 1'b0 && cal_fail === 1'b0 && sdo === 1'b0,
          "lock, cal_done, cal_fail and sdo low");

    // held in reset with the clocks running, then released
    #(40 * 16.0);
    sample_unknown();
    rst_n = 1'b1;
    #(200 * 16.0);
    sample_unknown();
    check(cz_preset === 1'b1 && cp_en === 1'b0 && tail === 4'd12, "calibration starts with the loop open");

    // well into the band search
    #(2000 * 16.0);
    sample_unknown();
    check(count_unknown() == 0, $sformatf("no output bit unknown through reset and %0d cycles after it", 2200));

    $display("RESET SUMMARY checks=%0d failures=%0d unknown_outputs=%0d", checks, failures, count_unknown());
    $finish;
  end

endmodule
