`timescale 1ps/1fs
// Tap samplers, early/late window on tap10 and clocked vctl comparators, all at tap0.
module ptap_sample (
  input  logic [10:0] taps,
  input  real         vctl,
  input  real         vlo,
  input  real         vhi,
  output logic [9:0]  tap_q,
  output logic        early,
  output logic        late,
  output logic        vc_hi,
  output logic        vc_lo
);

  localparam real UNSURE_PS = 15.0;  // an edge this close to the sampling edge reads randomly
  localparam int  HISTORY = 4;       // edges kept a tap

  real  edge_ps [1:10][HISTORY];
  logic edge_level [1:10][HISTORY];
  int   edges [1:10];
  logic [10:0] last_taps;
  int   seed;

  initial begin
    last_taps = '0;
    tap_q = '0;
    {early, late, vc_hi, vc_lo} = 4'b0000;
    for (int k = 1; k <= 10; k++) edges[k] = 0;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    seed = seed * 104729 + 3;
  end

  // EDGE HISTORY
  always @(taps) begin
    for (int k = 1; k <= 10; k++)
      if (taps[k] != last_taps[k]) begin
        edge_ps[k][edges[k] % HISTORY] = $realtime;
        edge_level[k][edges[k] % HISTORY] = taps[k];
        edges[k]++;
      end
    last_taps = taps;
  end

  function automatic logic level_at(int k, real at_ps);
    for (int n = edges[k] - 1; n >= 0 && n >= edges[k] - HISTORY; n--)
      if (edge_ps[k][n % HISTORY] <= at_ps) return edge_level[k][n % HISTORY];
    return edges[k] >= HISTORY ? !edge_level[k][(edges[k] - HISTORY) % HISTORY] : 1'b0;
  endfunction

  function automatic logic near_edge(int k, real at_ps);
    for (int n = edges[k] - 1; n >= 0 && n >= edges[k] - HISTORY; n--) begin
      real distance = edge_ps[k][n % HISTORY] - at_ps;
      if (distance <= UNSURE_PS && distance >= -UNSURE_PS) return 1'b1;
    end
    return 1'b0;
  endfunction

  // SAMPLING
  // The outputs change once the wider side of the window after the tap0 edge has passed,
  // so an edge just after it is known.
  always @(posedge taps[0]) begin
    automatic real sample_ps = $realtime;
    automatic real early_ps = ptap_params::window_early_ps;
    automatic real late_ps = ptap_params::window_late_ps;
    automatic logic hi = vctl > vhi;
    automatic logic lo = vctl < vlo;
    automatic logic [9:0] q;
    #(-early_ps > late_ps ? -early_ps : late_ps);
    for (int k = 1; k <= 10; k++)
      q[k - 1] = near_edge(k, sample_ps) ? 1'($random(seed)) : level_at(k, sample_ps);
    tap_q = q;
    early = level_at(10, sample_ps + early_ps);
    late = !level_at(10, sample_ps + late_ps);
    vc_hi = hi;
    vc_lo = lo;
  end

endmodule
