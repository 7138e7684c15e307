# Converter 1's trim moves the line delay at seed alder

Cause: at ss, seed alder, with the converters held and vctl at 0.3266 V (band code 6), two runs with converter 1's steering gate 10 mV below and 10 mV above its held node differed by 9.65 and 9.43 ps in stage 1 and by 0.67 and 0.62 ps in the line delay, in the same direction, over the two cycles after the slow first edge. That is a coupling c of 0.068. The stages take the trim at their 2-fin diode nodes, so their mirror ratios differ and the zero-sum move does not cancel in the line delay (R34). With the model's worst K of 0.257, K/(1 - 0.9 c) is 0.274 against 0.25. Because that K is already over 0.25, the bar cannot be met by any c until K comes down.

A move to one side only reads c wrong by about the stage's own share of the move, because a stage's delay goes as 1/I. From 5 mV below to the held level c read 0.054, and from the held level to 10 mV above it read 0.101, while a quadratic through the three points gives 0.069 at the held level. Its curvature is 12% above what 1/I alone predicts. The bench therefore takes c from the two runs on either side, which cancels the even-order part.

c also falls from 0.070 to 0.060 between the first and the fifth cycle, while the held line still drifts by 0.4 to 3 ps a cycle over those cycles after the uic start (`mismatch-held-line-drift.md`). That spread moves K/(1 - 0.9 c) by under 0.003.

Fix: the stage's bias devices became two 4-fin devices in series each, but c did not fall: on the stacked stage alder read 0.091 with the earlier converters and 0.095 with the PTAT-referenced ones, and the five seeds read -0.014 to 0.149 (hazel). Most of c is there at nominal matching, from the trim sum and the stages' 1/I^2 delay (conv-zero-sum-total-delay.md), not from mirror mismatch. The pump now runs at 1.5 times the stage current instead of twice, so the model's worst K at cscale 0.85 is 0.204, and with hazel's c K/(1 - 0.9 c) reads 0.237 against 0.25.
