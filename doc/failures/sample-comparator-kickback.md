# Window comparators kicked vctl at every reference edge

Cause: in the transistor loop run at tt, vctl stepped by about 0.8 mV at each rising and falling tap0 edge, roughly 7 ps of line delay. The two StrongARM comparators of `ptap_sample` take vctl on 32-fin input gates, and their drains swing rail to rail at each clock phase.

Fix: the comparators see vctl through 200 kohm and 100 fF (20 ns), so the kick stays on their own capacitor and under 0.05 mV reaches vctl. The comparators decide a slow window, so the low-pass costs nothing.
