// ------------------------------------------------------------------------------
// pll_control_tb.sv    self-checking testbench of pll_control
// ------------------------------------------------------------------------------

`timescale 1ps / 1ps

module pll_control_tb;

  // ============================================================================
  // Device under test
  // ============================================================================

  logic       clk      = 1'b0;
  logic       rst_n    = 1'b0;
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

  // ============================================================================
  // Model settings
  // ============================================================================
  // Times are in seconds unless named _ps. The oscillator follows
  // f = f_top - band * f_step + tail_slope * (tail - 8) + kz * (vz - vcm)
  // plus the proportional branch and any drift a case applies.

  localparam real NS = 1.0e3;
  localparam real US = 1.0e6;

  real f_ref = 125.0e6;
  real f_top;
  real f_step;
  real tail_slope;
  real kz;
  real vcm;
  real drift;
  real k_prop;
  real prop_limit;
  real k_int;
  real preset_tau;
  real late_limit;
  real vz_floor;
  real vz_ceiling;
  int  swing_threshold;
  real detector_rise;
  real detector_hold;
  real tap_delay_ps;
  bit  pump_dead;
  bit  ref_running;
  bit  late_forced;

  task automatic model_defaults(input real reference);
    f_ref           = reference;
    f_top           = 4.35e9;
    f_step          = 47.0e6;
    tail_slope      = -1.5e6;
    kz              = 400.0e6;
    vcm             = 0.9;
    drift           = 0.0;
    k_prop          = 4.8e16;     // 384 MHz for a full reference period
    prop_limit      = 29.0e6;     // Kp times the swing of vp
    k_int           = 3.6e14;     // critical damping with k_prop
    preset_tau      = 20.0e-9;
    late_limit      = 1.0e-9;
    vz_floor        = 0.05;
    vz_ceiling      = 1.75;
    swing_threshold = 5;
    detector_rise   = 160.0e-9;
    detector_hold   = 1.0e-6;
    tap_delay_ps    = 3300.0;
    pump_dead       = 1'b0;
    ref_running     = 1'b1;
    late_forced     = 1'b0;
  endtask

  // ============================================================================
  // Model state
  // ============================================================================

  real vz            = 0.9;
  real phase_error   = 0.0;
  real f_vco         = 4.0e9;
  real ref_edge_ps   = 0.0;
  real tap_edge_ps   = 0.0;
  real release_ps    = 0.0;
  real swing_seen_ps = -1.0e12;
  logic ref_clock = 1'b0;
  bit   late_sample;
  bit   flagged_closed;

  function automatic real now_s();
    return $realtime * 1.0e-12;
  endfunction

  function automatic real target_frequency();
    return 32.0 * f_ref;
  endfunction

  function automatic real count_frequency();
    return f_ref / 8.0;
  endfunction

  function automatic real band_frequency(input int band_code, input int tail_code);
    return f_top - band_code * f_step + tail_slope * (tail_code - 8);
  endfunction

  function automatic real clip(input real value, input real low, input real high);
    if (value < low) return low;
    if (value > high) return high;
    return value;
  endfunction

  // A tri-state PFD keeps the sign of a slipping error, so the error wraps
  // towards zero and its mean still pulls the frequency.
  function automatic real wrap_error(input real error, input real period);
    if (error >= period) return error - period * $floor(error / period);
    if (error <= -period) return error + period * $floor(-error / period);
    return error;
  endfunction

  function automatic real oscillator_frequency();
    real proportional;
    proportional = 0.0;
    if (cp_en && !pump_dead) begin
      proportional = clip(-k_prop * phase_error, -prop_limit, prop_limit);
    end
    return band_frequency(int'(band), int'(tail)) + kz * (vz - vcm) + drift + proportional;
  endfunction

  // ============================================================================
  // Reference, ref_half and the lock flag
  // ============================================================================

  always begin
    if (ref_running) begin
      ref_edge_ps += 0.5e12 / f_ref;
      #(ref_edge_ps - $realtime);
      if (ref_running) begin
        ref_clock = ~ref_clock;
      end
    end else begin
      ref_clock = 1'b0;
      wait (ref_running);
      ref_edge_ps = $realtime;
    end
  end

  // One model step per reference cycle, then ref_half from the divider and
  // the lock flag from the PFD's sampling flop 1 ns after the edge.
  always @(posedge ref_clock) begin
    step_model(1.0 / f_ref);
    #200;
    clk = ~clk;
    #800;
    late = late_sample || late_forced;
  end

  task automatic step_model(input real period);
    bit  instant;
    f_vco = oscillator_frequency();
    phase_error = wrap_error(phase_error + (f_vco / target_frequency() - 1.0) * period, period);

    if (cp_en && !pump_dead) begin
      vz = vz - k_int * phase_error * period;
    end
    if (cz_preset) begin
      vz = vz + (vcm - vz) * (1.0 - $exp(-period / preset_tau));
    end
    vz = clip(vz, vz_floor, vz_ceiling);

    vz_low      = vz < 0.40;
    vz_high     = vz > 1.30;
    if (cp_en && (vz_low || vz_high)) flagged_closed = 1'b1;
    late_sample = phase_error > late_limit || phase_error < -late_limit;

    // peak detector, rising after the release of its reset, then holding
    instant = int'(tail) >= swing_threshold && !det_reset
              && ($realtime - release_ps) >= detector_rise * 1.0e12;
    if (instant) begin
      swing_seen_ps = $realtime;
    end
    swing_ok = ($realtime - swing_seen_ps) < detector_hold * 1.0e12;

    f_vco = oscillator_frequency();
  endtask

  always @(posedge det_reset) begin
    swing_seen_ps = -1.0e12;
    swing_ok      = 1'b0;
  end

  always @(negedge det_reset) begin
    release_ps = $realtime;
  end

  // ============================================================================
  // Oscillator tap, fvco/64
  // ============================================================================

  always begin
    tap_edge_ps += 32.0e12 / f_vco;
    #(tap_edge_ps - $realtime);
    tap = ~tap;
  end

  // ============================================================================
  // Monitors
  // ============================================================================

  real        release_time_ps;
  string      release_event;
  int         lock_rises;
  int         lock_falls;
  real        lock_rise_ps;
  int         closures;
  real        close_ps [4];
  int         openings;
  real        open_ps [4];
  real        fail_ps;
  int         band_moves;
  int         tail_changes;
  int         tail_changes_unreset;
  int         trim_steps;
  int         dwell_short;
  int         pulses_short;
  int         pulses;
  real        det_rise_ps;
  real        det_fall_ps;
  logic [3:0] tail_before;
  int         taps_since_clk;
  int         taps_at_lock_fall;
  int         taps_at_cp_fall;

  task automatic clear_monitors();
    lock_rises           = 0;
    lock_falls           = 0;
    lock_rise_ps         = 0.0;
    closures             = 0;
    openings             = 0;
    fail_ps              = 0.0;
    band_moves           = 0;
    tail_changes         = 0;
    tail_changes_unreset = 0;
    trim_steps           = 0;
    dwell_short          = 0;
    pulses_short         = 0;
    pulses               = 0;
    taps_at_lock_fall    = -1;
    taps_at_cp_fall      = -1;
    flagged_closed       = 1'b0;
    for (int index = 0; index < 4; index++) begin
      close_ps[index] = 0.0;
      open_ps[index]  = 0.0;
    end
  endtask

  always @(posedge lock) if (rst_n) begin
    lock_rises++;
    lock_rise_ps = $realtime;
  end

  always @(negedge lock) if (rst_n) begin
    lock_falls++;
    taps_at_lock_fall = taps_since_clk;
  end

  always @(posedge cp_en) if (rst_n) begin
    if (closures < 4) close_ps[closures] = $realtime;
    closures++;
  end

  always @(negedge cp_en) if (rst_n) begin
    taps_at_cp_fall = taps_since_clk;
  end

  always @(posedge cz_preset) if (rst_n) begin
    if (openings < 4) open_ps[openings] = $realtime;
    openings++;
  end

  always @(posedge cal_fail) if (rst_n) begin
    fail_ps = $realtime;
  end

  always @(band) if (rst_n) begin
    band_moves++;
  end

  always @(posedge clk) begin
    taps_since_clk = 0;
  end

  always @(posedge tap) begin
    taps_since_clk++;
  end

  // Every tail change must come with det_reset, and each trim step must wait
  // 16 ref_half cycles from the release of the previous pulse.
  always @(posedge det_reset) begin
    det_rise_ps = $realtime;
  end

  always @(negedge det_reset) if (rst_n) begin
    det_fall_ps = $realtime;
    pulses++;
    if ($realtime - det_rise_ps < 3.0 * clock_period_ps() - 1.0) pulses_short++;
  end

  always @(tail) begin
    #1;
    if (rst_n) begin
      tail_changes++;
      if (!det_reset) tail_changes_unreset++;
      if (tail == tail_before + 4'd1) begin
        trim_steps++;
        if ($realtime - det_fall_ps < 16.0 * clock_period_ps() - 1.0) dwell_short++;
      end
    end
    tail_before = tail;
  end

  function automatic real clock_period_ps();
    return 2.0e12 / f_ref;
  endfunction

  // ============================================================================
  // Checks
  // ============================================================================

  string case_name;
  int    cases    = 0;
  int    checks   = 0;
  int    failures = 0;

  task automatic check(input bit condition, input string what);
    checks++;
    if (condition) begin
      $display("PASS %s: %s", case_name, what);
    end else begin
      failures++;
      $display("FAIL %s: %s", case_name, what);
    end
  endtask

  function automatic int expected_rp(input logic [3:0] code);
    if (code <= 4'd2)  return 0;
    if (code <= 4'd5)  return 1;
    if (code <= 4'd9)  return 2;
    if (code <= 4'd12) return 3;
    return 4;
  endfunction

  function automatic real residual();
    return band_frequency(int'(band), int'(tail)) + drift - target_frequency();
  endfunction

  function automatic bit residual_in_reach();
    real error;
    error = residual();
    if (error < 0.0) error = -error;
    return error <= f_step / 2.0 + count_frequency();
  endfunction

  function automatic real since_release_us();
    return ($realtime - release_time_ps) / US;
  endfunction

  // ============================================================================
  // Stimulus
  // ============================================================================

  localparam logic [31:0] RESET_WORD = 32'h000A_2621;

  function automatic logic [31:0] register_word(
    input bit         cal_enable,
    input bit         band_force,
    input logic [3:0] band_value,
    input bit         tail_force,
    input logic [3:0] tail_value,
    input bit         rp_force,
    input logic [2:0] rp_value,
    input bit         loop_open,
    input bit         relock_enable
  );
    logic [31:0] word;
    word        = RESET_WORD;
    word[0]     = cal_enable;
    word[1]     = band_force;
    word[5:2]   = band_value;
    word[6]     = tail_force;
    word[10:7]  = tail_value;
    word[11]    = rp_force;
    word[14:12] = rp_value;
    word[18]    = loop_open;
    word[19]    = relock_enable;
    return word;
  endfunction

  logic [31:0] read_back;

  // The first bit sent is bit 31. sdo shows the previous word, MSB first.
  task automatic write_register(input logic [31:0] word);
    for (int index = 31; index >= 0; index--) begin
      read_back[index] = sdo;
      sdi = word[index];
      #(20.0 * NS);
      sclk = 1'b1;
      #(20.0 * NS);
      sclk = 1'b0;
    end
    #(20.0 * NS);
    sle = 1'b1;
    #(40.0 * NS);
    sle = 1'b0;
    #(20.0 * NS);
  endtask

  task automatic prepare_case(input string name, input real reference);
    rst_n     = 1'b0;
    case_name = name;
    cases++;
    model_defaults(reference);
    vz            = vcm;
    phase_error   = 0.0;
    swing_seen_ps = -1.0e12;
    f_vco         = band_frequency(8, 12);
    #(200.0 * NS);
  endtask

  task automatic release_reset();
    vz          = vcm;
    phase_error = 0.0;
    tap_edge_ps = $realtime + tap_delay_ps;
    #(300.0 * NS);
    clear_monitors();
    release_ps      = $realtime;
    release_time_ps = $realtime;
    release_event   = "reset release";
    rst_n           = 1'b1;
  endtask

  task automatic run_us(input real time_us);
    #(time_us * US);
  endtask

  task automatic wait_lock(input real limit_us);
    real start_ps;
    start_ps = $realtime;
    while (!lock && ($realtime - start_ps) < limit_us * US) #(10.0 * NS);
  endtask

  task automatic wait_unlock(input real limit_us);
    real start_ps;
    start_ps = $realtime;
    while (lock && ($realtime - start_ps) < limit_us * US) #(0.1 * NS);
  endtask

  task automatic wait_fail(input real limit_us);
    real start_ps;
    start_ps = $realtime;
    while (!cal_fail && ($realtime - start_ps) < limit_us * US) #(10.0 * NS);
  endtask

  task automatic check_locked_loop(input real limit_us);
    real lock_us;
    wait_lock(limit_us + 5.0);
    lock_us = (lock_rise_ps - release_time_ps) / US;
    check(lock === 1'b1, "lock asserted");
    if (lock === 1'b1) begin
      check(lock_us < limit_us,
            $sformatf("lock %.2f us after %s (limit %.1f us)", lock_us, release_event, limit_us));
    end else begin
      check(1'b0, $sformatf("no lock %.1f us after %s", limit_us + 5.0, release_event));
    end
    check(cal_done && !cal_fail && cp_en && !cz_preset, "loop closed with cal_done high and cal_fail low");
    check(int'(rp_sel) == expected_rp(band), $sformatf("rp_sel %0d from the table at band %0d", rp_sel, band));
    check(residual_in_reach(),
          $sformatf("band %0d tail %0d ends %.1f MHz from 32 fref (limit %.1f MHz)", band, tail,
                    residual() / 1.0e6, (f_step / 2.0 + count_frequency()) / 1.0e6));
  endtask

  // ============================================================================
  // Cases
  // ============================================================================

  task automatic case_lock(input string name, input real reference, input int threshold);
    int expected_tail;
    prepare_case(name, reference);
    swing_threshold = threshold;
    release_reset();
    check_locked_loop(40.0);
    expected_tail = threshold + 1 > 15 ? 15 : threshold + 1;
    check(int'(tail) == expected_tail, $sformatf("tail %0d, first code with swing plus one", tail));
    check(tail_changes_unreset == 0 && pulses_short == 0 && dwell_short == 0,
          "det_reset at every tail change, dwell counted from its release");
    run_us(20.0);
    check(lock && lock_falls == 0 && closures == 1 && openings == 0, "lock held for 20 us, loop closed once");
  endtask

  task automatic case_reference_out_of_range(input string name, input real reference);
    int moves_at_fail;
    prepare_case(name, reference);
    release_reset();
    wait_fail(60.0);
    check(cal_fail === 1'b1 && (fail_ps - release_time_ps) / US < 40.0,
          cal_fail ? $sformatf("cal_fail %.2f us after reset release at band %0d", (fail_ps - release_time_ps) / US, band)
                   : "no cal_fail within 60 us");
    check(!cp_en && cz_preset && !lock && !cal_done && closures == 0, "loop open, never closed");
    moves_at_fail = band_moves;
    run_us(50.0);
    check(cal_fail && !cp_en && cz_preset && !lock && closures == 0 && band_moves == moves_at_fail,
          "cal_fail latched for 50 us with no restart");

    // a write clears cal_fail and recalibrates
    f_ref = 125.0e6;
    release_time_ps = $realtime;
    release_event   = "the write";
    write_register(RESET_WORD);
    #(200.0 * NS);
    check(!cal_fail, "a register write clears cal_fail");
    check_locked_loop(40.0);
  endtask

  // Lock timeout, one retry, then cal_fail. Each timeout must fall exactly
  // four windows after the settling wait, never at an earlier window.
  task automatic check_timeouts();
    real first_us;
    real second_us;
    real timeout_us;
    wait_fail(120.0);
    timeout_us = (150.0 + 4.0 * 256.0) * clock_period_ps() / US;
    first_us   = (open_ps[0] - close_ps[0]) / US;
    second_us  = (fail_ps - close_ps[1]) / US;
    check(cal_fail === 1'b1, cal_fail ? $sformatf("cal_fail %.2f us after reset release", (fail_ps - release_time_ps) / US)
                                      : "no cal_fail within 120 us");
    check(closures == 2 && lock_rises == 0, "loop closed twice, the second time as the one retry, no lock");
    check(first_us > timeout_us - 0.05 && first_us < timeout_us + 0.05,
          $sformatf("retry %.2f us after the loop closed (four windows after the settling wait, %.2f us)",
                    first_us, timeout_us));
    check(second_us > timeout_us - 0.05 && second_us < timeout_us + 0.05,
          $sformatf("cal_fail %.2f us after the retry closed the loop", second_us));
    run_us(40.0);
    check(cal_fail && !cp_en && cz_preset && !lock && closures == 2, "cal_fail latched for 40 us, loop open");
  endtask

  task automatic case_dead_pump();
    prepare_case("dead_pump", 125.0e6);
    pump_dead = 1'b1;
    release_reset();
    check_timeouts();
  endtask

  // The Z branch cannot reach the residual inside the vz window, so vz
  // settles beyond 1.30 V with the loop closed.
  task automatic case_z_reach_short();
    prepare_case("z_reach_short", 125.0e6);
    kz = 40.0e6;
    release_reset();
    check_timeouts();
    check(flagged_closed, "vz left its window while the loop was closed");
  endtask

  task automatic case_reference_stop();
    int rises_before;
    int openings_before;
    real resume_ps;
    prepare_case("reference_stop", 125.0e6);
    release_reset();
    check_locked_loop(40.0);
    run_us(5.0);

    @(posedge clk);
    #(1.0 * NS);
    ref_running = 1'b0;
    wait_unlock(1.0);
    #(5.0 * NS);
    check(!lock && !cp_en, "lock and cp_en cleared with the reference stopped");
    check(taps_at_lock_fall >= 1 && taps_at_lock_fall <= 8,
          taps_at_lock_fall < 0 ? "lock never cleared"
          : $sformatf("lock cleared %0d tap cycles after the last ref_half edge (limit 8)", taps_at_lock_fall));
    check(taps_at_cp_fall >= 1 && taps_at_cp_fall <= 8,
          taps_at_cp_fall < 0 ? "cp_en never cleared"
          : $sformatf("cp_en cleared %0d tap cycles after the last ref_half edge (limit 8)", taps_at_cp_fall));
    rises_before = lock_rises;
    run_us(3.0);
    check(!lock && !cp_en && lock_rises == rises_before, "lock and cp_en held low for 3 us without reference");

    openings_before = openings;
    resume_ps = $realtime;
    ref_running = 1'b1;
    wait_lock(45.0);
    check(lock && lock_rises == rises_before + 1 && openings == openings_before + 1,
          $sformatf("calibration restarted and lock regained %.2f us after the reference returned",
                    (lock_rise_ps - resume_ps) / US));
    check(!cal_fail && (lock_rise_ps - resume_ps) / US < 40.0, "relock within 40 us, cal_fail low");
  endtask

  task automatic case_vz_railed();
    int band_before;
    real step_ps;
    prepare_case("vz_railed", 125.0e6);
    release_reset();
    check_locked_loop(40.0);
    run_us(5.0);

    // The loop drives vz into its rail and the oscillator stays 10 MHz low.
    band_before = int'(band);
    step_ps = $realtime;
    drift = -(kz * (vz_ceiling - vz) + 10.0e6);
    wait_unlock(20.0);
    check(!lock, $sformatf("loss of lock %.2f us after the step, vz %.2f V", ($realtime - step_ps) / US, vz));
    release_time_ps = $realtime;
    wait_lock(45.0);
    check(openings == 1 && closures == 2, "calibration restarted once");
    check(lock && !cal_fail && (lock_rise_ps - release_time_ps) / US < 40.0,
          $sformatf("relock %.2f us after the loss, band %0d to %0d", (lock_rise_ps - release_time_ps) / US,
                    band_before, band));
    check(residual_in_reach(), $sformatf("the new band takes up the drift, %.1f MHz left", residual() / 1.0e6));

    // the one retry is spent, so a second loss fails
    run_us(5.0);
    drift = drift - (kz * (vz_ceiling - vz) + 10.0e6);
    wait_fail(20.0);
    check(cal_fail && !lock && !cp_en && cz_preset && openings == 2,
          "a second loss raises cal_fail with the loop open");
  endtask

  task automatic case_late_burst();
    prepare_case("late_burst", 125.0e6);
    release_reset();
    check_locked_loop(40.0);
    run_us(2.0);

    // two sampled late cycles are tolerated
    @(posedge clk);
    #(2.0 * NS);
    late_forced = 1'b1;
    #(2.0 * clock_period_ps());
    late_forced = 1'b0;
    run_us(10.0);
    check(lock && lock_falls == 0, "two late cycles in a window keep lock");

    // eight are not
    @(posedge clk);
    #(2.0 * NS);
    late_forced = 1'b1;
    #(8.0 * clock_period_ps());
    late_forced = 1'b0;
    run_us(5.0);
    check(lock_falls == 1 && openings == 1, "eight late cycles in a window declare loss and restart calibration");
    wait_lock(45.0);
    check(lock && !cal_fail, "relock after the restart");
  endtask

  task automatic case_band_edge(input string name, input real offset, input real tap_delay);
    prepare_case(name, 125.0e6);
    tail_slope   = 0.0;
    f_top        = 4.0e9 + 7.0 * f_step + offset;
    tap_delay_ps = tap_delay;
    release_reset();
    check_locked_loop(40.0);
  endtask

  task automatic case_write_restart();
    int openings_before;
    real write_ps;
    prepare_case("write_restart", 125.0e6);
    release_reset();
    check_locked_loop(40.0);
    run_us(5.0);

    openings_before = openings;
    write_ps = $realtime;
    write_register(RESET_WORD);
    #(200.0 * NS);
    check(!lock && cz_preset && !cp_en && openings == openings_before + 1,
          "a write during lock opens the loop and restarts calibration");
    release_time_ps = write_ps;
    release_event   = "the write";
    check_locked_loop(40.0);

    // the daisy chain returns the previous word on sdo
    write_register(32'h5A5A_5A5A);
    write_register(RESET_WORD);
    check(read_back == 32'h5A5A_5A5A, $sformatf("sdo returns the previous word (%08h)", read_back));
  endtask

  task automatic case_detector_pulse();
    prepare_case("detector_pulse", 125.0e6);
    swing_threshold = 6;
    detector_rise   = 13.0 * clock_period_ps() * 1.0e-12;
    release_reset();
    check_locked_loop(40.0);
    check(tail_changes_unreset == 0, $sformatf("det_reset high at all %0d tail changes", tail_changes));
    check(pulses >= tail_changes && pulses_short == 0, $sformatf("%0d det_reset pulses of at least three cycles",
                                                                 pulses));
    check(trim_steps == 7 && dwell_short == 0, $sformatf("%0d trim steps, each read 16 cycles after the release",
                                                         trim_steps));
    check(int'(tail) == 7, $sformatf("tail %0d with a detector that needs 13 cycles after its release", tail));
  endtask

  task automatic case_forced();
    int moves_after_write;
    int trim_steps_before;
    prepare_case("forced_fields", 125.0e6);
    release_reset();
    check_locked_loop(40.0);

    trim_steps_before = trim_steps;
    write_register(register_word(1'b1, 1'b1, 4'd7, 1'b1, 4'd9, 1'b1, 3'd4, 1'b0, 1'b1));
    #(200.0 * NS);
    moves_after_write = band_moves;
    release_time_ps = $realtime;
    wait_lock(45.0);
    check(lock && band == 4'd7 && tail == 4'd9 && rp_sel == 3'd4,
          $sformatf("forced band %0d, tail %0d and rp_sel %0d", band, tail, rp_sel));
    check(band_moves == moves_after_write, "no band search with band_force");
    check(trim_steps == trim_steps_before, "no tail trim with tail_force");
  endtask

  task automatic case_no_calibration();
    prepare_case("cal_disabled", 125.0e6);
    release_reset();
    write_register(register_word(1'b0, 1'b0, 4'd7, 1'b0, 4'd6, 1'b0, 3'd2, 1'b0, 1'b1));
    wait_lock(45.0);
    check(lock && band == 4'd7 && tail == 4'd6 && rp_sel == 3'd2 && cal_done,
          $sformatf("register codes used with cal_enable low: band %0d tail %0d rp_sel %0d", band, tail, rp_sel));
    check(band_moves <= 1 && trim_steps == 0, "no search and no trim");
    check((lock_rise_ps - release_time_ps) / US < 10.0,
          $sformatf("lock %.2f us after reset release", (lock_rise_ps - release_time_ps) / US));
  endtask

  task automatic case_loop_open();
    prepare_case("loop_open", 125.0e6);
    release_reset();
    write_register(register_word(1'b1, 1'b0, 4'd8, 1'b0, 4'd12, 1'b0, 3'd2, 1'b1, 1'b1));
    run_us(60.0);
    check(cz_preset && !cp_en && !lock && !cal_done && !cal_fail && closures == 0,
          "loop_open holds Cz at vcm with the pumps off, and no timeout");
    check(residual_in_reach(), $sformatf("calibration still ran, band %0d", band));
  endtask

  task automatic case_relock_disabled();
    int band_before;
    prepare_case("relock_disabled", 125.0e6);
    release_reset();
    write_register(register_word(1'b1, 1'b0, 4'd8, 1'b0, 4'd12, 1'b0, 3'd2, 1'b0, 1'b0));
    release_time_ps = $realtime;
    release_event   = "the write";
    check_locked_loop(40.0);
    run_us(5.0);

    band_before = int'(band);
    drift = -(kz * (vz_ceiling - vz) + 10.0e6);
    wait_unlock(20.0);
    check(!lock, "loss of lock declared");
    run_us(30.0);
    check(!lock && !cal_fail && cp_en && !cz_preset && openings == 0 && int'(band) == band_before,
          "no restart and no cal_fail for 30 us; the loop stays closed and unlocked");

    drift = 0.0;
    wait_lock(20.0);
    check(lock && openings == 0, "lock regained by the lock detector alone once the drift is gone");
  endtask

  task automatic case_trim_hot_run_cold();
    int tail_trimmed;
    prepare_case("trim_hot_run_cold", 125.0e6);
    swing_threshold = 5;
    release_reset();
    check_locked_loop(40.0);
    tail_trimmed = int'(tail);

    // the threshold moves up one code, then two
    swing_threshold = 6;
    run_us(20.0);
    check(lock && swing_ok && int'(tail) == tail_trimmed && openings == 0,
          "threshold one code higher: swing_ok still high at the kept code, lock kept");
    swing_threshold = 7;
    run_us(20.0);
    check(!swing_ok, "threshold two codes higher: swing_ok falls");
    check(lock && int'(tail) == tail_trimmed && openings == 0 && !cal_fail,
          "lock kept and no trim, since loss of lock reads late, the count and the vz flags only");
  endtask

  task automatic case_trim_fail();
    prepare_case("trim_fail", 125.0e6);
    swing_threshold = 16;
    release_reset();
    wait_fail(60.0);
    check(cal_fail && tail == 4'd15 && trim_steps == 15,
          $sformatf("cal_fail after the trim reached code %0d without swing", tail));
    check(!cp_en && cz_preset && !lock && closures == 0, "loop left open");
  endtask

  // ============================================================================
  // Run
  // ============================================================================

  initial begin
    model_defaults(125.0e6);
    clear_monitors();

    case_lock("lock_121M9", 121.9e6, 15);
    case_lock("lock_125M0", 125.0e6, 5);
    case_lock("lock_128M1", 128.1e6, 9);
    case_reference_out_of_range("reference_high", 140.0e6);
    case_reference_out_of_range("reference_low", 110.0e6);
    case_dead_pump();
    case_z_reach_short();
    case_reference_stop();
    case_vz_railed();
    case_late_burst();
    case_band_edge("band_edge_at_256", 0.0, 500.0);
    case_band_edge("band_edge_one_over", 15.625e6, 3300.0);
    case_band_edge("band_edge_one_under", -15.625e6, 7100.0);
    case_band_edge("band_edge_half_step", 23.5e6, 11900.0);
    case_write_restart();
    case_detector_pulse();
    case_forced();
    case_no_calibration();
    case_loop_open();
    case_relock_disabled();
    case_trim_hot_run_cold();
    case_trim_fail();

    $display("SUMMARY cases=%0d checks=%0d failures=%0d", cases, checks, failures);
    $finish;
  end

  initial begin
    #(5000.0 * US);
    $display("FAIL bench: time limit reached in case %s", case_name);
    $finish;
  end

endmodule
