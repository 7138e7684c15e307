# Loop decks start with a kick on vctl from the comparator followers

Cause: the tt transistor run of the loop bench started at -33 ps where the settling run had settled at -1.1 ps, and the settling run itself started at -55.8 ps for a preset error of -40 ps. In a 3 ns piece of the tt settling deck, vctl stepped from its initial 0.3594 V to 0.3606 V at the first time point and rose to 0.3627 V within 100 ps, then stayed there. Taking out the two followers that sense vctl in `ptap_sample` held vctl at 0.3595 V; taking out the comparators, the pump or the converters' bias did not. Starting every node of the bias, pump, filter and sampler from an operating point at the starting vctl did not remove the step either, so the charge is thought to come from nodes that `.ic` does not reach inside the followers' 128-fin input devices. That was not shown.

Fix: the loop bench reads the step from the settling run (vctl just before the first reference edge less its initial value) and starts the transistor run that much lower, so that it meets the settled vctl. The decks still start the bias, pump, filter and samplers from their operating point.

Second fix: with the hold bus and the refresh timed by detector 9, the tt and ss transistor runs still drifted before the step (the line delay rose by 12.5 and 12.6 ps over the four held cycles, against about 1 ps a cycle from the pump), and at tt vctl went on falling by 0.4 to 0.6 mV a cycle after the start step, about five times what the pump's answer to the error explains; the samplers' followers settling from their operating point are the likely source, which was not isolated. The compensation fixed the level at the first edge but not the drift after it. The settling run now reads vctl and every node of the bias, pump, filter and samplers 0.5 ns before its last reference edge, the transistor run's starting phase, and the transistor run starts from those values instead of an operating point less the step.

Cause found: the kick is ngspice's uic start itself, not a node that `.ic` misses. A deck of the bias, pump, filter and samplers at tt, every node started at its operating point at vctl 0.35 V and vctl left on the loop capacitor, moved vctl to 0.3517 V at the first time point and 0.3532 V by 0.1 ns with `uic`; the same deck without `uic`, where ngspice solves an operating point with the `.ic` nodes held, kept vctl at 0.3500 V to the seventh digit over 3 ns. The uic start sets the node voltages but not the charges inside the transistor models, so the first time step moves charge into every high-impedance node. The converter array is hit the same way: a calibration deck at tt (code 16, vctl 0.355 V) read a line delay 5.7 ps shorter once its hold bus, integrators and steering gates were held through the start. An operating point of the whole IP is not found (a calibration deck without `uic` at tt did not converge through gmin and source stepping in 4 minutes, with or without `rshunt`).

Third fix: the loop and noise decks tie nodes to their initial values through switches (10 ohm on, 1e15 ohm off) that open 0.1 ns before the first reference edge in the loop decks and 0.05 ns before it in the noise decks, where the hold bus, vcm and the converters' integrators and steering gates are tied; `ptap/spice.py` writes them with the initial conditions. In the bias deck above, a 0.3 ns clamp left vctl within 0.11 mV of its start over the next 2.7 ns, against 3.1 mV without it. With only vctl and the converters' stored nodes clamped, the tt transistor run still drifted: vctl fell 0.46 to 0.7 mV at each of the first four reference edges while the detector's pulses asked for a net rise in the third. A 0-V probe in each block's vctl pin showed the charge leaving through the pump, which sank 15 to 60 uA while both of its switches were on: its replica amplifier's output vbp, on a 200 fF compensation capacitor, starts off its settled value after the uic start and needs many cycles to come back. The loop decks now clamp every node that they start from a state: the blocks on vctl (bias, pump, filter, samplers) from the settling run's state or the bias operating point, and all the converters' held nodes. On that start the tt transistor run (a local run, schematic) holds e(n) between -1.67 and -2.16 ps from cycle 1 to cycle 13, apart from the step cycle, where before it drifted by 16 ps over the four cycles before the step; CI of the start-clamp commit read -1.89 to -2.13 ps after the step at tt.

The mismatch and balance decks still start with `uic` alone, without the clamps.
