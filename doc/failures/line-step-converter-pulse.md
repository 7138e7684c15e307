# Line decks stop above a 2 ps step at a converter pulse, not on a code line

Cause: the node that ngspice names in "timestep too small" is the first unknown that fails its convergence test, and the stimulus include declares its sources first, so the stage deck always names band0 and the whole-line deck always names load. Neither is where the solver failed. We cut the CI sweep deck at 0.27 V (tt, -40 C) to 0.8 ns and ran it at a 10 ps maximum step. It stopped at 0.575 ns, in the step where converter 1's pulse ended and its pulse_n rose by 0.56 V. Without the ten converters and their bias the same deck ran to its end. With converters 1 to 3 alone it still stopped, and so it did with any one device group taken out of those three (hold switch, charge switch, reset, input pair, NOR, refresh switches, load), except that without the steering device it stopped later, at 0.685 ns. Gear, xmu 0.3, gmin 1e-15, vntol up to 0.1 mV, cshunt up to 0.1 fF (stopped at 0.755 ns) and a 1 ohm drive on every code line all stopped as well. After the first failed step the solver cut the step down to 1e-23 s without converging once, so a failed Newton iteration leaves a state from which no step converges, and a larger step only makes that first failure likely. At 3 ps the stage deck with the idle converters merged also stopped at tt and -40 C, in the band-bit probe at 0.48 ns and in a four-code sweep at 0.27 V.

Fix: none that keeps the converters. Both line decks keep the 2 ps maximum step, and the CI form saves its time elsewhere.
