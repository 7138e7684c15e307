// Poplar-Tap controller: start-up with band search, lock and false-lock watch, drift tracking and registers.
module ptap_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [9:0]  tap_q,
  input  logic        early,
  input  logic        late,
  input  logic        vc_hi,
  input  logic        vc_lo,
  input  logic        reg_sel,
  input  logic        reg_we,
  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic [59:0] band,
  output logic        load,
  output logic        preset_mid,
  output logic        preset_fast,
  output logic        pd_arm,
  output logic        conv_en,
  output logic        locked,
  output logic        lol,
  output logic        false_lock,
  output logic        cal_fail,
  output logic        track_limit
);

  // TIMING IN CLK CYCLES
  // A preset is counted at 500 MHz / 4 (8 ns) so that it lasts at least 100 ns, and the lock
  // time-out at 400 MHz / 4 (10 ns) so that it ends by 2 us.
  localparam logic [4:0] PRESET_CYCLES = 5'd13;   // 104 ns or more
  localparam logic [4:0] PROBE_FIRST   = 5'd6;    // first tap sample after a code change
  localparam logic [4:0] PROBE_LAST    = 5'd8;    // three samples a probe
  localparam logic [4:0] LOCK_SAMPLES  = 5'd16;
  localparam logic [7:0] LOCK_CYCLES   = 8'd200;  // 2 us
  localparam logic [2:0] SHAPE_SAMPLES = 3'd4;
  localparam logic [4:0] LOL_COUNT     = 5'd8;    // of the last 16 samples
  localparam logic [4:0] TRACK_AFTER   = 5'd16;   // moves after the window flag drops

  // SEQUENCER STATES
  localparam logic [2:0] S_IDLE        = 3'd0;
  localparam logic [2:0] S_PRESET_MID  = 3'd1;
  localparam logic [2:0] S_SEARCH      = 3'd2;
  localparam logic [2:0] S_PRESET_FAST = 3'd3;
  localparam logic [2:0] S_ACQUIRE     = 3'd4;
  localparam logic [2:0] S_TRACK       = 3'd5;
  localparam logic [2:0] S_FAIL        = 3'd6;

  // REGISTER ADDRESSES
  localparam logic [2:0] A_CTRL   = 3'd0;
  localparam logic [2:0] A_BAND   = 3'd1;
  localparam logic [2:0] A_STATUS = 3'd2;
  localparam logic [2:0] A_TRACK  = 3'd3;

  // INPUT SYNCHRONIZERS
  logic [34:0] sync1_q, sync2_q;
  logic [9:0]  tap_s;
  logic        early_s, late_s, hi_s, lo_s;
  logic        sel_s, we_s, sel_d_q;
  logic [2:0]  addr_s;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [15:0] wdata_s;                // no register uses bits 15:6
  /* verilator lint_on UNUSEDSIGNAL */

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sync1_q <= '0;
      sync2_q <= '0;
      sel_d_q <= 1'b0;
    end else begin
      sync1_q <= {tap_q, early, late, vc_hi, vc_lo, reg_sel, reg_we, reg_addr, reg_wdata};
      sync2_q <= sync1_q;
      sel_d_q <= sel_s;
    end
  end

  assign {tap_s, early_s, late_s, hi_s, lo_s, sel_s, we_s, addr_s, wdata_s} = sync2_q;

  // One write per access, on the synchronized rising edge of reg_sel.
  logic       write;
  logic       wr_enable, wr_mode, wr_restart, wr_override, wr_clear_lol, wr_clear_false, wr_clear_limit;
  logic [5:0] wr_code;
  assign write          = sel_s & ~sel_d_q & we_s;
  assign wr_enable      = wdata_s[0];
  assign wr_mode        = wdata_s[1];
  assign wr_restart     = wdata_s[2];
  assign wr_override    = wdata_s[3];
  assign wr_code        = wdata_s[5:0];
  assign wr_clear_lol   = wdata_s[1];
  assign wr_clear_false = wdata_s[2];
  assign wr_clear_limit = wdata_s[4];

  // TAP PATTERN
  // A true lock at 40 to 60% duty puts one run of ones in taps 1 to 9, and a random boundary tap
  // only lengthens or shortens it. A line two periods long always shows two runs.
  function automatic logic [3:0] run_count(input logic [8:0] taps);
    logic [3:0] count;
    count = 4'd0;
    for (int k = 0; k < 9; k++)
      if (taps[k] && !taps[(k + 8) % 9])
        count = count + 4'd1;
    return count;
  endfunction

  function automatic logic [4:0] ones(input logic [15:0] bits);
    logic [4:0] count;
    count = 5'd0;
    for (int k = 0; k < 16; k++)
      count = count + {4'd0, bits[k]};
    return count;
  endfunction

  logic slow_now, quiet_now, shape_ok;
  assign slow_now  = ~tap_s[9] & (|tap_s[8:0]);
  assign quiet_now = ~early_s & ~late_s;
  assign shape_ok  = run_count(tap_s[8:0]) == 4'd1;

  // STATE
  logic [2:0]  state_q, state_d;
  logic [4:0]  step_q, step_d;        // cycles in the present step
  logic [7:0]  startup_q, startup_d;  // cycles since start-up began
  logic        refine_q, refine_d;
  logic [1:0]  votes_q, votes_d;      // slow readings in the present probe
  logic [5:0]  low_q, low_d;          // highest code read fast while refining
  logic [5:0]  high_q, high_d;        // lowest code read slow while refining
  logic [5:0]  base_q, base_d;        // common code
  logic [3:0]  above_q, above_d;      // stages 1 to above_q sit one code higher
  logic        refresh_q, refresh_d;  // strobe the band even if unchanged
  logic [4:0]  quiet_q, quiet_d;      // consecutive samples without early or late
  logic [2:0]  good_q, good_d;        // consecutive samples with one run
  logic [2:0]  bad_q, bad_d;          // consecutive samples without
  logic [15:0] history_q, history_d;  // early or late, last 16 samples
  logic [4:0]  after_q, after_d;      // moves left once the window flag drops
  logic        down_q, down_d;        // direction of those moves
  logic [15:0] moves_q, moves_d;
  logic        lol_q, lol_d;
  logic        false_q, false_d;
  logic        fail_q, fail_d;
  logic        limit_q, limit_d;
  logic        enable_q, enable_d;
  logic        mode_q, mode_d;
  logic        override_q, override_d;
  logic [5:0]  override_code_q, override_code_d;

  // Part-selects stay out of the always_comb below, which Icarus 13 would make sensitive to
  // whole vectors with a warning.
  logic [15:0] history_next;
  logic        lol_hit, track_tick;
  assign history_next = {history_q[14:0], ~quiet_now};
  assign lol_hit      = ones(history_q) >= LOL_COUNT;
  assign track_tick   = step_q[3:0] == 4'd15;

  // BAND WRITER
  // A code change is followed by a strobe one clk cycle (four reference cycles) later and its
  // drop a cycle after that, and nothing changes again until the strobe is down.
  logic [59:0] band_q, band_target;
  logic        load_q, pending_q, take;

  always_comb begin
    for (int k = 0; k < 10; k++)
      band_target[6*k +: 6] = base_q + {5'd0, 4'(k) < above_q};
  end

  assign take = !pending_q && !load_q && (band_q != band_target || refresh_q);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band_q    <= '0;
      load_q    <= 1'b0;
      pending_q <= 1'b0;
    end else if (pending_q) begin
      load_q    <= 1'b1;
      pending_q <= 1'b0;
    end else if (load_q) begin
      load_q    <= 1'b0;
    end else if (take) begin
      band_q    <= band_target;
      pending_q <= 1'b1;
    end
  end

  // SEQUENCER
  logic       slow, move, move_down;
  logic [5:0] next_low, next_high;
  logic [5:0] span;
  logic       start, keep_timer;

  always_comb begin
    state_d         = state_q;
    step_d          = step_q + 5'd1;
    startup_d       = (startup_q == 8'hff) ? startup_q : startup_q + 8'd1;
    refine_d        = refine_q;
    votes_d         = votes_q;
    low_d           = low_q;
    high_d          = high_q;
    base_d          = base_q;
    above_d         = above_q;
    refresh_d       = refresh_q & ~take;
    quiet_d         = 5'd0;
    good_d          = 3'd0;
    bad_d           = 3'd0;
    history_d       = 16'd0;
    after_d         = after_q;
    down_d          = down_q;
    moves_d         = moves_q;
    lol_d           = lol_q;
    false_d         = false_q;
    fail_d          = fail_q;
    limit_d         = limit_q;
    enable_d        = enable_q;
    mode_d          = mode_q;
    override_d      = override_q;
    override_code_d = override_code_q;
    slow            = 1'b0;
    move            = 1'b0;
    move_down       = 1'b0;
    next_low        = low_q;
    next_high       = high_q;
    span            = 6'd0;
    start           = 1'b0;
    keep_timer      = 1'b0;

    // lock watch in acquisition and tracking
    if (state_q == S_ACQUIRE || state_q == S_TRACK) begin
      quiet_d   = quiet_now ? ((quiet_q == LOCK_SAMPLES) ? quiet_q : quiet_q + 5'd1) : 5'd0;
      good_d    = shape_ok ? ((good_q == SHAPE_SAMPLES) ? good_q : good_q + 3'd1) : 3'd0;
      bad_d     = shape_ok ? 3'd0 : ((bad_q == SHAPE_SAMPLES) ? bad_q : bad_q + 3'd1);
      history_d = history_next;
    end

    case (state_q)
      S_IDLE:
        if (enable_q)
          start = 1'b1;

      S_PRESET_MID:
        if (step_q == PRESET_CYCLES - 5'd1) begin
          step_d  = override_q ? 5'd0 : PROBE_FIRST;
          state_d = override_q ? S_PRESET_FAST : S_SEARCH;
        end

      // BAND SEARCH
      // Codes 0, 8, ... 56 and 63 upward until the first slow reading, then halving between
      // the last fast code and it. The highest code read fast is kept.
      S_SEARCH:
        if (step_q >= PROBE_FIRST) begin
          votes_d = votes_q + {1'b0, slow_now};
          if (step_q == PROBE_LAST) begin
            slow    = votes_q + {1'b0, slow_now} >= 2'd2;
            votes_d = 2'd0;
            step_d  = 5'd0;
            if (!refine_q) begin
              next_low  = (base_q == 6'd63) ? 6'd56 : base_q - 6'd8;
              next_high = base_q;
            end else if (slow) begin
              next_high = base_q;
            end else begin
              next_low  = base_q;
            end
            span = next_high - next_low;
            if (!refine_q && !slow) begin
              if (base_q == 6'd63)
                state_d = S_PRESET_FAST;
              else
                base_d = (base_q == 6'd56) ? 6'd63 : base_q + 6'd8;
            end else if (!refine_q && base_q == 6'd0) begin
              state_d = S_PRESET_FAST;
            end else if (span > 6'd1) begin
              refine_d = 1'b1;
              low_d    = next_low;
              high_d   = next_high;
              base_d   = next_low + (span >> 1);
            end else begin
              base_d  = next_low;
              state_d = S_PRESET_FAST;
            end
          end
        end

      S_PRESET_FAST:
        if (step_q == PRESET_CYCLES - 5'd1) begin
          state_d = S_ACQUIRE;
          step_d  = 5'd0;
        end

      // ACQUISITION
      // Lock at an end code with vctl outside the window means the codes cannot cover this
      // reference, so calibration fails there.
      S_ACQUIRE:
        if (startup_q >= LOCK_CYCLES) begin
          state_d = S_FAIL;
          fail_d  = 1'b1;
        end else if (quiet_q == LOCK_SAMPLES && bad_q == SHAPE_SAMPLES) begin
          false_d    = 1'b1;
          start      = 1'b1;
          keep_timer = 1'b1;
        end else if (quiet_q == LOCK_SAMPLES && good_q == SHAPE_SAMPLES) begin
          if ((base_q == 6'd0 && above_q == 4'd0 && hi_s) || (base_q == 6'd63 && lo_s)) begin
            state_d = S_FAIL;
            fail_d  = 1'b1;
          end else begin
            state_d = S_TRACK;
            step_d  = 5'd0;
            after_d = 5'd0;
          end
        end

      // DRIFT TRACKING
      // One stage moves one code every 16 cycles, stages 1 to 10 in turn, so no two stages
      // are ever more than one code apart.
      S_TRACK:
        if (lol_hit) begin
          lol_d = 1'b1;
          start = 1'b1;
        end else if (bad_q == SHAPE_SAMPLES) begin
          false_d = 1'b1;
          start   = 1'b1;
        end else if (track_tick) begin
          if (hi_s || lo_s) begin
            move      = 1'b1;
            move_down = hi_s;
            down_d    = hi_s;
            after_d   = TRACK_AFTER;
          end else if (after_q != 5'd0) begin
            move      = 1'b1;
            move_down = down_q;
            after_d   = after_q - 5'd1;
          end
          if (move && move_down) begin
            if (base_q == 6'd0 && above_q == 4'd0) begin
              limit_d = 1'b1;
              after_d = 5'd0;
            end else begin
              if (above_q == 4'd0) begin
                base_d  = base_q - 6'd1;
                above_d = 4'd9;
              end else begin
                above_d = above_q - 4'd1;
              end
              moves_d = (moves_q == 16'hffff) ? moves_q : moves_q + 16'd1;
            end
          end else if (move) begin
            if (base_q == 6'd63) begin
              limit_d = 1'b1;
              after_d = 5'd0;
            end else begin
              if (above_q == 4'd9) begin
                base_d  = base_q + 6'd1;
                above_d = 4'd0;
              end else begin
                above_d = above_q + 4'd1;
              end
              moves_d = (moves_q == 16'hffff) ? moves_q : moves_q + 16'd1;
            end
          end
        end

      default: ;
    endcase

    // REGISTER WRITES
    if (write) begin
      case (addr_s)
        A_CTRL: begin
          enable_d   = wr_enable;
          mode_d     = wr_mode;
          override_d = wr_override;
          if (wr_restart) begin
            lol_d      = 1'b0;
            false_d    = 1'b0;
            fail_d     = 1'b0;
            limit_d    = 1'b0;
            start      = 1'b1;
            keep_timer = 1'b0;
          end
        end
        A_BAND:
          override_code_d = wr_code;
        A_STATUS: begin
          lol_d   = lol_d & ~wr_clear_lol;
          false_d = false_d & ~wr_clear_false;
          limit_d = limit_d & ~wr_clear_limit;
        end
        A_TRACK:
          moves_d = 16'd0;
        default: ;
      endcase
    end

    // START-UP FROM THE PRESETS
    // A restart disarms the detector and clears the converters' enable through the state
    // outputs. Only a false lock seen before the first lock keeps the time-out running.
    if (start) begin
      fail_d    = 1'b0;
      state_d   = S_PRESET_MID;
      step_d    = 5'd0;
      refine_d  = 1'b0;
      votes_d   = 2'd0;
      base_d    = override_d ? override_code_d : 6'd0;
      above_d   = 4'd0;
      refresh_d = 1'b1;
      after_d   = 5'd0;
      quiet_d   = 5'd0;
      good_d    = 3'd0;
      bad_d     = 3'd0;
      history_d = 16'd0;
      if (!keep_timer)
        startup_d = 8'd0;
    end

    if (!enable_d)
      state_d = S_IDLE;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q         <= S_IDLE;
      step_q          <= 5'd0;
      startup_q       <= 8'd0;
      refine_q        <= 1'b0;
      votes_q         <= 2'd0;
      low_q           <= 6'd0;
      high_q          <= 6'd0;
      base_q          <= 6'd0;
      above_q         <= 4'd0;
      refresh_q       <= 1'b1;
      quiet_q         <= 5'd0;
      good_q          <= 3'd0;
      bad_q           <= 3'd0;
      history_q       <= 16'd0;
      after_q         <= 5'd0;
      down_q          <= 1'b0;
      moves_q         <= 16'd0;
      lol_q           <= 1'b0;
      false_q         <= 1'b0;
      fail_q          <= 1'b0;
      limit_q         <= 1'b0;
      enable_q        <= 1'b1;
      mode_q          <= 1'b1;
      override_q      <= 1'b0;
      override_code_q <= 6'd0;
    end else begin
      state_q         <= state_d;
      step_q          <= step_d;
      startup_q       <= startup_d;
      refine_q        <= refine_d;
      votes_q         <= votes_d;
      low_q           <= low_d;
      high_q          <= high_d;
      base_q          <= base_d;
      above_q         <= above_d;
      refresh_q       <= refresh_d;
      quiet_q         <= quiet_d;
      good_q          <= good_d;
      bad_q           <= bad_d;
      history_q       <= history_d;
      after_q         <= after_d;
      down_q          <= down_d;
      moves_q         <= moves_d;
      lol_q           <= lol_d;
      false_q         <= false_d;
      fail_q          <= fail_d;
      limit_q         <= limit_d;
      enable_q        <= enable_d;
      mode_q          <= mode_d;
      override_q      <= override_d;
      override_code_q <= override_code_d;
    end
  end

  // OUTPUTS
  // Every output comes from a flop. The analog controls follow the next state so that they
  // change on the same edge as the state.
  logic preset_mid_q, preset_fast_q, pd_arm_q, conv_en_q, locked_q;
  logic [15:0] rdata_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      preset_mid_q  <= 1'b0;
      preset_fast_q <= 1'b0;
      pd_arm_q      <= 1'b0;
      conv_en_q     <= 1'b0;
      locked_q      <= 1'b0;
    end else begin
      preset_mid_q  <= state_d == S_PRESET_MID || state_d == S_SEARCH;
      preset_fast_q <= state_d == S_PRESET_FAST;
      pd_arm_q      <= state_d == S_ACQUIRE || state_d == S_TRACK || state_d == S_FAIL;
      conv_en_q     <= state_d == S_TRACK && mode_d;
      locked_q      <= state_d == S_TRACK;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      rdata_q <= 16'd0;
    else
      case (addr_s)
        A_CTRL:   rdata_q <= {12'd0, override_q, 1'b0, mode_q, enable_q};
        A_BAND:   rdata_q <= {4'd0, above_q, 2'd0, base_q};
        A_STATUS: rdata_q <= {5'd0, state_q, 3'd0, limit_q, fail_q, false_q, lol_q, locked_q};
        A_TRACK:  rdata_q <= moves_q;
        default:  rdata_q <= 16'd0;
      endcase
  end

  assign reg_rdata   = rdata_q;
  assign band        = band_q;
  assign load        = load_q;
  assign preset_mid  = preset_mid_q;
  assign preset_fast = preset_fast_q;
  assign pd_arm      = pd_arm_q;
  assign conv_en     = conv_en_q;
  assign locked      = locked_q;
  assign lol         = lol_q;
  assign false_lock  = false_q;
  assign cal_fail    = fail_q;
  assign track_limit = limit_q;

endmodule
