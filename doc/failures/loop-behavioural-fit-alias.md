# Behavioural fit locked onto an aliased delay

Cause: the first fit of the behavioural line started from the transistor delay alone. The behavioural stage adds about 85 ps of its own, so the first guess gave a line delay over one reference period, the measurement paired the wrong edges, and Newton settled on a slope seven times too steep.

Fix: the fit first measures the behavioural stage's own delay and takes it out of the starting point, so every delay stays inside the measurement window. The fit then matched both calibration points within 0.01 ps with the expected slope.
