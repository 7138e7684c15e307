# sample: early and late window off centre

Cause: the first cut placed the early edge at -10.2 ps, the late edge at +18.9 ps and the q10 threshold at +3.5 ps, in the tt window bisection of `benches/sample/sample.py`. The flop samples its data about 5 ps after its clock edge, which moved all three thresholds late, and two plain inverters of long devices gave only about 14 ps of delay a chain.

Fix: the dummy gate on d10 was raised to 20 fins, which brings the q10 threshold to +0.2 ps, and 0.27 fF was added at the middle of each delay chain. The edges are now -20.0 and +20.6 ps at tt.
