# The converters' held-state deck has no operating point at ff

Cause: `benches/loop/loop_midscale.sp` stopped in its operating point at ff with vctl 0.36876 V ("trouble with node vp"), which ended the ff loop bench before its transistor run; at 0.35 V it had passed. Tried by hand at ff on that deck: nodesets, more gmin and source steps and gear integration failed at 0.36876 V, and a scan found vctl 0.355 and 0.38 V failing and 0.36, 0.365 and 0.37 V passing, with ibias forced to half the supply as the deck had it. Loading ibias with the pump's reference diode instead still failed at 0.33, 0.35, 0.355 and 0.36876 V; the diode with nodesets of vp and ibias passed those four by hand, but failed in the noise bench's own held-state run at ff and 0.35 V. The noise bench's bias-level deck (`noise_op.sp`), whose converters' bias has no converters to feed, failed the same way at 0.36 and 0.3696 V.

Fix: the held-state deck loads ibias with the pump's diode, takes `.nodeset` values of vp and ibias from `benches/loop/loop_bias.sp` at the same vctl, and carries 100 Gohm shunts from every node to ground (`.option rshunt=1e11`; 1e12 did not converge); `noise_op.sp` carries the same shunts. With them the decks passed at every vctl tried by hand (0.33 to 0.36876 V at ff, 0.35 V at tt and ss) and in the CI run's loop and noise benches at all three corners. At tt and vctl 0.3539 V the shunts moved the held state by +0.8 mV on the hold bus and integrators, +1.0 mV on the steering gates and up to 5 mV inside the common-mode loop (schematic, run by hand); the whole-IP decks start from that state.
