# Loop decks start with a kick on vctl from the comparator followers

Cause: the tt transistor run of the loop bench started at -33 ps where the settling run had settled at -1.1 ps, and the settling run itself started at -55.8 ps for a preset error of -40 ps. In a 3 ns piece of the tt settling deck, vctl stepped from its initial 0.3594 V to 0.3606 V at the first time point and rose to 0.3627 V within 100 ps, then stayed there. Taking out the two followers that sense vctl in `ptap_sample` held vctl at 0.3595 V; taking out the comparators, the pump or the converters' bias did not. Starting every node of the bias, pump, filter and sampler from an operating point at the starting vctl did not remove the step either, so the charge is thought to come from nodes that `.ic` does not reach inside the followers' 128-fin input devices. That was not shown.

Fix: the loop bench reads the step from the settling run (vctl just before the first reference edge less its initial value) and starts the transistor run that much lower, so that it meets the settled vctl. The decks still start the bias, pump, filter and samplers from their operating point.

Second fix: with the hold bus and the refresh timed by detector 9, the tt and ss transistor runs still drifted before the step (the line delay rose by 12.5 and 12.6 ps over the four held cycles, against about 1 ps a cycle from the pump), and at tt vctl went on falling by 0.4 to 0.6 mV a cycle after the start step, about five times what the pump's answer to the error explains; the samplers' followers settling from their operating point are the likely source, which was not isolated. The compensation fixed the level at the first edge but not the drift after it. The settling run now reads vctl and every node of the bias, pump, filter and samplers 0.5 ns before its last reference edge, the transistor run's starting phase, and the transistor run starts from those values instead of an operating point less the step.
