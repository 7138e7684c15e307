# Edge pulse wider than half a stage

Cause: the first replica carried 1 fF fixed and a pulse NAND with a 1-fin PMOS on xr, which trips lower than the stage latch's NAND. The replica therefore fell further than xp before the pulse ended, on top of its own drain and gate load. The three-stage deck of `benches/edges/edges.py` at tt gave a pulse of 66% of the stage delay at code 0 and 57% at code 63.

Fix: the pulse NAND now copies the input half of the stage latch (2-fin PMOS, xr on top of the NMOS stack), so xr and xp trip at the same level. The fixed capacitor was then set to 1.1 fF, and the same deck gives 51.5% at code 0 and 47.8% at code 63.
