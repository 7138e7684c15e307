`timescale 1ps/1fs
// Ten interval converters with integrating trims on a shared tail.
module ptap_convarray (
  input  logic [10:0] taps,
  input  int          tags [1:10],
  input  logic        conv_en,
  output real         trim_ps [1:10]
);

  localparam int DEPTH = 64;  // reference edges of edge times kept, more than the line's delay in periods

  real rise_ps [1:10][DEPTH];
  int  rise_tag [1:10][DEPTH];
  logic [10:0] last_taps;
  real integrator_ps [1:10];  // mid-scale at zero, in ps of trim
  real offset_ps [1:10];
  real leak;
  real worst_ps;              // largest trim magnitude since conv_en rose
  int  rail_hits = 0;         // refreshes that left a trim on its rail

  initial begin
    real offset;
    last_taps = '0;
    worst_ps = 0.0;
    for (int k = 1; k <= 10; k++)
      for (int n = 0; n < DEPTH; n++) rise_tag[k][n] = -1;
    for (int k = 1; k <= 10; k++) begin
      integrator_ps[k] = 0.0;
      trim_ps[k] = 0.0;
    end
    // +conv_offset_ps puts the same input offset, in ps of interval, on every converter.
    if (!$value$plusargs("conv_offset_ps=%f", offset)) offset = 0.0;
    for (int k = 1; k <= 10; k++) offset_ps[k] = offset;
    wait (ptap_params::loaded);
    leak = ptap_params::conv_gain / ptap_params::conv_dc_gain;
  end

  // EDGE TIMES
  // by the reference edge that launched each rising edge
  always @(taps) begin
    for (int k = 1; k <= 10; k++)
      if (taps[k] && !last_taps[k]) begin
        rise_ps[k][tags[k] % DEPTH] = $realtime;
        rise_tag[k][tags[k] % DEPTH] = tags[k];
      end
    if (taps[10] && !last_taps[10]) refresh();
    last_taps = taps;
  end

  // FALLBACK
  always @(negedge conv_en) begin
    for (int k = 1; k <= 10; k++) begin
      integrator_ps[k] = 0.0;
      trim_ps[k] = 0.0;
    end
    worst_ps = 0.0;
  end

  // REFRESH
  // Once a cycle, just after tap10 rises: converter 1 reads the last tap10 to tap1, and
  // converter k the interval from tap k-1 to tap k of the same reference edge. A cycle
  // in which the line swallowed an edge leaves the trims as they are.
  function automatic void refresh();
    int cycle = tags[10];
    real interval [1:10];
    real mean = 0.0;
    real common = 0.0;
    real rail = ptap_params::conv_trim_ps;
    if (!conv_en || cycle < 1) return;
    if (rise_tag[10][(cycle - 1) % DEPTH] != cycle - 1) return;
    for (int k = 1; k <= 10; k++)
      if (rise_tag[k][cycle % DEPTH] != cycle) return;
    interval[1] = rise_ps[1][cycle % DEPTH] - rise_ps[10][(cycle - 1) % DEPTH];
    for (int k = 2; k <= 10; k++) interval[k] = rise_ps[k][cycle % DEPTH] - rise_ps[k - 1][cycle % DEPTH];
    for (int k = 1; k <= 10; k++) begin
      assert (interval[k] > 0.0) else $error("%m: interval %0d of cycle %0d is %g ps", k, cycle, interval[k]);
      mean += interval[k] / 10.0;
    end

    // integrate the deviation from the mean, leaking toward mid-scale
    for (int k = 1; k <= 10; k++) begin
      integrator_ps[k] += ptap_params::conv_gain * (interval[k] - mean + offset_ps[k]) - leak * integrator_ps[k];
      common += integrator_ps[k] / 10.0;
    end

    // the common-mode loop holds the mean integrator at mid-scale, and the shared tail
    // makes the ten trims sum to zero
    for (int k = 1; k <= 10; k++) begin
      integrator_ps[k] -= common;
      // A trim on its rail is clamped there, as the steering pair is, and reported. The
      // testbench judges it: never in lock, possible after a reference pause, whose whole
      // length converter 1 reads as one interval before the controller restarts.
      if (integrator_ps[k] >= rail || integrator_ps[k] <= -rail) begin
        rail_hits++;
        if (rail_hits == 1) $display("%m: trim %0d reached its rail (%g ps of %g) at %0t", k, integrator_ps[k], rail,
                                     $realtime);
      end
      if (integrator_ps[k] > rail) integrator_ps[k] = rail;
      if (integrator_ps[k] < -rail) integrator_ps[k] = -rail;
      trim_ps[k] = integrator_ps[k];
      if (trim_ps[k] > worst_ps) worst_ps = trim_ps[k];
      if (-trim_ps[k] > worst_ps) worst_ps = -trim_ps[k];
    end
  endfunction

endmodule
