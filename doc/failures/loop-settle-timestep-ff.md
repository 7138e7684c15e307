# Settling run stops at ff with the divider beside the converters' bias

Cause: once the settling run carried the samplers, the converters' bias and the reference divider, ngspice stopped at ff and -40 C with "timestep too small" on ref_in, 90 ps after the second reference edge. Taking out either the divider or the converters' bias let the same deck run on, so the stop is numerical and not a fault of either block.

Fix: the settling run leaves out the divider, which touches neither vctl nor vp. It still loads tap0 in the transistor run.

Cause, second case: with the divider gone the ff settling run still stopped on ref_in, 93 ps after the second reference edge, with 2 fF or 10 fF on ref_in and with trap or gear. Moving every reference breakpoint 0.37 ps off the whole-picosecond grid let it run on, as did a 1 ps maximum step at almost twice the CPU.

Fix: the loop bench places its reference breakpoints 0.37 ps off the grid.
