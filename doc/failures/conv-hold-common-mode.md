# Integrators held 20 mV off mid-scale and drifted after release

Cause: in the second unit check at tt, the common-mode sense pair had one drain at vdd and the other on the master load, so drain-induced barrier lowering split its current unevenly. The integrators' net current flowed into a 12 kohm divider, which left them 20 mV under vhold in hold, and the feedback gain of one load's transconductance gave a common-mode time constant of 16 ns.

Fix: a copy of the master load now sits on the sense drain, bleed sources take 14 uA of each 16 uA pair branch off the loads to raise the gain eightfold, and the vhold divider was lowered to 3.1 kohm. The next check held the integrators within 1 mV of vhold.
