# Mismatch bench left 19.6 ps of line delay error after its vctl correction

Cause: the mismatch bench has no charge pump, and the trims' common mode walks the line delay by 0.9 to 1.5 ps a cycle (seed alder, ss, from -24 ps at cycle 8 to +34 ps at cycle 49). One vctl correction after the settling cycles, followed by 14 resettling cycles, therefore ended 19.57 ps off one period against the 3 ps that the bench needs, and the bench exited on that check.

Fix: the bench corrects vctl a second time, two cycles before the measured ones, with the gain read from the line's answer to the first step less the walk, and aimed at the error expected halfway through the measured cycles. The error over the measured cycles is now 1.27 ps (correction) and 1.32 ps (fallback) in CI, and the measured cycles still carry the second step's transient in the wrap interval.
