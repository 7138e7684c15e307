# The converter array has no operating point at ff

Cause: with code 34 and vctl between 0.36 and 0.378 V at ff, ngspice found no operating point for the converter array deck. Gmin stepping, source stepping and the transient start all failed with "trouble with node vp". Nodesets of vp and ibias, the pump's diode on ibias, 100 Gohm shunts, more gmin and source steps and KLU did not help. The stages with their bias alone solve, and so do the converters with their bias on held inputs. With 1 Gohm shunts the array solves, but each shunt and the 1 Gohm Rsteer halve the steering gate they meet. The first run on that start began with the trim sum at 44 uA and the integrators near 0.54 V, and the common-mode loop stayed railed for the whole held-delay run (2360 ps, trim sum 9.7 uA).

Fix: at ff the bench adds 1 Gohm shunts and holds every integrator and steering gate at 0.36 V, their level in the converters' own operating point, while the operating point is solved. They are free from the first time step. The trim sum then starts at 37.9 uA and the held line reads 1947 ps at vctl 0.37 V. The shunts stay on for the whole run and load each integrator with 1 nS, which is small beside the input device's output conductance (1.8 uS on the netlists of the first ff run).
