# refbuf: p/n crossings 4.6 ps apart

Cause: the first sizing (pass gate 2/4 fins, middle inverter 4/2, output drivers 8/4) put the tap0_p and tap0_n crossings 4.6 ps apart on the rising reference edge and 4.0 ps apart, of the other sign, on the falling edge, in the tt refbuf run of `benches/sample/sample.py`. The sign flip showed a rise and fall imbalance in the inverted branch and in the output drivers rather than a mismatch of mean delay.

Fix: the middle inverter was made strong on its pull-up and weak on its pull-down (6/1), the drivers were rebalanced to 8/5 and the pass gate to 2/2, chosen from a sweep of the six widths. The worst skew is now 0.17 ps at tt, 0.12 ps at ss and 0.28 ps at ff over 40, 50 and 60% duty.
