# Behavioural line delay moved in steps of several picoseconds

Cause: the settling run showed plateaus in e(n) with jumps of 4 to 18 ps. The behavioural stage switched its latch with hard conditions and a 1 ps time constant, so each stage's edge fell on a time step, and the line delay against vctl moved in steps of up to 3 ps for 0.2 mV.

Fix: smooth switching functions (tanh over 20 mV) and a 10 ps latch, so the step control resolves every crossing. The delay then moved 1.69 to 1.74 ps for each 0.2 mV step, against 1.72 ps expected.
