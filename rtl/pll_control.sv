// ------------------------------------------------------------------------------
// pll_control.sv    calibration, lock and register control of meiro-quad
// ------------------------------------------------------------------------------

module pll_control (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       tap,
  input  logic       swing_ok,
  input  logic       late,
  input  logic       vz_low,
  input  logic       vz_high,
  input  logic       sclk,
  input  logic       sdi,
  input  logic       sle,
  output logic [3:0] band,
  output logic [3:0] tail,
  output logic [2:0] rp_sel,
  output logic [2:0] cp_trim,
  output logic       cp_en,
  output logic       cz_preset,
  output logic       det_reset,
  output logic       lock,
  output logic       cal_done,
  output logic       cal_fail,
  output logic       sdo
);

  // ============================================================================
  // Register map
  // ============================================================================

  localparam logic [19:0] REGISTER_RESET = {
    1'b1,     // 19     relock_enable
    1'b0,     // 18     loop_open
    3'd4,     // 17:15  cp_trim
    3'd2,     // 14:12  rp_value
    1'b0,     // 11     rp_force
    4'd12,    // 10:7   tail_value
    1'b0,     // 6      tail_force
    4'd8,     // 5:2    band_value
    1'b0,     // 1      band_force
    1'b1      // 0      cal_enable
  };

  logic        reset_n;
  logic        tap_reset_n;
  logic [19:0] shadow;
  logic        write_toggle;
  logic        write_seen;
  logic        write_previous;
  logic        write_strobe;
  logic [19:0] settings;
  logic [11:0] gray;
  logic [11:0] gray_seen;
  logic [11:0] tap_count;
  logic        swing_seen;
  logic        late_seen;
  logic [1:0]  vz_seen;
  logic        reference_toggle;
  logic        reference_lost;
  logic        reference_lost_seen;
  logic        cp_en_held;
  logic        lock_held;

  // ============================================================================
  // Resets
  // ============================================================================

  pll_reset_synchroniser clk_reset (
    .clk     (clk),
    .rst_n   (rst_n),
    .reset_n (reset_n)
  );

  pll_reset_synchroniser tap_reset (
    .clk     (tap),
    .rst_n   (rst_n),
    .reset_n (tap_reset_n)
  );

  // ============================================================================
  // Serial interface and settings
  // ============================================================================

  pll_serial_interface #(
    .RESET_VALUE (REGISTER_RESET)
  ) serial_interface (
    .rst_n        (rst_n),
    .sclk         (sclk),
    .sdi          (sdi),
    .sle          (sle),
    .sdo          (sdo),
    .shadow       (shadow),
    .write_toggle (write_toggle)
  );

  pll_synchroniser write_synchroniser (
    .clk     (clk),
    .reset_n (reset_n),
    .d       (write_toggle),
    .q       (write_seen)
  );

  // The shadow register has been still for two ref_half cycles when the
  // toggle arrives, so it is copied without a synchroniser of its own.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      write_previous <= 1'b0;
      settings       <= REGISTER_RESET;
    end else begin
      write_previous <= write_seen;
      if (write_strobe) begin
        settings <= shadow;
      end
    end
  end

  assign write_strobe = write_seen ^ write_previous;
  assign cp_trim      = settings[17:15];

  // ============================================================================
  // Frequency count
  // ============================================================================

  pll_gray_counter #(
    .WIDTH (12)
  ) tap_counter (
    .tap     (tap),
    .reset_n (tap_reset_n),
    .gray    (gray)
  );

  pll_synchroniser #(
    .WIDTH (12)
  ) count_synchroniser (
    .clk     (clk),
    .reset_n (reset_n),
    .d       (gray),
    .q       (gray_seen)
  );

  always_comb begin
    tap_count = gray_seen;
    for (int shift = 1; shift < 12; shift++) begin
      tap_count = tap_count ^ (gray_seen >> shift);
    end
  end

  // ============================================================================
  // Analog flags
  // ============================================================================

  pll_synchroniser swing_synchroniser (
    .clk     (clk),
    .reset_n (reset_n),
    .d       (swing_ok),
    .q       (swing_seen)
  );

  pll_synchroniser late_synchroniser (
    .clk     (clk),
    .reset_n (reset_n),
    .d       (late),
    .q       (late_seen)
  );

  pll_synchroniser #(
    .WIDTH (2)
  ) vz_synchroniser (
    .clk     (clk),
    .reset_n (reset_n),
    .d       ({vz_high, vz_low}),
    .q       (vz_seen)
  );

  // ============================================================================
  // Reference watchdog
  // ============================================================================

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      reference_toggle <= 1'b0;
    end else begin
      reference_toggle <= ~reference_toggle;
    end
  end

  pll_watchdog watchdog (
    .tap              (tap),
    .reset_n          (tap_reset_n),
    .reference_toggle (reference_toggle),
    .reference_lost   (reference_lost)
  );

  pll_synchroniser lost_synchroniser (
    .clk     (clk),
    .reset_n (reset_n),
    .d       (reference_lost),
    .q       (reference_lost_seen)
  );

  // ============================================================================
  // Sequencer
  // ============================================================================

  pll_sequencer sequencer (
    .clk            (clk),
    .reset_n        (reset_n),
    .tap_count      (tap_count),
    .swing_ok       (swing_seen),
    .late           (late_seen),
    .vz_flag        (vz_seen[1] | vz_seen[0]),
    .reference_lost (reference_lost_seen),
    .write_strobe   (write_strobe),
    .cal_enable     (settings[0]),
    .band_force     (settings[1]),
    .band_value     (settings[5:2]),
    .tail_force     (settings[6]),
    .tail_value     (settings[10:7]),
    .rp_force       (settings[11]),
    .rp_value       (settings[14:12]),
    .loop_open      (settings[18]),
    .relock_enable  (settings[19]),
    .band           (band),
    .tail           (tail),
    .rp_sel         (rp_sel),
    .cp_en          (cp_en_held),
    .cz_preset      (cz_preset),
    .det_reset      (det_reset),
    .lock           (lock_held),
    .cal_done       (cal_done),
    .cal_fail       (cal_fail)
  );

  // The watchdog clears these without ref_half, which may have stopped.
  assign cp_en = cp_en_held & ~reference_lost;
  assign lock  = lock_held  & ~reference_lost;

endmodule
