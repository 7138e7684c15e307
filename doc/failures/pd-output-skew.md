# Phase detector output polarities skewed

Cause: the inverting branch of each output buffer started with a 1-fin inverter, which was slower than the always-on pass gate of the other branch. In the tt transfer run of `benches/pdcp/pdcp.py` dn rose 5 ps before upb fell, so the steering switches opened and closed at different times and added to the offset.

Fix: the first inverter has 2 fins. The skew is now -0.8 ps at tt.
