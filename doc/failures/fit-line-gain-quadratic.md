# The model's quadratic overstates the line gain at lock

Cause: the model takes a stage's delay as a quadratic through the table's three vctl points, 0.27, 0.35 and 0.43 V, and its slope at the middle is then the secant over 80 mV either side. The stage delay is more convex than a parabola, so the fit's table gives a line gain of -11.03 ns/V at the lock point of tt (code 16, 0.349 V, 25 C), where the loop bench's calibration on the whole IP between 0.34 and 0.36 V gives -8.22 ns/V. The loop gain from the table, pump and capacitor is 0.161 against the calibrated 0.123 at tt, and the line gains are -11.79 against -8.97 ns/V at ff and -7.74 against -6.99 ns/V at ss.

Fix: none in the fit, which keeps the model bench's three vctl points. The model's K follows the table, so the table needs points closer to the lock region or a fourth point, and the model an equation that follows the curve.
