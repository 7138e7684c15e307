# The whole IP has no operating point

Cause: the first transistor loop deck stopped in its operating point with NaN on the kit flops of `ptap_refdiv`. The detector's TSPC nodes and the kit flop's latch nodes are dynamic, and gmin and source stepping, and `rshunt`, did not help.

Fix: every loop deck starts with `uic` and initial conditions for the code latches, vctl, the converters' integrators and the detector's retiming flop (disarmed), and the first reference edge comes 0.5 ns later, after the power-up transient.

A later run showed the cost of a missed condition: the comparators' 100 fF sense capacitor in `ptap_sample` started at 0 V and charged from vctl through 200 kohm, pulling vctl down 9 mV over the first 14 ns, and the loop ran 88 ps late. The sense node now starts at vctl too.
