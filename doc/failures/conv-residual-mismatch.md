# Converter residual of 1.1 ps rms with full mismatch

Cause: in the mixed-offset array run at tt (seed 1, every converter device drawn), the equalised intervals kept 1.1 ps rms. Unit checks with 10 mV on single devices put the sources at 0.68 ps from the 150-fin input, 0.44 ps from the 4-fin charging switch, whose threshold moves its turn-off, 0.36 ps from the 2-fin pulse-ending NMOS of two neighbours and 0.21 ps from the 16-fin load.

Fix: the input device has 300 fins, the charging switch 8, the pulse NMOS and inverter 4, and the loads 32. The same unit checks then sum to about 0.7 ps rms, and the mixed-offset array run gave 0.82 ps rms.
