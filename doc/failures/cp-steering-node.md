# Charge pump steering node without a driver

Cause: the idle currents were first steered into the replica node, which has only a few fF, so a 40 ps lone up pulse pulled it down by 0.3 V and it took over 200 ps to return. A separate steering node with only a capacitor then drifted 15 to 30 mV from vctl, because the output conductance of the two current sources is all that pulls it back. Both shared charge with vctl at the next switch event. The tt transfer runs of `benches/pdcp/pdcp.py` showed a slope through +-2 ps of 1.21 and then 1.09 times the outer slope, and 0.007 fC between two identical cycles.

Fix: a five-device follower holds the steering node at vctl. The same run now gives 0.0005 fC between identical cycles.
