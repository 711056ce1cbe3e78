// ------------------------------------------------------------------------------
// pll_sequencer.sv    calibration sequence and lock detector
// ------------------------------------------------------------------------------

module pll_sequencer (
  input  logic        clk,
  input  logic        reset_n,

  input  logic [11:0] tap_count,
  input  logic        swing_ok,
  input  logic        late,
  input  logic        vz_flag,
  input  logic        reference_lost,

  input  logic        write_strobe,
  input  logic        cal_enable,
  input  logic        band_force,
  input  logic [3:0]  band_value,
  input  logic        tail_force,
  input  logic [3:0]  tail_value,
  input  logic        rp_force,
  input  logic [2:0]  rp_value,
  input  logic        loop_open,
  input  logic        relock_enable,

  output logic [3:0]  band,
  output logic [3:0]  tail,
  output logic [2:0]  rp_sel,
  output logic        cp_en,
  output logic        cz_preset,
  output logic        det_reset,
  output logic        lock,
  output logic        cal_done,
  output logic        cal_fail
);

  // ============================================================================
  // Timing in ref_half cycles
  // ============================================================================

  localparam logic [8:0]  BIAS_CYCLES        = 9'd64;
  localparam logic [8:0]  SETTLE_CYCLES      = 9'd16;
  localparam logic [8:0]  WINDOW_CYCLES      = 9'd256;
  localparam logic [8:0]  DWELL_CYCLES       = 9'd16;
  localparam logic [8:0]  LOOP_SETTLE_CYCLES = 9'd150;
  localparam logic [1:0]  DETECTOR_LAST      = 2'd3;
  localparam logic [2:0]  TIMEOUT_WINDOWS    = 3'd4;

  // ============================================================================
  // Codes and count limits
  // ============================================================================
  // One count is 15.6 MHz and a band step about three counts. The check
  // window moves the band on a residual of two counts, just over half a step.

  localparam logic [3:0]  START_BAND   = 4'd8;
  localparam logic [3:0]  SEARCH_TAIL  = 4'd12;
  localparam logic [3:0]  LAST_CODE    = 4'd15;
  localparam logic [2:0]  RESET_RP     = 3'd2;

  localparam logic [11:0] TARGET_COUNT = 12'd256;
  localparam logic [11:0] LOCK_LOW     = 12'd255;
  localparam logic [11:0] LOCK_HIGH    = 12'd257;
  localparam logic [11:0] HOLD_LOW     = 12'd254;
  localparam logic [11:0] HOLD_HIGH    = 12'd258;
  localparam logic [11:0] MOVE_DOWN    = 12'd254;
  localparam logic [11:0] MOVE_UP      = 12'd258;
  localparam logic [2:0]  LOSS_LATE    = 3'd4;

  typedef enum logic [3:0] {
    BIAS_WAIT,
    START,
    SEARCH_SETTLE,
    SEARCH_WINDOW,
    TRIM,
    CHECK_SETTLE,
    CHECK_WINDOW,
    CLOSE,
    LOOP_SETTLE,
    ACQUIRE,
    TRACK,
    HOLD_OPEN,
    REFERENCE_WAIT,
    FAILED
  } state_t;

  state_t      state;
  logic [8:0]  timer;
  logic [11:0] mark;
  logic [11:0] window_count;
  logic [3:0]  trial_bit;
  logic [3:0]  search_result;
  logic [3:0]  result_kept;
  logic        searched;
  logic [1:0]  detector_timer;
  logic [2:0]  late_cycles;
  logic [2:0]  late_total;
  logic        vz_flagged;
  logic [2:0]  windows_left;
  logic        timeout_armed;
  logic        retry_available;
  logic [2:0]  table_step;

  pll_rp_table rp_table (
    .band    (band),
    .rp_step (table_step)
  );

  // ============================================================================
  // Window results
  // ============================================================================

  assign window_count = tap_count - mark;
  assign result_kept  = (window_count > TARGET_COUNT) ? band : search_result;
  assign late_total   = (late && late_cycles != 3'd7) ? late_cycles + 1'b1 : late_cycles;

  wire in_lock_range = window_count >= LOCK_LOW && window_count <= LOCK_HIGH;
  wire in_hold_range = window_count >= HOLD_LOW && window_count <= HOLD_HIGH;
  wire at_band_edge  = (band == LAST_CODE && window_count > HOLD_HIGH)
                    || (band == 4'd0 && window_count < HOLD_LOW);

  // ============================================================================
  // Sequencer
  // ============================================================================

  task automatic open_the_loop();
    cp_en     <= 1'b0;
    cz_preset <= 1'b1;
    lock      <= 1'b0;
    cal_done  <= 1'b0;
  endtask

  task automatic fail_calibration();
    open_the_loop();
    cal_fail <= 1'b1;
    state    <= FAILED;
  endtask

  // every tail change discharges the peak detector
  task automatic set_tail(input logic [3:0] code);
    tail           <= code;
    det_reset      <= 1'b1;
    detector_timer <= DETECTOR_LAST;
  endtask

  task automatic start_window();
    mark        <= tap_count;
    timer       <= WINDOW_CYCLES - 1'b1;
    late_cycles <= '0;
    vz_flagged  <= 1'b0;
  endtask

  task automatic retry_or_fail();
    if (relock_enable && retry_available) begin
      retry_available <= 1'b0;
      open_the_loop();
      state <= START;
    end else begin
      fail_calibration();
    end
  endtask

  task automatic lose_lock();
    lock <= 1'b0;
    if (relock_enable) begin
      retry_or_fail();
    end else begin
      timeout_armed <= 1'b0;
      start_window();
      state <= ACQUIRE;
    end
  endtask

  task automatic begin_trim();
    set_tail('0);
    timer <= DWELL_CYCLES - 1'b1;
    state <= TRIM;
  endtask

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state           <= BIAS_WAIT;
      timer           <= BIAS_CYCLES - 1'b1;
      mark            <= '0;
      trial_bit       <= '0;
      search_result   <= '0;
      searched        <= 1'b0;
      detector_timer  <= '0;
      late_cycles     <= '0;
      vz_flagged      <= 1'b0;
      windows_left    <= '0;
      timeout_armed   <= 1'b0;
      retry_available <= 1'b1;
      band            <= START_BAND;
      tail            <= SEARCH_TAIL;
      rp_sel          <= RESET_RP;
      cp_en           <= 1'b0;
      cz_preset       <= 1'b1;
      det_reset       <= 1'b0;
      lock            <= 1'b0;
      cal_done        <= 1'b0;
      cal_fail        <= 1'b0;
    end else begin

      // detector reset pulse
      if (detector_timer != '0) begin
        detector_timer <= detector_timer - 1'b1;
      end else begin
        det_reset <= 1'b0;
      end

      // late cycles and vz flags of the window
      if (late && late_cycles != 3'd7) begin
        late_cycles <= late_cycles + 1'b1;
      end
      if (vz_flag) begin
        vz_flagged <= 1'b1;
      end

      // A write restarts calibration, except that the bias wait after reset
      // always runs to its end.
      if (write_strobe) begin
        open_the_loop();
        cal_fail        <= 1'b0;
        retry_available <= 1'b1;
        if (state != BIAS_WAIT) begin
          state <= START;
        end

      end else if (reference_lost && state != FAILED) begin
        open_the_loop();
        state <= REFERENCE_WAIT;

      end else begin
        case (state)

          BIAS_WAIT: begin
            if (timer == '0) begin
              state <= START;
            end else begin
              timer <= timer - 1'b1;
            end
          end

          START: begin
            searched <= 1'b0;
            if (!cal_enable) begin
              band <= band_value;
              set_tail(tail_value);
              state <= CLOSE;
            end else if (band_force) begin
              band <= band_value;
              if (tail_force) begin
                set_tail(tail_value);
                state <= CLOSE;
              end else begin
                begin_trim();
              end
            end else begin
              searched      <= 1'b1;
              set_tail(SEARCH_TAIL);
              trial_bit     <= 4'b1000;
              search_result <= '0;
              band          <= 4'b1000;
              timer         <= SETTLE_CYCLES - 1'b1;
              state         <= SEARCH_SETTLE;
            end
          end

          // band search, most significant bit first
          SEARCH_SETTLE: begin
            if (timer == '0) begin
              start_window();
              state <= SEARCH_WINDOW;
            end else begin
              timer <= timer - 1'b1;
            end
          end

          SEARCH_WINDOW: begin
            if (timer != '0) begin
              timer <= timer - 1'b1;
            end else begin
              search_result <= result_kept;
              if (trial_bit == 4'b0001) begin
                band <= result_kept;
                if (tail_force) begin
                  set_tail(tail_value);
                  timer <= SETTLE_CYCLES - 1'b1;
                  state <= CHECK_SETTLE;
                end else begin
                  begin_trim();
                end
              end else begin
                trial_bit <= trial_bit >> 1;
                band      <= result_kept | (trial_bit >> 1);
                timer     <= SETTLE_CYCLES - 1'b1;
                state     <= SEARCH_SETTLE;
              end
            end
          end

          // Tail trim. The dwell counts from the release of det_reset, not from
          // the tail change, so the detector has its whole settling time.
          TRIM: begin
            if (det_reset) begin
              timer <= DWELL_CYCLES - 1'b1;
            end else if (timer != '0) begin
              timer <= timer - 1'b1;
            end else if (swing_ok) begin
              if (tail != LAST_CODE) begin
                set_tail(tail + 1'b1);
              end
              if (searched) begin
                timer <= SETTLE_CYCLES - 1'b1;
                state <= CHECK_SETTLE;
              end else begin
                state <= CLOSE;
              end
            end else if (tail == LAST_CODE) begin
              fail_calibration();
            end else begin
              set_tail(tail + 1'b1);
              timer <= DWELL_CYCLES - 1'b1;
            end
          end

          // check window at the chosen band and tail
          CHECK_SETTLE: begin
            if (timer == '0) begin
              start_window();
              state <= CHECK_WINDOW;
            end else begin
              timer <= timer - 1'b1;
            end
          end

          CHECK_WINDOW: begin
            if (timer != '0) begin
              timer <= timer - 1'b1;
            end else if (at_band_edge) begin
              fail_calibration();
            end else begin
              if (window_count >= MOVE_UP && band != LAST_CODE) begin
                band <= band + 1'b1;
              end else if (window_count <= MOVE_DOWN && band != 4'd0) begin
                band <= band - 1'b1;
              end
              state <= CLOSE;
            end
          end

          CLOSE: begin
            rp_sel <= rp_force ? rp_value : table_step;
            if (loop_open) begin
              state <= HOLD_OPEN;
            end else begin
              cp_en     <= 1'b1;
              cz_preset <= 1'b0;
              cal_done  <= 1'b1;
              timer     <= LOOP_SETTLE_CYCLES - 1'b1;
              state     <= LOOP_SETTLE;
            end
          end

          LOOP_SETTLE: begin
            if (timer == '0) begin
              start_window();
              windows_left  <= TIMEOUT_WINDOWS;
              timeout_armed <= 1'b1;
              state         <= ACQUIRE;
            end else begin
              timer <= timer - 1'b1;
            end
          end

          // Loss of lock is not armed here. After a loss with relock
          // disabled the timeout is not armed either. A vz flag in the
          // window also withholds lock, so that lock does not pulse once a
          // window while vz sits at a rail.
          ACQUIRE: begin
            if (timer != '0) begin
              timer <= timer - 1'b1;
            end else begin
              start_window();
              if (late_total == '0 && !vz_flagged && !vz_flag && in_lock_range) begin
                lock  <= 1'b1;
                state <= TRACK;
              end else if (timeout_armed) begin
                if (windows_left == 3'd1) begin
                  retry_or_fail();
                end else begin
                  windows_left <= windows_left - 1'b1;
                end
              end
            end
          end

          TRACK: begin
            if (vz_flag) begin
              lose_lock();
            end else if (timer != '0) begin
              timer <= timer - 1'b1;
            end else if (late_total >= LOSS_LATE || !in_hold_range) begin
              lose_lock();
            end else begin
              start_window();
            end
          end

          REFERENCE_WAIT: begin
            if (!reference_lost) begin
              state <= START;
            end
          end

          default: begin
          end

        endcase
      end
    end
  end

endmodule
