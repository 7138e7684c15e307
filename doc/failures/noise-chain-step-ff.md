# The noise bench's chain run stopped at ff after the pump became a stack

Cause: with the pump mirror drawn as two series devices, the noise bench's chain deck at ff (code 0, vctl 0.3675 V) stopped 0.48 ns in with a time step too small on ref_in, after singular-matrix warnings at the internal node of a converter's long input device. The chain deck runs at a 3 ps maximum step from a uic start. The same deck ran to its end at 1.5 ps and at 1 ps.

Fix: a chain run that stops on its step is run once more at half its step (benches/noise/noise.py), as the loop bench and the model fit already do, through ptap.spice.stopped_on_step. The noise bench at ff then read 3.45 ps.
