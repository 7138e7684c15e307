# Detector balance followed the tap10 edge rate

Cause: the detector flops take ref and fb straight on their clock gates, and they answer a slow rising edge later than a sharp one with the same half-supply crossing. In the IP, tap0 comes from `ptap_refbuf` with edges of about 5 ps into its real load, and tap10 from stage 10 with about 60 ps at tt and 80 ps at ss. In the held-vctl runs of `benches/balance/balance.py` the zero of the pump charge moved from -0.8 ps with equal buffers on both inputs to -8.0 ps with the real drivers at tt, from -1.4 ps to -10.6 ps at ss, and from -0.5 ps to -5.5 ps at ff.

Fix: each detector input first meets an inverter with 4 pmos and 7 nmos fins, whose low threshold cancels its own slope delay, and then a 3:3 inverter that restores the polarity and drives the flops. Both inputs carry the same pair, so the pd still loads tap0 and tap10 alike (11 fins each instead of 9). The ratio was chosen on stage edges in the real run, since linear ramps from a source gave a different optimum (a 4:10 inverter that was neutral on ramps put the balance at +4.7 ps on stage edges). The real run now gives -0.07 ps at tt, -0.64 ps at ss and +0.63 ps at ff, within 0.45 ps of the equal-buffer run at each corner.
