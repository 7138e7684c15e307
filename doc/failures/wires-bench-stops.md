# wires: two benches stopped at 0.3 fF

Cause: with every local net at 0.3 fF (`make wires`), the noise bench's code-0 chain run at ss stopped before tap3. Its stop time assumed a 130 ps stage, and the stage measured 184.5 ps. At ff the loop bench's code-63 calibration deck stopped with ngspice's time step too small at its 2 ps step.

Fix: the noise bench's chain runs stop after a 200 ps stage at code 0 and 560 ps at code 63. The loop calibration decks run again at 1 ps where ngspice stops on its step, as the transistor run already did. The noise bench at ss and 0.15 fF still reads 3.59 ps (`doc/wire_loads.rst`).
