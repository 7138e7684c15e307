# The converter's DC loop gain is set by the input device's output resistance

Cause: the converter's DC loop gain is its per-cycle gain g times the integrator's time constant R_out Cint in cycles. At ss the integrator reached only 72 cycles, so g near 0.15 gave a loop gain near ten. An operating point of the ten converters with their ramps held at DC (ss, vctl 0.318 V) put the input device (300 fins, rvt, 1.7 uA) at a gm of 52 uS and a gds of 3.0 uS, so its intrinsic gain is about 17, set by drain-induced barrier lowering in the short device below threshold. The degenerated pmos load adds about 0.3 uS. The suspected leaks are small: the 16-fin slvt hold switch has 0.25 nS at 105 C, an rvt hold switch changed nothing, and the refresh switches only leak onto the held steering gate, which has no DC path. A longer load device made the gain slightly worse.

The input device alone can be improved by length. Below threshold its gate adds little to the ramp, since the charge there is mostly the overlap, so the ramp slope and g stayed within 1% at l=42n. At ss the integrator's DC gain went from 14 at the minimum length to 23 at l=42n, 30 at l=84n and 38 at l=168n (39 with the PTAT reference, which raises the pair's current at ss). A cascode of the input would need about 0.26 V between the integrator and the pair's common source at ss, where there are 0.14 V (integrator near 0.31 V, common source near 0.17 V), and a folded cascode runs out of headroom for a degenerated folding source at 0.665 V, whose mismatch would then add about 1.4 mV of offset.

Fix so far: the input device is 300 fins at l=168n. This about triples the loop gain but does not reach 100 at ss, where g near 0.15 and an integrator time constant near 200 cycles give about 30. In the held-step case at ss (stage 5 held about 8.7 ps fast for 38 cycles), interval 5 came back to +0.18 ps, monotone, but the case starts two cycles after release and the other intervals were still settling, so it does not resolve a 1% residual. The remaining options are a supply or level plan that leaves room for a cascode (for example the integrators nearer 0.45 V with wider steering devices), or a second integration after the refresh.
