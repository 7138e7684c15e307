# Stage 1's delay followed the phase error through its trim node

Cause: the first correction after the 10 ps period step was 1.96 ps at tt against about 1.17 ps for the settling run's K times the step, and 1.82 ps with the converters held. Saving every tap and trim node in the loop bench's transistor deck at tt showed where it comes from: in the cycle after the step every stage slowed by 0.09 to 0.12 ps, the loop's own correction through vctl, but stage 1 slowed by 0.81 ps with the converters held and 0.91 ps with them released, and its steering gate had not moved. Stage 1's diode node (trim1) was 0.4 to 1.5 mV lower than in the cycle before through the first 150 ps of its ramp.

Edge detector 10 hangs its half-scale replica of stage 1 on trim1, and it fires on tap10. Its switching kicks trim1 through the replica's gate capacitance, and the diode node is still recovering through the first 150 ps of stage 1's ramp. Every other detector fires on the same edge that starts the stage it copies, so the kick lands at the same point of that stage's ramp every cycle. Detector 10 fires a phase error before or after tap0, so the part of the kick that stage 1 sees changes with the phase error: about 0.07 ps of stage 1 delay for each picosecond of error. That is a second path from the phase error to the line delay, one cycle long and around the loop filter, so the corrections after a step are not one decay.

Fix: detector 10 now hangs its replica on stage 10's diode node and takes stage 10's code. It fires on tap10, after stage 10 has switched, so its kick lands on a node whose stage is idle for the rest of the cycle and moves no delay; its pulse now follows half of stage 10's delay instead of stage 1's, which the converters hold within their residual. In the held deck rerun from the same state, stage 1 moved +0.05 ps against +0.10 to +0.12 ps for the others in the cycle after the step. In the loop bench at tt the first correction came to +20.5% over the settling run's K times the step (from +108%) and the corrections fit one decay with a residual of 0.028 ps (benches/loop/runs.rst).

Tried first and not kept: a capacitor on every stage's diode node. With the same held deck, stage 1's excess over the other stages was 0.70 ps with no capacitor, 0.24 ps with 10 fF, 0.11 ps with 20 fF and none that shows with 40 fF. The node then charges through the stacked diode with a time constant near 350 ps at tt, and every bench deck that starts with uic sends its first edges 0.05 to 0.5 ns after the start, while vp itself starts about 107 mV above its level in the loop's calibration deck and settles over 0.5 ns. With an initial condition of 0.55 of the supply on the capacitor the nodes still sat 13 to 28 mV low through the first 0.5 ns, so the loop's calibration read the line slow and the transistor run started 35 ps (tt) to 49 ps (ss) off lock.
