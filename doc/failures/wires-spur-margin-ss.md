# wires: the reference spur at ss keeps 0.42 dB at 0.3 fF

Cause: at 0.3 fF the loop bench's spur at ss reads -35.42 dBc, against -36.44 dBc at 0.15 fF. 0.9 dB of the 1.0 dB move is in the rising edges, which follow the static phase error (-4.08 to -5.42 ps). The pdcp bench at ss puts the move in `ptap_pd`: its offset goes from -0.78 to -1.57 ps, its reset pulse from 26.7 to 34.2 ps and its switch skew from -1.10 to -1.52 ps (`doc/wire_loads.rst`). Two changes to `ptap_pd_out` (pass gate at 2 fins, inverter at 1 fin) made the offset worse and were not kept.

Fix: not made. The proposed next step is the reset NOR's series pmos pair at 3 fins, with the offset brought back in the pdcp bench at ss, which would need the loop, noise, model and balance runs again. It is on `signoff/pending` (`wire-load-study`).
