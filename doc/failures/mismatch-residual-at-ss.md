# Converters leave about a tenth of the stage mismatch at ss

Cause: in the mismatch bench at ss, seed alder, the held line (fallback) spreads its ten intervals by 19.7 ps rms, because the 2-fin starving devices and bias mirrors of ptap_stage carry about 12% sigma of current. After release and 48 cycles of correction (eight time constants of 6.0 cycles), intervals 2 to 10 still spread by 2.8 ps rms and kept their order (intervals 3 and 4 about 7 ps below intervals 8 to 10). They no longer moved toward each other, and the nearest trim was 196 mV from its rail, so the trims were not limited by range. Seed birch after 22 cycles showed the same pattern at 1.7 ps rms, and in both seeds the remaining deviation followed the untrimmed one with a slope near 0.1. The pattern fits a converter loop with a DC gain near ten rather than an integrator, so what is left scales with the stage mismatch. The 0.8 ps rms budget assumed that only the converters' own offsets remain. With the measured rows at 3.76 ps rms, alder's period jitter in correction mode read 14.46 ps, over the specification's 14 ps.

Fix: none yet, and the cause inside ptap_conv was not isolated. Candidates are the output resistance at the integrating node (the degenerated load Nload with Rload, and the hold switch) and the large stage mismatch that the trims must remove at ss. A higher DC gain at that node or better matched starving devices in ptap_stage must then be checked on this bench.
