# The transistor loop rings after the reference step at ff

Cause (suspected, not isolated): in the CI run of the start-clamp commit the ff transistor run corrected the 10 ps reference step by 5.73 ps in the next cycle, where the loop alone gives about 2 ps (K 0.198), and the error then rang between +5.4 and -3.3 ps for nine cycles, which set a -30.5 dBc spur. In the saved waveforms vctl moves by under 0.4 mV after the step, while the integrators of converters 1 and 10 swing by up to 15 mV with a period of about five cycles. Converter 1 times the last tap10 to tap1, so it reads the step cycle's phase error as a long stage 1, and the converter array's answer to it moves the line through stage 10's share of each refresh and the stages' nonlinear delay. At tt and ss the same step leaves the record within 0.5 ps of its level, so no loop gain can be fitted there either (schematic, CI).

Fix: none yet. Listed under lock, static_phase_error and ref_spur on `signoff/pending`. A charge step on vctl in place of the reference step, run by hand at tt, decayed over nine cycles but fitted K 0.073 against the settling run's 0.112.

On the period-step bench (CI of the period-step commit) the ff record is locked by the specification's verdict, since every correction has the right sign, but converter 10's integrator still moves 3.5 to 4.4 mV a cycle eight cycles after the release, the fit residual is 0.60 ps and the spur -31.0 dBc. Those two rows and the K agreement at tt are the ones listed on `signoff/pending` now.
