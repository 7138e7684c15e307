# Calibration missed the lock point by 20 ps

Cause: the calibration took the line delay at vctl 0.33 V and 0.37 V and interpolated linearly. The line delay is convex in vctl, and at 0.3526 V the whole line ran 19 ps faster than the straight line said (1975 ps against 1994 ps, from a calibration deck rerun at that voltage), so the transistor run started 28 ps out of lock.

Fix: the calibration measures at 0.34 V and 0.36 V, then once more at the predicted lock point, and fits a parabola through the three. The behavioural line is fitted to all three points.
