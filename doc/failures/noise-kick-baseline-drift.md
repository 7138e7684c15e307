# Noise kick run baseline still drifting after the first cycle

Cause: with the converters in hold, vhold and the ten integrators settle through the vhold divider with a time constant near 13 ns, so vhold rose from 0.3220 V to 0.3249 V over the 10.5 ns kick run at tt. Stages 3 to 10 slowed by 0.4 ps a cycle from it. Stage 2 moved by 4.1 ps between the two clean cycles after the first pass, and stages 1 and 2 also differ in the first pass, because converter 1 starts its interval on tap10, which has not yet risen. A repeat limit of 0.1 ps between two cycles could not be met in a run of CPU-budget length.

Fix: cycle 0 is a first pass that is not read, and cycles 1 and 2 form a straight-line baseline for every stage, output path and tap0, which the kicked cycles 3 and 4 are read against. A stage whose baseline moves more than 0.5 ps a cycle is not read and is named in the log. The cycle-to-cycle movement of stage 2 in hold is not explained yet and is left to the converter bench.

Second fix: on the hold bus that the common-mode loop drives, the bench stopped at its own baseline check (2 and 3 stages of 10 read at tt). The uic start dropped the hold bus by about 38 mV, and in the first pass, where tap10 starts high and falls 0.6 ns in, converter 2's held integrator was pulled about 10 mV off the bus during its pulse, so stage 2's delay moved by 8.6 ps between cycles 1 and 2 (runs of the noise bench at tt, schematic). The kick run now ties the hold bus, vcm and the converters' integrators and steering gates to their held values until 0.25 ns (start clamps, `doc/failures/loop-follower-start-kick.md`), and its baseline is cycles 3 and 4 with the kicks in cycles 5 and 6. The largest baseline drift is then 0.12 ps a cycle at tt, and every kick is read at tt, ss and ff (CI of the start-clamp commit).

Fewer start cycles before the baseline were tried later to save CPU. With the baseline in cycles 2 and 3 the check fails at every corner, and with the start clamps held through the first pass it fails at tt between cycles 1 and 2, so the baseline stays in cycles 3 and 4.
