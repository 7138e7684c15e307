# Release from hold steps the line by the refresh switches' injection

Cause: in hold the refresh switches stay on, so every steering gate equals its integrator. In correction each refresh ends with the switches turning off, and their charge pulls all ten steering gates about 3.5 mV low. The shared tail then sits 3.1 mV lower, and the trim tail (Ntrim, about 0.18 V across it) has an output conductance near 54 uA/V, so the sum of the trims rose by 0.166 uA at the first refresh after release. In the array run at tt the line delay fell by 7.9 ps and 7.6 ps in that row, with the reference period 21.7 ps longer and 17.7 ps shorter than the line, and the common-mode feedback won back only about half of the shift.

Fix: not made yet. Either the steering gates must carry the same offset in hold as in correction with a common-mode loop that ends where hold starts, or the injection must be cancelled (switch turn-off slower than its settling, or a timed dummy), or the trim tail needs more output resistance.
