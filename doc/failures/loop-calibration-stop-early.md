# Calibration runs stopped on tap10's start-up level

Cause: to save CPU, each calibration run of the loop bench was ended by `stop when time > 0.5 ns when v(tap) > 0.9 vdd`, on the last tap it measures. The change was checked at ff alone. In CI at tt and ss, tap10 sat at vdd from the uic start until the first reference edge, so the vctl runs stopped at 0.5 ns, before tap0 had risen, and both benches failed with "tap 0 never rose". At ff the start left tap10 low and the runs ended after the real edge.

Fix: the calibration runs go to their stop time again. A stop condition that holds only for the edge after the reference edge needs the tap to be seen low first, which `stop when` cannot express; the saving was about 60 CPU s a corner.
