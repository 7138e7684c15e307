# edges: no period with ten output edges after the rewiring

Cause: once the edges bench combined taps 1 to 10, as `ptap_line` does, the first measured period's wrap interval (tap10 of the first cycle to the next tap1) held the slow first edge. At code 0 and tt, tap10 of the first cycle came 58.7 ps after the next tap0. The combiner's pulses from that tap10 and the next tap1 came 94 ps apart, and clk_out lost one of them, so the bench found no period with ten edges (`signoff sim signoff/ptap.toml edges --corner tt`).

Fix: the bench measures the second whole period, and the window starts at the clk_out edge after tap1. The tt run then read ten edges a period at codes 0 and 63 (`benches/edges/runs.rst`, edges bench on the line's present wiring).
