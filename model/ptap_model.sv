`timescale 1ps/1fs
// Real-number model of Poplar-Tap from the reference input to the controller's inputs.
module ptap_model (
  input  logic        ref_in,
  input  logic [59:0] band,
  input  logic        load,
  input  logic        preset_mid,
  input  logic        preset_fast,
  input  logic        pd_arm,
  input  logic        conv_en,
  input  real         temp_c,
  output logic        clk_ctrl,
  output logic [9:0]  tap_q,
  output logic        early,
  output logic        late,
  output logic        vc_hi,
  output logic        vc_lo,
  output real         vctl,
  output real         error_ps,
  output logic [10:0] taps
);

  localparam int DEPTH = 64;  // reference edges kept for pairing

  real vmid, vfast, vlo, vhi;
  real pump_ua;
  real trim_ps [1:10];
  int  tags [1:10];
  logic up, dn;

  // PARAMETERS
  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=FILE");
    ptap_params::load(path);
  end

  // BLOCKS
  ptap_bias bias (.vmid(vmid), .vfast(vfast), .vlo(vlo), .vhi(vhi));

  ptap_line line (
    .tap0(ref_in), .band(band), .load(load), .vctl(vctl), .temp_c(temp_c), .trim_ps(trim_ps), .taps(taps),
    .tags(tags)
  );

  ptap_pdcp pdcp (
    .tap0(taps[0]), .tap10(taps[10]), .arm(pd_arm), .vctl(vctl), .up(up), .dn(dn), .pump_ua(pump_ua)
  );

  ptap_filter filter (
    .pump_ua(pump_ua), .preset_mid(preset_mid), .preset_fast(preset_fast), .vmid(vmid), .vfast(vfast), .vctl(vctl)
  );

  ptap_convarray converters (.taps(taps), .tags(tags), .conv_en(conv_en), .trim_ps(trim_ps));

  ptap_sample sample (
    .taps(taps), .vctl(vctl), .vlo(vlo), .vhi(vhi),
    .tap_q(tap_q), .early(early), .late(late), .vc_hi(vc_hi), .vc_lo(vc_lo)
  );

  ptap_refdiv refdiv (.tap0(taps[0]), .clk_ctrl(clk_ctrl));

  // LOOP PHASE ERROR
  // A tap10 edge carries the number of the tap0 edge that launched it (n), and e(n) is
  // taken against tap0 edge n+1 as soon as both have happened.
  real tap0_ps [DEPTH];
  int  tap0_edges;
  int  waiting_tag [$];
  real waiting_ps [$];
  int  cycles;                // e(n) measured so far
  int  cycle;                 // n of the last one

  initial begin
    tap0_edges = 0;
    cycles = 0;
    cycle = -1;
    error_ps = 0.0;
  end

  always @(posedge taps[0]) begin
    tap0_ps[tap0_edges % DEPTH] = $realtime;
    tap0_edges++;
    pair();
  end

  always @(posedge taps[10]) begin
    assert (tags[10] < tap0_edges && tags[10] > cycle) else $error("%m: tap10 edge of reference edge %0d out of turn", tags[10]);
    assert (tap0_edges - tags[10] < DEPTH) else $fatal(1, "%m: line longer than %0d periods", DEPTH);
    waiting_tag.push_back(tags[10]);
    waiting_ps.push_back($realtime);
    pair();
  end

  function automatic void pair();
    while (waiting_tag.size() > 0 && waiting_tag[0] + 1 < tap0_edges) begin
      error_ps = waiting_ps[0] - tap0_ps[(waiting_tag[0] + 1) % DEPTH];
      cycle = waiting_tag[0];
      cycles++;
      void'(waiting_tag.pop_front());
      void'(waiting_ps.pop_front());
    end
  endfunction

endmodule
