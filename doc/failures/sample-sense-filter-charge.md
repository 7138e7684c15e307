# Comparator sense filter traded charge with vctl

Cause: the comparators saw vctl through 200 kohm and 100 fF. In the kick run of `benches/balance/balance.py` at tt (ptap_sample alone, vctl held at 0.35 V, started with uic and vsense at vctl as in the loop bench), vsense settled 3.9 mV above vctl on average in the first cycle, with 9 mV kicks on top, and returned with the filter's 20 ns time constant. The returning charge reached vctl as 0.039 fC in the first cycle and 0.019 fC a cycle on average over cycles 5 to 12, which the pump must cancel with about -1 ps of phase error. In the detector runs the same charge was 0.029 fC a cycle at tt (-1.5 ps), 0.023 fC at ss (-1.3 ps) and 0.036 fC at ff (-1.6 ps). In steady state the filter passes no DC current, but 100 fF behind 20 ns is a slow store on vctl, and every start and every vctl step drains it through the cycles that the loop bench fits. The same filter also failed the sample testbench's comparator case (4 errors at tt), because vsense cannot follow its vctl steps.

Fix: the filter is replaced by four unity-gain followers, one for each comparator input, so vctl sees only the gates of two followers and the kick lands on a driven node. vhi and vlo pass through identical followers, so the followers' systematic offset (3 to 23 mV, depending on level and corner) is the same on both inputs at each threshold. The followers use 128-fin pairs and 64-fin degenerated loads, and the comparator pairs grow from 32 to 64 fins. The sample testbench gives 3.2 mV rms for the comparators alone at tt, and a fixed-seed draw of 20 followers gives 1.5 to 2.1 mV rms each, so the estimated threshold offset stays near the earlier 4 mV rms. The four followers and their bias draw about 22 uA at tt. The kick run now gives under 0.0001 fC a cycle after start-up at every corner, and the sample testbench's comparator case passes at all three corners.
