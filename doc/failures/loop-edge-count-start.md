# Nine output edges counted in the transistor run's first cycle

Cause: the loop bench groups clk_out edges into reference cycles by a window that opens with the clk_out edge of the tap10 edge before each tap0 edge. In cycle 0 the line starts from its held state and there is no tap10 edge before it, so the window held only taps 1 to 9, and the first period-step runs printed `locked = 0` at every corner on that count alone (`signoff sim ... loop`, schematic). The first clk_out edge of cycle 0 came 246 ps after its tap0 edge at tt, about as in the later cycles.

Fix: the count starts at cycle 1. Rerun on the saved waveforms, every cycle from 1 carried ten edges at tt, ss and ff.
