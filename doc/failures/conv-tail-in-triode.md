# Converter pair tail in triode with a 9 fF sampling capacitor

Cause: in the first unit check at tt (ten converters on ideal taps, intervals of 200 ps and 210 ps), the sampling capacitor of 9 fF plus the 3.4 fF input gate held only 0.26 V after 200 ps. The common source of the ten-way pair then sat at 0.06 V, so the tail sink ran in triode and the gain was 1.16 mV/ps.

Fix: the sampling capacitor was cut to 6 fF. The same check then gave 0.34 V after 200 ps, a common source at 0.13 V and 1.47 mV/ps.
