# Loop decks start with a kick on vctl from the samplers

Cause: the tt transistor run of the loop bench started at -33 ps where the settling run had settled at -1.1 ps, and the settling run itself started at -55.8 ps for a preset error of -40 ps. In a 3 ns piece of the tt settling deck, vctl stepped from its initial 0.3594 V to 0.3606 V at the first time point and rose to 0.3627 V within 100 ps, then stayed there. Without `ptap_sample` the same deck held 0.3595 V; without the pump or without the converters' bias it still rose. Starting every node of the bias, pump, filter and sampler from an operating point at the starting vctl, and the detector in its quiet disarmed state, did not remove the step, so its path inside the sampler (around the comparator followers on vctl) is not isolated yet.

Fix: none yet. The loop bench starts those nodes from the operating point, which leaves the step about 3 mV (some 20 ps of line delay at tt), and the transistor run's record begins that far from lock.
