# Code latches stopped the simulator when driven by ideal sources

Cause: in the pulse-survival run at ss (`make pulses`, code 63, 40% duty) ngspice stopped at 2.7 ns with "timestep too small" on the current of the ideal source that drove band bit 5 of all ten stages' transmission-gate latches, after singular-matrix warnings inside those gates.

Fix: every controller-side level now reaches the IP through 1 kohm in the benches, as a small kit gate would drive it. The same deck then ran to its end without a warning.
