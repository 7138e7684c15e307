# Release from hold stepped the line by the common-mode loop's offset and the refresh injection

Cause: in hold each integrator was tied to a stiff divider (vhold) and refresh was held high, so the steering gates sat on the divider with no switch injection, while the common-mode loop was open. In correction the refresh switches pulled every steering gate about 3.5 mV low at each turn-off, and the common-mode loop, now closed, settled where its own offset put it (estimated from the bias currents: the bleed and tail leave about 1 uA for the pair's imbalance to carry). Both moved the trim tail's voltage by about 3 mV, and through the tail's output conductance (about 54 uA/V) the trim sum rose by 0.17 uA: the array run at tt stepped the line by -4.3 and -8.2 ps at release.

Fix: in ptap_convbias the divider (now vcm) only feeds the replica's steering gates, and vhold is a bus that ties the ten integrators together in hold with nothing else driving it but a 1 Mohm tie to vcm. The common-mode loop therefore sets the held level as it sets the integrators' mean in correction, and the refresh runs in both modes, so both modes end at the same trim sum and release moves only the differences between the integrators.

Two faults followed from the change. With refresh low at the operating point, each steering gate was defined only by the off switches' leakage and gmin, and the first array run started with the steering gates at 0.17 V, the trim sum at 34 uA and the common-mode loop saturated; a 1 Gohm resistor from integ to steer (5 us with Csteer) now gives the operating point steer equal to integ. And the loop decks start with uic, where vcm began at 0 V behind a 6 ns time constant; the loop bench now starts the whole IP from a held-state run of the converter array (benches/loop/loop_midscale.sp) at the same vctl, which leaves the common-mode loop settled with the refresh running.
