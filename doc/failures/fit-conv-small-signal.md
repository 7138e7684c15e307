# The converter gain read high with a 10 ps interval step

Cause: the converter run makes one interval long and its neighbour short by the same amount and reads the integrators once a cycle. With 10 ps the comparator's curvature raised the per-cycle gain g to 0.465 at tt and 1.395 at ff, against 0.432 and 1.273 with 5 ps; averaging the long and the short converter removes only the even part of the curvature. The first cycle after release also moves the integrators about 20% more than the later ones (10.3 against 8.6 mV at tt with 10 ps), a release transient that is not the loop's gain.

Fix: the run uses a 5 ps step, and the cycle after release and the cycle in which the step ends are left out of the fit. The run keeps ngspice's largest time step at 2 ps, where the integrator moves lie within 2% of a 1 ps run; at 4 ps they were up to 5% off, and at 10 ps ngspice stopped with a time step too small.
