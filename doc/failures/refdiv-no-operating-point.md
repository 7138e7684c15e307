# refdiv: no operating point at ff

Cause: at ff (-40 C) ngspice found no DC operating point for the divider. Gmin stepping and source stepping both ended in NaN on the internal nodes of the kit flop, in `signoff sim build/dev/sample.toml sample --corner ff`. A single DFFHQNx1_ASAP7_75t_R from the converted cell netlist fails the same way at -40 C and converges at 25 C with the ff models, so the cause is the kit cell under these models rather than the counter.

Fix: the divider bench now ramps the supply from 0 V over 100 ps, which gives a trivial operating point and also starts the counter from whatever state power-up leaves. Every deck that contains ptap_refdiv at ff needs the same ramp or `uic`. A tt run with the ground held by a 0 V source also stopped once with a too-small time step at a clock edge, so the bench ties vss to node 0.
