# Model: vctl under 0 V through a reference pause

Cause: the pump's current was set once at the start of each up or dn pulse. Through a 50 ns reference pause the dn pulse lasted the whole pause at its full sink current, and vctl went under 0 V, which the filter's range check refuses.

Fix: while a pulse lasts the pump's current follows vctl (ptap_pdcp, the fitted table with each current falling to zero at its own rail), so vctl settles near 0 V as the sink loses headroom.
