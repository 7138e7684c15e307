# Noise bench calibrated on a short line without the converters' trim current

Cause: the noise bench chose its band code and lock vctl on a four-stage line (noise_chain.sp) that carried no converters. In the IP the converters sit at mid-scale and steer a tenth of the shared trim tail into every stage's trim node, which speeds every stage. At tt the short line gave 200.3 ps a stage at code 8 and vctl 0.3503 V, while the whole IP at the same code and vctl gave a line delay of 1600.9 ps, 160 ps a stage. The kick run also changed by 2.2 ps between its first two cycles, because it started from uic with the integrators at 0 V, and the bench stopped before reading the kicks.

Fix: the short line now carries all ten converters in hold on one ptap_convbias, four of them on its stages and six on copies of a stage's diode node, so each stage gets its tenth of the tail as in the IP. Both the short line and the kick run start vhold, hold, every integrator and every steering gate at mid-scale, with vhold from an operating point of ptap_convbias. At tt the calibration then picked code 16 and vctl 0.3511 V, and the kick run's line measured 2023 ps.
