`timescale 1ps/1fs
// Self-checking bench of ptap_ctrl with its loops closed around the real-number model.
module ptap_logic_tb;

  localparam real NS = 1.0e3;
  localparam real US = 1.0e6;
  localparam real LOCK_LIMIT_PS = 2.0 * US;
  localparam real ERROR_LIMIT_PS = 15.0;
  localparam real STEP_LIMIT_PS = 20.0;

  localparam logic [2:0] A_CTRL   = 3'd0;
  localparam logic [2:0] A_BAND   = 3'd1;
  localparam logic [2:0] A_STATUS = 3'd2;
  localparam logic [2:0] A_TRACK  = 3'd3;

  localparam logic [15:0] ENABLE   = 16'h0001;
  localparam logic [15:0] MODE     = 16'h0002;
  localparam logic [15:0] RESTART  = 16'h0004;
  localparam logic [15:0] OVERRIDE = 16'h0008;

  // STIMULUS
  logic        ref_in = 1'b0;
  real         period_ps = 2000.0;
  real         duty = 0.5;
  real         pause_ps = 0.0;  // taken once, before the next rising edge
  real         temp_c = 25.0;
  logic        rst_n = 1'b0;
  logic        reg_sel = 1'b0;
  logic        reg_we = 1'b0;
  logic [2:0]  reg_addr = 3'd0;
  logic [15:0] reg_wdata = 16'd0;

  // MODEL AND CONTROLLER
  logic        clk_ctrl, early, late, vc_hi, vc_lo;
  logic [9:0]  tap_q;
  logic [10:0] taps;
  real         vctl, error_ps;
  logic [15:0] reg_rdata;
  logic [59:0] band;
  logic        load, preset_mid, preset_fast, pd_arm, conv_en;
  logic        locked, lol, false_lock, cal_fail, track_limit;

  ptap_model model (
    .ref_in(ref_in), .band(band), .load(load), .preset_mid(preset_mid), .preset_fast(preset_fast),
    .pd_arm(pd_arm), .conv_en(conv_en), .temp_c(temp_c),
    .clk_ctrl(clk_ctrl), .tap_q(tap_q), .early(early), .late(late), .vc_hi(vc_hi), .vc_lo(vc_lo),
    .vctl(vctl), .error_ps(error_ps), .taps(taps)
  );

  ptap_ctrl ctrl (
    .clk(clk_ctrl), .rst_n(rst_n), .tap_q(tap_q), .early(early), .late(late), .vc_hi(vc_hi), .vc_lo(vc_lo),
    .reg_sel(reg_sel), .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .band(band), .load(load), .preset_mid(preset_mid), .preset_fast(preset_fast), .pd_arm(pd_arm),
    .conv_en(conv_en), .locked(locked), .lol(lol), .false_lock(false_lock), .cal_fail(cal_fail),
    .track_limit(track_limit)
  );

  // REFERENCE
  // The first edge waits for the model's processes, which miss an edge at time zero.
  initial begin
    #(1.0 * NS);
    forever begin
      if (pause_ps > 0.0) begin
        #(pause_ps);
        pause_ps = 0.0;
      end
      ref_in = 1'b1;
      #(period_ps * duty);
      ref_in = 1'b0;
      #(period_ps * (1.0 - duty));
    end
  end

  // LINE DELAY
  // Sum of the ten stage delays of the latest edge, so a line two periods long reads 2T.
  real         rise_ps [0:10];
  real         stage_ps [1:10];
  logic [10:0] last_taps = '0;

  initial
    for (int k = 0; k <= 10; k++) begin
      rise_ps[k] = 0.0;
      if (k > 0) stage_ps[k] = 0.0;
    end

  always @(taps) begin
    for (int k = 0; k <= 10; k++)
      if (taps[k] && !last_taps[k]) begin
        rise_ps[k] = $realtime;
        if (k > 0) stage_ps[k] = $realtime - rise_ps[k - 1];
      end
    last_taps = taps;
  end

  function automatic real line_ps();
    real sum = 0.0;
    for (int k = 1; k <= 10; k++) sum += stage_ps[k];
    return sum;
  endfunction

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  // WINDOW STATISTICS
  // Sampled once a reference cycle, after the model has paired the edges.
  bit  watching = 1'b0;
  real worst_error_ps, worst_line_ps, least_vctl, largest_vctl;
  int  window_cycles;
  real errors [$];

  task automatic open_window();
    worst_error_ps = 0.0;
    worst_line_ps = 0.0;
    least_vctl = 10.0;
    largest_vctl = -10.0;
    window_cycles = 0;
    errors.delete();
    watching = 1'b1;
  endtask

  always @(posedge taps[0]) begin
    #1;
    if (watching) begin
      if (magnitude(error_ps) > worst_error_ps) worst_error_ps = magnitude(error_ps);
      if (magnitude(line_ps() - period_ps) > worst_line_ps) worst_line_ps = magnitude(line_ps() - period_ps);
      if (vctl < least_vctl) least_vctl = vctl;
      if (vctl > largest_vctl) largest_vctl = vctl;
      errors.push_back(error_ps);
      window_cycles++;
    end
  end

  // FLAG EVENTS
  int  lol_events = 0, false_events = 0, fail_events = 0, limit_events = 0;
  int  preset_rises = 0, lock_falls = 0, conv_rises = 0;
  real false_ps = 0.0, preset_ps = 0.0, lock_ps = 0.0, release_ps = 0.0;
  real false_line_ps = 0.0;

  real lol_ps = 0.0;

  always @(posedge lol) begin
    lol_events++;
    lol_ps = $realtime;
  end
  always @(posedge cal_fail) fail_events++;
  always @(posedge track_limit) limit_events++;
  always @(posedge conv_en) conv_rises++;
  always @(negedge locked) lock_falls++;

  always @(posedge false_lock) begin
    false_events++;
    false_ps = $realtime;
    false_line_ps = line_ps();
  end

  always @(posedge preset_mid) begin
    preset_rises++;
    preset_ps = $realtime;
  end

  always @(posedge locked) lock_ps = $realtime;

  // STROBE RULE
  // Every band change must come with load low, be followed by a load rise at least one
  // reference cycle later, and not be followed by another change before that strobe.
  // While locked, a change must move one stage by one code.
  int          strobe_faults = 0;
  string       strobe_note = "";
  int          moves_down = 0, moves_up = 0;
  logic [59:0] last_band = '0;
  real         change_ps = 0.0;
  bit          awaiting = 1'b0;

  function automatic void strobe_fault(string note);
    if (strobe_faults == 0) strobe_note = note;
    strobe_faults++;
  endfunction

  always @(band) begin
    automatic int moved = 0;
    automatic int step = 0;
    if (load === 1'b1) strobe_fault($sformatf("band changed with load high at %.1f ns", $realtime / NS));
    if (awaiting) strobe_fault($sformatf("band changed twice without a strobe at %.1f ns", $realtime / NS));
    if (locked === 1'b1) begin
      for (int k = 0; k < 10; k++)
        if (band[6*k +: 6] != last_band[6*k +: 6]) begin
          moved++;
          step = int'(band[6*k +: 6]) - int'(last_band[6*k +: 6]);
        end
      if (moved != 1 || (step != 1 && step != -1))
        strobe_fault($sformatf("tracking moved %0d stages by %0d at %.1f ns", moved, step, $realtime / NS));
      else if (step > 0)
        moves_up++;
      else
        moves_down++;
    end
    change_ps = $realtime;
    awaiting = 1'b1;
    last_band = band;
  end

  always @(posedge load) begin
    if (awaiting && $realtime - change_ps < period_ps)
      strobe_fault($sformatf("load rose %.1f ps after a change at %.1f ns", $realtime - change_ps, change_ps / NS));
    awaiting = 1'b0;
  end

  // REGISTER ACCESS
  // Held for four controller cycles so the synchronized select is seen once.
  task automatic write_reg(input logic [2:0] address, input logic [15:0] data);
    @(negedge clk_ctrl);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    repeat (2) @(negedge clk_ctrl);
    reg_sel = 1'b1;
    repeat (4) @(negedge clk_ctrl);
    reg_sel = 1'b0;
    reg_we = 1'b0;
    repeat (4) @(negedge clk_ctrl);
  endtask

  task automatic read_reg(input logic [2:0] address, output logic [15:0] data);
    @(negedge clk_ctrl);
    reg_addr = address;
    repeat (5) @(negedge clk_ctrl);
    data = reg_rdata;
  endtask

  // WAITS
  task automatic reset_controller();
    rst_n = 1'b0;
    #(30.0 * NS);
    rst_n = 1'b1;
    release_ps = $realtime;
  endtask

  // Reset starts the controller in correction mode, and fallback is one write away.
  int mode = 1;

  task automatic start_controller();
    reset_controller();
    if (mode == 0) write_reg(A_CTRL, ENABLE);
  endtask

  function automatic logic [15:0] mode_bit();
    return mode != 0 ? MODE : 16'h0000;
  endfunction

  task automatic wait_lock(input real deadline_ps);
    while (locked !== 1'b1 && $realtime < deadline_ps) #(2.0 * NS);
  endtask

  // start-up to the first lock, or the case's miss with the given reason
  bit in_lock;

  task automatic start_to_lock(input string miss);
    start_controller();
    wait_lock(release_ps + LOCK_LIMIT_PS);
    in_lock = locked === 1'b1;
    if (!in_lock) verdict(miss, clean_run());
  endtask

  // VERDICTS
  string name = "unnamed";
  int    misses = 0;
  int    cases = 0;

  function automatic void verdict(string reason, string detail);
    cases++;
    if (reason == "")
      $display("case %s: pass, %s", name, detail);
    else begin
      misses++;
      $display("case %s: MISS %s; %s", name, reason, detail);
    end
  endfunction

  function automatic string first(string reason, string more);
    return reason != "" ? reason : more;
  endfunction

  // The flags and strobe rule every locked case shares.
  function automatic string clean_run();
    string reason = "";
    if (strobe_faults != 0) reason = first(reason, $sformatf("strobe rule: %s", strobe_note));
    if (fail_events != 0) reason = first(reason, "cal_fail raised");
    if (lol_events != 0) reason = first(reason, $sformatf("lol raised %0d times", lol_events));
    if (false_events != 0) reason = first(reason, $sformatf("false_lock raised %0d times", false_events));
    return reason;
  endfunction

  function automatic string lock_checks();
    string reason = "";
    if (window_cycles < 100) reason = first(reason, $sformatf("%0d reference cycles watched", window_cycles));
    if (worst_error_ps >= ERROR_LIMIT_PS)
      reason = first(reason, $sformatf("|error_ps| reached %.2f ps", worst_error_ps));
    if (worst_line_ps >= ERROR_LIMIT_PS)
      reason = first(reason, $sformatf("line %.1f ps from one period", worst_line_ps));
    if (locked !== 1'b1 || lock_falls != 0) reason = first(reason, "lock lost");
    if (conv_en !== (mode != 0))
      reason = first(reason, $sformatf("conv_en %b in mode %0d", conv_en, mode));
    return reason;
  endfunction

  // CASE: START FROM RESET
  task automatic case_start();
    string reason = "";
    real lock_ns;
    start_to_lock($sformatf("no lock %.0f ns after reset", LOCK_LIMIT_PS / NS));
    if (!in_lock) return;
    lock_ns = (lock_ps - release_ps) / NS;
    open_window();
    #(2.0 * US);
    reason = first(lock_checks(), clean_run());
    verdict(reason, $sformatf("lock %.0f ns after reset at code %0d, worst error %.2f ps, line %.2f ps off one period",
                              lock_ns, ctrl.base_q, worst_error_ps, worst_line_ps));
  endtask

  // CASE: CALIBRATION CANNOT SUCCEED
  task automatic case_cal_fail();
    string reason = "";
    real fail_ns;
    start_controller();
    while (cal_fail !== 1'b1 && $realtime < release_ps + 10.0 * US) #(10.0 * NS);
    if (cal_fail !== 1'b1) begin
      verdict("no cal_fail within 10 us", $sformatf("code %0d, state %0d, vctl %.3f V", ctrl.base_q, ctrl.state_q, vctl));
      return;
    end
    fail_ns = ($realtime - release_ps) / NS;
    open_window();
    #(3.0 * US);
    if (cal_fail !== 1'b1) reason = first(reason, "cal_fail dropped");
    if (conv_en !== 1'b0 || conv_rises != 0)
      reason = first(reason, "converters enabled");
    if (locked !== 1'b0) reason = first(reason, "locked while failed");
    if (strobe_faults != 0) reason = first(reason, $sformatf("strobe rule: %s", strobe_note));
    verdict(reason, $sformatf("cal_fail %.0f ns after reset at code %0d, vctl %.3f to %.3f V after it, false_lock %0d times",
                              fail_ns, ctrl.base_q, least_vctl, largest_vctl, false_events));
  endtask

  // CASE: REFERENCE PAUSE WHILE LOCKED
  task automatic case_pause();
    string reason = "";
    int presets_before, lol_before, false_before;
    real pause_at_ps, lowest;
    start_to_lock("no first lock");
    if (!in_lock) return;
    #(1.0 * US);
    presets_before = preset_rises;
    lol_before = lol_events;
    false_before = false_events;
    pause_ps = 50.0 * NS;
    pause_at_ps = $realtime;
    lowest = vctl;
    while ($realtime < pause_at_ps + 200.0 * NS) begin
      #(1.0 * NS);
      if (vctl < lowest) lowest = vctl;
    end
    while (locked === 1'b1 && $realtime < pause_at_ps + 4.0 * US) #(2.0 * NS);
    wait_lock($realtime + LOCK_LIMIT_PS + 1.0 * US);
    if (locked !== 1'b1) begin
      verdict("no lock after the pause", $sformatf("vctl fell to %.3f V", lowest));
      return;
    end
    lock_falls = 0;
    open_window();
    #(1.5 * US);
    reason = lock_checks();
    if (preset_rises == presets_before) reason = first(reason, "start-up not rerun");
    if (strobe_faults != 0) reason = first(reason, $sformatf("strobe rule: %s", strobe_note));
    verdict(reason, $sformatf("vctl fell to %.3f V, restart by lol %0d and false_lock %0d, relock %.0f ns after the pause, line %.2f ps off one period",
                              lowest, lol_events - lol_before, false_events - false_before,
                              (lock_ps - pause_at_ps) / NS, worst_line_ps));
  endtask

  // CASE: LOSS OF LOCK
  // A reference step beyond the reach of the present code leaves tap10 late until the
  // controller gives up on the lock and searches again at the new frequency.
  task automatic case_lol(real to_mhz);
    string reason = "";
    logic [15:0] status;
    int presets_before, code_before;
    real step_at_ps;
    start_to_lock("no first lock");
    if (!in_lock) return;
    #(500.0 * NS);
    code_before = int'(ctrl.base_q);
    presets_before = preset_rises;
    period_ps = 1.0e6 / to_mhz;
    step_at_ps = $realtime;
    while (lol !== 1'b1 && $realtime < step_at_ps + 2.0 * US) #(2.0 * NS);
    if (lol !== 1'b1) begin
      verdict("no lol", $sformatf("line %.2f periods, vctl %.3f V", line_ps() / period_ps, vctl));
      return;
    end
    wait_lock($realtime + LOCK_LIMIT_PS + 0.5 * US);
    if (locked !== 1'b1) reason = first(reason, "no lock after the step");
    else begin
      lock_falls = 0;
      open_window();
      #(1.0 * US);
      reason = first(reason, lock_checks());
    end
    if (preset_rises == presets_before) reason = first(reason, "start-up not rerun");
    if (false_events != 0 || fail_events != 0) reason = first(reason, "false_lock or cal_fail raised");
    if (strobe_faults != 0) reason = first(reason, $sformatf("strobe rule: %s", strobe_note));

    // the flag holds until written off
    read_reg(A_STATUS, status);
    if (status[1] !== 1'b1) reason = first(reason, $sformatf("STATUS reads %h after lol", status));
    write_reg(A_STATUS, 16'h0002);
    read_reg(A_STATUS, status);
    if (status[1] !== 1'b0 || lol !== 1'b0) reason = first(reason, "lol not cleared by a write of 1");
    verdict(reason, $sformatf("lol %.0f ns after the step, code %0d to %0d, line %.2f ps off one period",
                              (lol_ps - step_at_ps) / NS, code_before, ctrl.base_q, worst_line_ps));
  endtask

  // CASE: FORCED FALSE LOCK
  // A slow override code leaves the line between one and two periods at the fast preset,
  // so the detector's first event is a tap10 edge and the loop settles on two periods.
  task automatic case_false_lock(int code);
    string reason = "";
    int presets_before;
    real periods;
    reset_controller();
    write_reg(A_BAND, 16'(code));
    write_reg(A_CTRL, ENABLE | mode_bit() | OVERRIDE | RESTART);
    presets_before = preset_rises;
    while (false_lock !== 1'b1 && $realtime < release_ps + 4.0 * US) #(2.0 * NS);
    if (false_lock !== 1'b1) begin
      verdict("no false_lock", $sformatf("line %.2f periods at code %0d, locked %b", line_ps() / period_ps, code, locked));
      return;
    end
    periods = false_line_ps / period_ps;
    if (periods < 1.9 || periods > 2.1) reason = first(reason, $sformatf("line at %.2f periods when flagged", periods));
    while (preset_rises == presets_before && $realtime < false_ps + 1.0 * US) #(2.0 * NS);
    #(2.0 * NS);
    if (!(preset_ps >= false_ps)) reason = first(reason, "start-up not rerun after false_lock");

    // clear the override and restart
    write_reg(A_CTRL, ENABLE | mode_bit() | RESTART);
    release_ps = $realtime;
    false_events = 0;
    lock_falls = 0;
    wait_lock(release_ps + LOCK_LIMIT_PS);
    if (locked !== 1'b1) reason = first(reason, "no lock after the override was cleared");
    else begin
      open_window();
      #(1.0 * US);
      reason = first(reason, lock_checks());
      if (false_events != 0) reason = first(reason, "false_lock on the searched code");
    end
    if (strobe_faults != 0) reason = first(reason, $sformatf("strobe rule: %s", strobe_note));
    verdict(reason, $sformatf("flagged at %.2f periods, then lock at code %0d, line %.2f ps off one period",
                              periods, ctrl.base_q, worst_line_ps));
  endtask

  // CASE: DUTY AND RANDOM BOUNDARY TAPS
  task automatic case_duty(int samples);
    string reason = "";
    int changed = 0;
    logic [9:0] previous;
    start_to_lock("no lock");
    if (!in_lock) return;
    #(200.0 * NS);
    open_window();
    @(posedge clk_ctrl);
    previous = tap_q;
    repeat (samples) begin
      @(posedge clk_ctrl);
      if (tap_q != previous) changed++;
      previous = tap_q;
    end
    reason = first(lock_checks(), clean_run());
    if (changed < samples / 10)
      reason = first(reason, $sformatf("boundary taps changed in only %0d samples", changed));
    verdict(reason, $sformatf("%0d samples at %.0f%% duty, tap_q changed in %0d, line %.2f ps off one period",
                              samples, duty * 100.0, changed, worst_line_ps));
  endtask

  // CASE: DRIFT ACROSS BANDS
  // Cooling and a shorter period take vctl over vhi, so codes go down. Warming again with
  // a longer period then takes it under vlo, so codes go up.
  task automatic ramp(input real to_temp_c, input real to_period_ps, input real length_ps);
    real from_temp = temp_c;
    real from_period = period_ps;
    int  steps = int'(length_ps / (10.0 * NS));
    for (int n = 1; n <= steps; n++) begin
      #(10.0 * NS);
      temp_c = from_temp + (to_temp_c - from_temp) * n / steps;
      period_ps = from_period + (to_period_ps - from_period) * n / steps;
    end
  endtask

  task automatic case_drift(real cold_c, real short_ps, real long_ps, real ramp_ps);
    string reason = "";
    logic [15:0] counted;
    int down_moves, base_start, base_cold;
    real vctl_cold;
    real hot_c = temp_c;
    start_to_lock("no lock");
    if (!in_lock) return;
    #(500.0 * NS);
    base_start = int'(ctrl.base_q);
    open_window();
    ramp(cold_c, short_ps, ramp_ps);
    #(8.0 * US);
    down_moves = moves_down;
    base_cold = int'(ctrl.base_q);
    vctl_cold = vctl;
    ramp(hot_c, long_ps, ramp_ps);
    #(8.0 * US);
    read_reg(A_TRACK, counted);
    reason = clean_run();
    if (locked !== 1'b1 || lock_falls != 0) reason = first(reason, "lock lost");
    if (limit_events != 0) reason = first(reason, "track_limit raised");
    if (down_moves < 10 || base_cold >= base_start)
      reason = first(reason, $sformatf("cooling moved %0d codes down, common code %0d to %0d", down_moves, base_start, base_cold));
    if (moves_up < 10 || int'(ctrl.base_q) <= base_cold)
      reason = first(reason, $sformatf("longer period moved %0d codes up, common code %0d to %0d", moves_up, base_cold, ctrl.base_q));
    if (int'(counted) != moves_down + moves_up)
      reason = first(reason, $sformatf("TRACK reads %0d moves, %0d seen", counted, moves_down + moves_up));
    verdict(reason, $sformatf("common code %0d to %0d to %0d, %0d moves down and %0d up, vctl %.3f V when cold and %.3f V at the end, %.3f to %.3f V over the ramps, worst error %.2f ps",
                              base_start, base_cold, ctrl.base_q, down_moves, moves_up, vctl_cold, vctl,
                              least_vctl, largest_vctl, worst_error_ps));
  endtask

  // CASE: REGISTER WRITES
  function automatic real largest_step(real baseline);
    real worst = 0.0;
    foreach (errors[n])
      if (magnitude(errors[n] - baseline) > worst) worst = magnitude(errors[n] - baseline);
    return worst;
  endfunction

  function automatic real mean_error();
    real sum = 0.0;
    foreach (errors[n]) sum += errors[n];
    return errors.size() > 0 ? sum / errors.size() : 0.0;
  endfunction

  task automatic case_registers(int override_code);
    string reason = "";
    logic [15:0] value;
    real baseline, to_fallback, to_correction;
    int code_searched, presets_before;

    // reset values
    reset_controller();
    read_reg(A_CTRL, value);
    if (value != (ENABLE | MODE)) reason = first(reason, $sformatf("CTRL reads %h after reset", value));
    wait_lock(release_ps + LOCK_LIMIT_PS);
    if (locked !== 1'b1) begin
      verdict("no lock", clean_run());
      return;
    end
    code_searched = int'(ctrl.base_q);
    read_reg(A_STATUS, value);
    if (value[4:0] != 5'b00001) reason = first(reason, $sformatf("STATUS reads %h in lock", value));
    #(1.0 * US);

    // mode changes while locked
    open_window();
    #(200.0 * NS);
    baseline = mean_error();
    errors.delete();
    write_reg(A_CTRL, ENABLE);
    #(500.0 * NS);
    to_fallback = largest_step(baseline);
    if (conv_en !== 1'b0) reason = first(reason, "conv_en high in fallback");
    #(500.0 * NS);
    baseline = mean_error();
    errors.delete();
    write_reg(A_CTRL, ENABLE | MODE);
    #(1.0 * US);
    to_correction = largest_step(baseline);
    if (conv_en !== 1'b1) reason = first(reason, "conv_en low in correction");
    if (to_fallback >= STEP_LIMIT_PS || to_correction >= STEP_LIMIT_PS)
      reason = first(reason, $sformatf("tap10 stepped %.2f and %.2f ps", to_fallback, to_correction));
    if (lock_falls != 0 || lol_events != 0) reason = first(reason, "lock lost on a mode change");

    // restart
    presets_before = preset_rises;
    write_reg(A_CTRL, ENABLE | MODE | RESTART);
    release_ps = $realtime;
    read_reg(A_CTRL, value);
    if (value[2] !== 1'b0) reason = first(reason, "restart bit did not clear");
    if (preset_rises == presets_before) reason = first(reason, "restart did not rerun start-up");
    wait_lock(release_ps + LOCK_LIMIT_PS);
    if (locked !== 1'b1) reason = first(reason, "no lock after restart");

    // band override
    write_reg(A_BAND, 16'(override_code));
    write_reg(A_CTRL, ENABLE | MODE | OVERRIDE | RESTART);
    release_ps = $realtime;
    wait_lock(release_ps + LOCK_LIMIT_PS);
    if (locked !== 1'b1) reason = first(reason, "no lock on the override code");
    else begin
      read_reg(A_BAND, value);
      if (value[5:0] != 6'(override_code) || band != {10{6'(override_code)}})
        reason = first(reason, $sformatf("override %0d gave BAND %h", override_code, value));
    end
    write_reg(A_CTRL, ENABLE | MODE | RESTART);
    release_ps = $realtime;
    wait_lock(release_ps + LOCK_LIMIT_PS);
    // The search may end one code either side, because tap10 then sits on the sampling edge.
    if (locked !== 1'b1 || int'(ctrl.base_q) > code_searched + 1 || int'(ctrl.base_q) < code_searched - 1)
      reason = first(reason, $sformatf("override cleared, code %0d against %0d searched", ctrl.base_q, code_searched));

    // disable and enable
    write_reg(A_CTRL, 16'h0000);
    #(200.0 * NS);
    if ({preset_mid, preset_fast, pd_arm, conv_en, locked} !== 5'b00000)
      reason = first(reason, "controls active with enable low");
    write_reg(A_CTRL, ENABLE | MODE);
    release_ps = $realtime;
    wait_lock(release_ps + LOCK_LIMIT_PS);
    if (locked !== 1'b1) reason = first(reason, "no lock after enable");
    reason = first(reason, clean_run());
    verdict(reason, $sformatf("tap10 step %.2f ps to fallback and %.2f ps back, override code %0d, searched code %0d",
                              to_fallback, to_correction, override_code, code_searched));
  endtask

  // RUN
  string kind = "";
  real   mhz = 500.0;
  real   value = 0.0;
  int    number = 0;
  real   limit_us = 400.0;
  real   cold = -40.0, short_ps = 0.0, long_ps = 3000.0, ramp_us = 40.0;

  initial begin

    void'($value$plusargs("name=%s", name));
    void'($value$plusargs("limit_us=%f", limit_us));
    if ($value$plusargs("ref_mhz=%f", mhz)) period_ps = 1.0e6 / mhz;
    if ($value$plusargs("duty=%f", value)) duty = value;
    if ($value$plusargs("temp_c=%f", value)) temp_c = value;
    if ($value$plusargs("mode=%d", number)) mode = number;
    if (!$value$plusargs("case=%s", kind)) $fatal(1, "no +case=");

    fork
      begin
        #(limit_us * US);
        $fatal(1, "case %s: time limit of %.0f us", name, limit_us);
      end
    join_none

    case (kind)
      "start": case_start();
      "cal_fail": case_cal_fail();
      "pause": case_pause();
      "lol": begin
        if (!$value$plusargs("to_mhz=%f", value)) value = 800.0;
        case_lol(value);
      end
      "false_lock": begin
        if (!$value$plusargs("code=%d", number)) number = 63;
        case_false_lock(number);
      end
      "duty": begin
        if (!$value$plusargs("samples=%d", number)) number = 10000;
        case_duty(number);
      end
      "drift": begin
        short_ps = period_ps;
        void'($value$plusargs("cold_c=%f", cold));
        void'($value$plusargs("short_ps=%f", short_ps));
        void'($value$plusargs("long_ps=%f", long_ps));
        void'($value$plusargs("ramp_us=%f", ramp_us));
        case_drift(cold, short_ps, long_ps, ramp_us * US);
      end
      "registers": begin
        if (!$value$plusargs("code=%d", number)) number = 13;
        case_registers(number);
      end
      default: $fatal(1, "unknown case %s", kind);
    endcase

    $display("logic bench done: %0d cases, %0d misses", cases, misses);
    $finish;
  end

endmodule
