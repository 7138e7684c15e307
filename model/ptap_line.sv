`timescale 1ps/1fs
// Ten line stages from tap0 to tap10, with optional drawn mismatch.
module ptap_line (
  input  logic        tap0,
  input  logic [59:0] band,
  input  logic        load,
  input  real         vctl,
  input  real         temp_c,
  input  real         trim_ps [1:10],
  output logic [10:0] taps,
  output int          tags [1:10]   // reference edge of each tap's last rising edge
);

  real mismatch [1:10];

  // MISMATCH
  // +mismatch=SIGMA draws each stage's delay error, a fraction, from +seed.
  initial begin
    real sigma;
    int seed;
    if (!$value$plusargs("mismatch=%f", sigma)) sigma = 0.0;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    seed = seed * 7919 + 17;
    assert (sigma >= 0.0 && sigma < 0.2) else $fatal(1, "mismatch sigma %g", sigma);
    for (int k = 1; k <= 10; k++) mismatch[k] = sigma * normal(seed);
  end

  function automatic real uniform(inout int seed);
    return ($unsigned($random(seed)) + 0.5) / 4294967296.0;
  endfunction

  function automatic real normal(inout int seed);
    real u1 = uniform(seed);
    real u2 = uniform(seed);
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.141592653589793 * u2);
  endfunction

  // STAGES
  assign taps[0] = tap0;

  for (genvar k = 1; k <= 10; k++) begin : stage
    ptap_stage #(.FIRST(k == 1)) model (
      .in(taps[k - 1]),
      .out(taps[k]),
      .tag_in(k == 1 ? 0 : tags[k == 1 ? 1 : k - 1]),
      .tag_out(tags[k]),
      .band(band[6 * (k - 1) +: 6]),
      .load(load),
      .vctl(vctl),
      .temp_c(temp_c),
      .trim_ps(trim_ps[k]),
      .mismatch(mismatch[k])
    );
  end

endmodule
