# Line bench stopped at a 5 ps maximum step

Cause: to save CPU time the stage deck of the line bench was first run with a 5 ps maximum time step. At tt it stopped near 0.45 ns with "timestep too small, trouble with node band0", just as the first stage's code latch opened. Gear integration, a 2 fF route on every code line, 10 kohm drive and `rshunt` all failed the same way, and so did a 4 ps step. A 10 ps step failed earlier still.

Fix: the line bench keeps the 2 ps maximum step of the other stage decks, which ran to the end. Its runs are kept short by timing each slot from the probed stage delay instead.

Cause, second case: at ss and 105 C the sweep at 0.43 V stopped at 50 ns with a time step too small on the sampler clock source, with the 2 ps step.

Fix: both line decks set `minbreak=0.1p`, which the converter array deck already needed for the same kind of stop at a source breakpoint. The rerun at ss and 105 C finished.

Later finding: the node named in the message is only the first unknown that fails its convergence test, and the stops at larger steps follow the converters' pulses, not the code latch (`line-step-converter-pulse.md`).
