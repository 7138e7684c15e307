# Transistor loop balanced near -10 ps

Cause: two effects that only the whole IP carries moved the balance point, and `benches/balance/balance.py` separates them with vctl held at 0.35 V, so the charge into vctl is read each cycle and its zero is found against the measured tap10 minus tap0 skew. With the earlier blocks at tt the detector and pump balanced at -0.8 ps on equal buffers and at -8.0 ps with tap0 from `ptap_refbuf` and tap10 from a stage. The comparators' sense filter added 0.029 fC a cycle (-1.5 ps), so the held-vctl balance came to -9.8 ps against -10 ps in the loop record. At ss the same runs gave -10.6 ps and -1.3 ps (-12.2 ps in all), and at ff -5.5 ps and -1.6 ps (-7.3 ps in all). The converters have no path to vctl and were not in these runs. The edge-rate effect is described in `pd-edge-rate.md` and the filter in `sample-sense-filter-charge.md`.

Fix: the detector inputs and the comparator inputs were changed as those notes describe. With the real drivers the balance runs now give -0.07 ps at tt, -0.64 ps at ss and +0.63 ps at ff, and the comparators return under 0.0001 fC a cycle at every corner. These runs hold vctl, so they leave out the pump's and filter's response to ripple and the converters. The loop bench must still confirm the figure on the whole IP.
