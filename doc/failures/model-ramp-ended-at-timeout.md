# Ramp run ended at the lock time-out

Cause: the first form of the model testbench waited for `locked` and for the lock time-out in a `fork ... join_any`, and ran the ramp in the first branch. The time-out branch ran on after lock and ended the run at 5 us, so the first 200 us ramp at tt printed `no_lock` 4.2 us after the controller had locked.

Fix: the testbench polls `locked` once a nanosecond up to the time-out and marks `no_lock` only when it never rose; the ramp then runs in line. The bench fails on a `no_lock` mark and on a ramp whose 64-cycle records cover under 99% of its reference cycles.
