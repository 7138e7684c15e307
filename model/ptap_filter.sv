`timescale 1ps/1fs
// Loop capacitor with preset switches to vmid and vfast.
module ptap_filter (
  input  real  pump_ua,
  input  logic preset_mid,
  input  logic preset_fast,
  input  real  vmid,
  input  real  vfast,
  output real  vctl
);

  localparam real TICK_PS = 5.0;  // update step while a preset or the pump drives vctl

  real cap_ff;
  real last_ps;
  real applied_ua;
  logic applied_mid, applied_fast;

  // +cap_scale scales the fitted capacitor (the bandwidth run's cscale of 0.85) and
  // +vctl_start sets the voltage at power-up.
  initial begin
    real scale, start;
    vctl = 0.0;
    last_ps = 0.0;
    applied_ua = 0.0;
    {applied_mid, applied_fast} = 2'b00;
    wait (ptap_params::loaded);
    if (!$value$plusargs("cap_scale=%f", scale)) scale = 1.0;
    assert (scale > 0.5 && scale < 2.0) else $fatal(1, "cap_scale %g", scale);
    cap_ff = ptap_params::cap_ff * scale;
    if ($value$plusargs("vctl_start=%f", start)) vctl = start;
  end

  // C dv/dt = i + sum of (v_preset - v) / R, solved exactly over each interval in which
  // the current and the switches stay as they are.
  function automatic void advance();
    real now_ps = $realtime;
    real conductance = 0.0;
    real driven = 0.0;
    real settled, tau_ps;
    if (applied_mid) begin
      conductance += 1.0 / ptap_params::preset_ohms;
      driven += vmid / ptap_params::preset_ohms;
    end
    if (applied_fast) begin
      conductance += 1.0 / ptap_params::preset_ohms;
      driven += vfast / ptap_params::preset_ohms;
    end
    if (conductance == 0.0)
      vctl = vctl + applied_ua * (now_ps - last_ps) / cap_ff * 1e-3;
    else begin
      settled = (driven + applied_ua * 1e-6) / conductance;
      tau_ps = cap_ff * 1e-3 / conductance;
      vctl = settled + (vctl - settled) * $exp(-(now_ps - last_ps) / tau_ps);
    end
    last_ps = now_ps;
    assert (vctl >= 0.0 && vctl <= ptap_params::vdd_v)
      else $error("%m: vctl %g V outside the supply", vctl);
  endfunction

  // UPDATES
  always @(pump_ua or preset_mid or preset_fast or vmid or vfast) begin
    advance();
    applied_ua = pump_ua;
    applied_mid = preset_mid;
    applied_fast = preset_fast;
  end

  initial begin
    wait (ptap_params::loaded);
    forever begin
      wait (applied_mid || applied_fast || applied_ua != 0.0);
      #(TICK_PS);
      advance();
    end
  end

endmodule
