# loop: the model comparison missed at ss on the record's drift before the step

Cause: the transistor run is still settling with the loop's own K when the reference period steps (R36), by +0.084, +0.155 and +0.193 ps a cycle over the four cycles before the step at tt, ss and ff. That decay adds to the transistors' change of error over the eight cycles after the step. The model was started exactly in lock, so it had none. At ss its change read 3.32 ps against the transistors' 4.85 ps (-31.6%), while K differed by -12.6%.

Fix: the loop bench starts the model off its lock vctl by as much as gives its error the transistor run's drift over the same four cycles. The offset comes from a run in lock and a run 1 mV off, since the model's vctl is one integrator. CI of the commit that names the crossings' misses in the datasheet read 8.6, 12.8 and 16.3% at tt, ss and ff (`benches/loop/runs.rst`, the model started with the drift before the step).
