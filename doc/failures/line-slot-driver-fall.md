# Line bench slots before a faster code lost the stage's latch window

Cause: in the stage deck the driver stage takes the next slot's code during its own high phase, so its falling edge already runs on the next code. When the next code is faster, the measured stage's input falls earlier by the difference of the two delays, and a slot sized for the measured code alone left the input high for less than the stage's delay. The stage's output then rose after its input fell, its latch window never opened, and it kept the old code for the next slots. In the first run of the superposed CI form (tt, 105 C, the check run from code 31 at 0.27 V to code 6 at 0.43 V) four of six slots read the wrong latched code and ran again (34 CPU s). A slower next code did the same at ss and 105 C: from code 3 to 31 the band capacitors switched in while the driver was high pulled its fall in by 104 ps. The probe's step from code 63 to code 0 at 0.27 V would cut the slot for code 63 by about 800 ps. At ss and -40 C the probe also ran again at twice the slot length (48 to 72 CPU s) for a second cause: its guess for code 0 at 0.27 V (192 ps, a 321 ps slot) was shorter than that code's 342 ps, so the driver's output never rose in that slot.

Fix: a following slot's high phase also covers the driver's faster fall (the delay of this code less the next one's at the same vctl, half the delay that a slower next code adds; the whole delay across a vctl step to another code, whose delay there is not known). The probe and the CI runs order their points so that each vctl step keeps the code and each next code is slower at the low vctl end, so the longer phases are rarely needed, and the low-vctl guess is now twice 140 ps plus 8 ps a code. All six points then ran without a retry.
