# The mismatch bench's settle schedule is shorter than eight converter time constants

Cause: the bench lets the converters settle for 48 cycles, eight time constants of the six cycles first measured at ss. On the tree with the hold bus and the refresh timed by edge detector 9, seed alder settles with a time constant of 7.77 cycles, so 48 cycles are 6.2 time constants, and the line delay error after the single vctl correction is 19.57 ps against the bench's 3 ps. The bench fails both of its own checks and signoff reads jitter_pp as not measured (CI and `signoff sim ... mismatch --corner ss`, schematic). The 16.26 ps it prints is not a valid figure.

Fix: the correction run settles for 63 cycles (8.10 time constants in CI) at a 4 ps step outside the measured cycles, which keeps its CPU below the old 48-cycle run's, and a second vctl correction handles the error (`mismatch-one-correction-walk.md`). The slow converter itself is the converter loop's repair (R32, R33).
