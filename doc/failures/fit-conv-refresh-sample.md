# The fit read the converters at ss while they were still in hold

Cause: the converter run of the fit read the steering gates and trims 40 ps after each tap10 edge. The refresh window is timed from detector 9's pulse after tap9, and at ss it closes 42 ps after tap10, so the first reading fell inside the window of the release refresh with hold still high, and the fit stopped.

Fix: each reading is taken 20 ps after its refresh window closes, as the record shows it, and the fit fails when a cycle has no single window.
