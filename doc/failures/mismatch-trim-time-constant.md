# Trims settle in six to seven cycles at ss

Cause: the mismatch bench at ss, on the netlists with converter 1 reading from the last tap10 and the trims refreshed once a cycle, released the converters and corrected vctl 22 cycles later, which was planned as eight time constants of the 2.7 cycles measured by the converter array at tt. The ten intervals approached their final values with a time constant of 6.0 cycles for seed alder and 7.0 cycles for seed birch, so the correction came after 3.7 and 3.1 time constants. The trims were still moving when vctl was corrected. For alder the line delay error went from 24.7 ps before the correction to 3.02 ps after it, over the 3 ps the bench allows, and the measured rows still carried the correction's own step on the first interval.

Fix: the bench now settles for 48 cycles (eight time constants of six cycles) and gives the converters 16 cycles after the correction before it measures. A correction run then simulates 135 ns instead of 63 ns, which took 54 CPU minutes for seed alder on this machine. The converter's own time constant at ss is not changed here.
