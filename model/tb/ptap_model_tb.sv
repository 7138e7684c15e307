`timescale 1ps/1fs
// Model bench: the model closed around ptap_ctrl, or alone from lock for a period step.
module ptap_model_tb;

  // SETTINGS
  // +mode=closed runs the controller from reset, with an optional temperature ramp.
  // +mode=step starts the model in lock at +vctl_start and +code_start with the
  // detector armed, and the controller held in reset.
  string mode = "closed";
  real period_ps = 2000.0;
  real step_ps = 0.0;            // added to every period from edge step_edge on
  int  step_edge = 1 << 30;
  int  cycles = 0;               // the run ends after this many e(n), when not zero
  int  conv_on = 1;              // step mode: converters in correction
  real run_ns = 4000.0;
  real ramp_ns = 0.0;
  real ramp_after_ns = 1000.0;
  real ramp_low_c = -40.0;
  real ramp_high_c = 105.0;
  real start_c;
  int  stride = 1;
  int  bin_cycles = 0;
  localparam real RESET_NS = 20.0;
  localparam real FIRST_EDGE_PS = 1000.0;

  logic step_mode;
  logic ref_in = 1'b0;
  logic rst_n = 1'b0;
  logic [59:0] band, ctrl_band, step_band;
  logic load, preset_mid, preset_fast, pd_arm, conv_en;
  logic ctrl_load, ctrl_preset_mid, ctrl_preset_fast, ctrl_pd_arm, ctrl_conv_en;
  logic locked, lol, false_lock, cal_fail, track_limit;
  logic clk_ctrl, early, late, vc_hi, vc_lo;
  logic [9:0] tap_q;
  logic [10:0] taps;
  logic [15:0] reg_rdata;
  real temp_c = 0.0;
  real vctl, error_ps;

  initial begin
    int code;
    if (!$value$plusargs("code_start=%d", code)) code = 0;
    void'($value$plusargs("mode=%s", mode));
    void'($value$plusargs("period_ps=%f", period_ps));
    void'($value$plusargs("step_ps=%f", step_ps));
    void'($value$plusargs("step_edge=%d", step_edge));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("conv_en=%d", conv_on));
    void'($value$plusargs("run_ns=%f", run_ns));
    void'($value$plusargs("ramp_ns=%f", ramp_ns));
    void'($value$plusargs("ramp_after_ns=%f", ramp_after_ns));
    void'($value$plusargs("ramp_low_c=%f", ramp_low_c));
    void'($value$plusargs("ramp_high_c=%f", ramp_high_c));
    void'($value$plusargs("record_stride=%d", stride));
    void'($value$plusargs("bin_cycles=%d", bin_cycles));
    assert (mode == "closed" || mode == "step") else $fatal(1, "unknown mode %s", mode);
    assert (period_ps >= 1000.0 && period_ps <= 4000.0) else $fatal(1, "period %g ps", period_ps);
    assert (step_ps > -100.0 && step_ps < 100.0) else $fatal(1, "period step %g ps", step_ps);
    assert (code >= 0 && code <= 63) else $fatal(1, "code %0d", code);
    assert (stride >= 0 && bin_cycles >= 0 && cycles >= 0) else $fatal(1, "negative record settings");
    step_mode = mode == "step";
    step_band = {10{6'(code)}};
    wait (ptap_params::loaded);
    start_c = ramp_ns > 0.0 ? ramp_low_c : ptap_params::temp_corner_c;
    void'($value$plusargs("temp_c=%f", start_c));
    temp_c = start_c;
  end

  // MODEL AND CONTROLLER
  assign band = step_mode ? step_band : ctrl_band;
  assign load = step_mode ? 1'b1 : ctrl_load;
  assign preset_mid = step_mode ? 1'b0 : ctrl_preset_mid;
  assign preset_fast = step_mode ? 1'b0 : ctrl_preset_fast;
  assign pd_arm = step_mode ? 1'b1 : ctrl_pd_arm;
  assign conv_en = step_mode ? conv_on != 0 : ctrl_conv_en;

  ptap_model dut (
    .ref_in(ref_in), .band(band), .load(load), .preset_mid(preset_mid), .preset_fast(preset_fast),
    .pd_arm(pd_arm), .conv_en(conv_en), .temp_c(temp_c),
    .clk_ctrl(clk_ctrl), .tap_q(tap_q), .early(early), .late(late), .vc_hi(vc_hi), .vc_lo(vc_lo),
    .vctl(vctl), .error_ps(error_ps), .taps(taps)
  );

  ptap_ctrl ctrl (
    .clk(clk_ctrl), .rst_n(rst_n), .tap_q(tap_q), .early(early), .late(late), .vc_hi(vc_hi), .vc_lo(vc_lo),
    .reg_sel(1'b0), .reg_we(1'b0), .reg_addr(3'd0), .reg_wdata(16'd0), .reg_rdata(reg_rdata),
    .band(ctrl_band), .load(ctrl_load), .preset_mid(ctrl_preset_mid), .preset_fast(ctrl_preset_fast),
    .pd_arm(ctrl_pd_arm), .conv_en(ctrl_conv_en), .locked(locked), .lol(lol), .false_lock(false_lock),
    .cal_fail(cal_fail), .track_limit(track_limit)
  );

  // REFERENCE
  // Edge m comes m periods after the first, plus step_ps for every period from edge step_edge on.
  initial begin
    real length_ps;
    wait (ptap_params::loaded);
    #(FIRST_EDGE_PS);
    for (int m = 0; ; m++) begin
      length_ps = m >= step_edge ? period_ps + step_ps : period_ps;
      ref_in = 1'b1;
      #(length_ps / 2.0);
      ref_in = 1'b0;
      #(length_ps / 2.0);
    end
  end

  // RESET, RUN AND RAMP
  // A closed run lasts run_ns after reset. A ramp starts ramp_after_ns after the first
  // lock, if that comes within run_ns, goes from ramp_low_c to ramp_high_c and back in
  // ramp_ns each way, and the run ends ramp_after_ns after it.
  real ramp_start_ps = -1.0;

  initial begin
    wait (ptap_params::loaded);
    if (!step_mode) begin
      #(RESET_NS * 1000.0);
      rst_n = 1'b1;
      $display("@mark t_ps=%.3f name=reset", $realtime);
      if (ramp_ns <= 0.0) #(run_ns * 1000.0);
      else begin
        assert (start_c == ramp_low_c) else $fatal(1, "a ramp starts at ramp_low_c");
        while (!locked && $realtime < (RESET_NS + run_ns) * 1000.0) #(1000.0);
        if (!locked) $display("@mark t_ps=%.3f name=no_lock", $realtime);
        else begin
          #(ramp_after_ns * 1000.0);
          flush_bin();
          ramp_start_ps = $realtime;
          $display("@mark t_ps=%.3f name=ramp_start", $realtime);
          #(2.0 * ramp_ns * 1000.0);
          flush_bin();
          temp_c = ramp_low_c;
          ramp_start_ps = -1.0;
          $display("@mark t_ps=%.3f name=ramp_end", $realtime);
          #(ramp_after_ns * 1000.0);
        end
      end
      finish();
    end
  end

  always @(posedge ref_in)
    if (ramp_start_ps >= 0.0) temp_c = ramp_temperature($realtime - ramp_start_ps);

  function automatic real ramp_temperature(real since_ps);
    real share = since_ps / (ramp_ns * 1000.0);
    if (share > 1.0) share = 2.0 - share;
    if (share < 0.0) share = 0.0;
    return ramp_low_c + (ramp_high_c - ramp_low_c) * share;
  endfunction

  function automatic void finish();
    flush_bin();
    $display("@trim t_ps=%.3f worst_ps=%.4f rail_ps=%.4f", $realtime, dut.converters.worst_ps,
             ptap_params::conv_trim_ps);
    $display("@end t_ps=%.3f cycles=%0d", $realtime, dut.cycles);
    $finish;
  endfunction

  // CYCLE RECORDS
  // Written a picosecond after e(n) is known, so that vctl already carries the
  // detector's event of the same edge.
  int  binned = 0;
  real bin_low, bin_high;

  always @(dut.cycles) if (dut.cycles > 0) begin
    #(1.0);
    if (stride > 0 && dut.cycles % stride == 0)
      $display("@cycle n=%0d t_ps=%.3f e_ps=%.4f vctl_v=%.6f", dut.cycle, $realtime, error_ps, vctl);
    if (bin_cycles > 0) begin
      if (binned == 0 || error_ps < bin_low) bin_low = error_ps;
      if (binned == 0 || error_ps > bin_high) bin_high = error_ps;
      binned++;
      if (binned == bin_cycles) flush_bin();
    end
    if (cycles > 0 && dut.cycles >= cycles) finish();
  end

  function automatic void flush_bin();
    if (binned == 0) return;
    $display("@bin t_ps=%.3f cycles=%0d e_min_ps=%.4f e_max_ps=%.4f vctl_v=%.6f temp_c=%.3f trim_ps=%.4f",
             $realtime, binned, bin_low, bin_high, vctl, temp_c, dut.converters.worst_ps);
    binned = 0;
  endfunction

  // CONTROLLER AND LINE RECORDS
  `define PTAP_WATCH(name) \
    always @(name) $display("@signal t_ps=%.3f name=%s value=%0d", $realtime, `"name`", name);
  `PTAP_WATCH(preset_mid)
  `PTAP_WATCH(preset_fast)
  `PTAP_WATCH(pd_arm)
  `PTAP_WATCH(conv_en)
  `PTAP_WATCH(locked)
  `PTAP_WATCH(lol)
  `PTAP_WATCH(false_lock)
  `PTAP_WATCH(cal_fail)
  `PTAP_WATCH(track_limit)
  `undef PTAP_WATCH

  for (genvar k = 1; k <= 10; k++) begin : code_watch
    always @(dut.line.stage[k].model.code)
      $display("@code t_ps=%.3f stage=%0d code=%0d", $realtime, k, dut.line.stage[k].model.code);
  end

endmodule
