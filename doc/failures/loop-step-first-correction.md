# The step rows lost their figures on the repaired converters

Cause: after the converter repair (PTAT reference, Cint 0.52 pF, input device at l=168n) and the pump at 1.5 times the stage current, the loop bench's first correction after the 10 ps period step is 1.96, 1.41 and 2.76 ps at tt, ss and ff, 108%, 115% and 58% over the settling run's K times the step, while the next seven follow the loop's own decay (0.78, 0.61 and 0.85 ps next). The corrections then give no single decay, so the bench prints no K, residual or model comparison. Two things grew together. Converter 1 answers the long wrap interval of the step cycle faster (g 0.37 at tt in the array's long-reference case) and about a tenth of its move reaches the line delay through the trim sum and the stages' 1/I^2 delay (conv-zero-sum-total-delay.md). The loop's own correction is about a quarter smaller with the lower pump. A run with the converters held showed that a smaller excess (+29.5% at tt) is there without them too.

Fix: none yet. The converters' share goes only with a trim path whose zero-sum moves leave the line delay alone (a stiffer trim sum, and trims where the stage delay is linear in them), or with converter 1 kept from taking the loop's error into stage 1 within one cycle.
