`timescale 1ps/1fs
// Tri-state phase-frequency detector on tap0 and tap10 and its charge pump.
module ptap_pdcp (
  input  logic tap0,
  input  logic tap10,
  input  logic arm,
  input  real  vctl,
  output logic up,
  output logic dn,
  output real  pump_ua   // into vctl
);

  logic armed;
  real tap0_shift_ps, tap10_shift_ps;

  initial begin
    {armed, up, dn} = 3'b000;
    pump_ua = 0.0;
    wait (ptap_params::loaded);
    // The detector and pump balance at a tap10 lag of pd_offset_ps, so the later
    // input is delayed by that much before the ideal detector sees it.
    tap0_shift_ps = ptap_params::pd_offset_ps > 0.0 ? ptap_params::pd_offset_ps : 0.0;
    tap10_shift_ps = ptap_params::pd_offset_ps < 0.0 ? -ptap_params::pd_offset_ps : 0.0;
  end

  // ARMING
  // Retimed on tap0, and that tap0 edge is no event, so the first event is tap10's.
  always @(posedge tap0 or negedge arm)
    if (!arm) armed <= 1'b0;
    else armed <= 1'b1;

  always @(negedge arm) begin
    {up, dn} = 2'b00;
    pump_ua = 0.0;
  end

  // EVENTS
  always @(posedge tap0) begin
    automatic logic counted = armed;
    if (tap0_shift_ps > 0.0) #(tap0_shift_ps);
    if (counted && armed) reference_edge();
  end

  always @(posedge tap10) begin
    automatic logic counted = armed;
    if (tap10_shift_ps > 0.0) #(tap10_shift_ps);
    if (counted && armed) feedback_edge();
  end

  // CURRENT AGAINST VCTL
  // The source and sink lose headroom near their rails, so the current follows vctl while
  // a pulse lasts. Held at its value at the pulse's start, a long dn through a reference
  // pause pulled vctl under 0 V.
  // Each current is pd_gain times the table's DC current, so that the charge per ps of lag
  // is the detector run's, fitted over tap10 lags of -4 to +16 ps. A long pulse takes the
  // same factor.
  function automatic real source_ua();
    return ptap_params::pd_gain * ptap_params::pump_up_current(vctl);
  endfunction

  function automatic real sink_ua();
    return ptap_params::pd_gain * ptap_params::pump_dn_current(vctl);
  endfunction

  always @(vctl)
    if (up) pump_ua = source_ua();
    else if (dn) pump_ua = -sink_ua();

  // STATES
  function automatic void reference_edge();
    assert (!(up && dn)) else $error("%m: up and dn together");
    if (dn) begin
      dn = 1'b0;
      pump_ua = 0.0;
    end else if (!up) begin
      up = 1'b1;
      pump_ua = source_ua();
    end
  endfunction

  function automatic void feedback_edge();
    assert (!(up && dn)) else $error("%m: up and dn together");
    if (up) begin
      up = 1'b0;
      pump_ua = 0.0;
    end else if (!dn) begin
      dn = 1'b1;
      pump_ua = -sink_ua();
    end
  endfunction

endmodule
