# Converter integrators started at 0 V

Cause: with `uic` alone every integrator started at 0 V instead of mid-scale, and the hold switch never acted because its own control also started at 0 V. In the first transistor loop run at tt the ten integrators were still climbing through 84 mV after 24 ns, pulled up only by the common-mode feedback.

Fix: the bench finds the mid-scale voltage from an operating point of `ptap_bias` and `ptap_convbias` alone and sets every integrator, `vhold` and `hold` to it before the transient.
