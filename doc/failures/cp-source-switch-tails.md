# Charge pump offset from source-switch tails

Cause: the first cut switched the source and the sink at their source terminals. After each pulse the source node of the large PMOS kept discharging through it into vctl, and the sink node recharged from vctl, and the two tails did not balance. The tt transfer run of `benches/pdcp/pdcp.py` gave +0.156 fC per cycle at zero phase error, a static offset of -7.1 ps.

Fix: the switches moved to the drains, and each current is steered to a node held at vctl while its pulse is off, so the drains barely move when a switch closes. With the later fixes the same run gives an offset of -0.4 ps at tt.
