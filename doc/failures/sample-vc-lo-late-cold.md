# sample: vc_lo settles late at ss and -40 C

Cause: at the slow-and-cold crossing (ss models, 0.665 V, -40 C) the sample bench counted two comparator errors, both on vc_lo with vctl 10 mV under vlo. The decisions were right but came 143 and 146 ps after the tap0 edge, and the bench reads a level from 150 ps on. Near 0.27 V the comparator's lvt input pair works deep in weak inversion at -40 C, and the clock edge kicks both followers down by about 35 mV, so the latch resolves about 70 ps after its clock. The minimum NANDs of the set-reset latch then take another 40 ps to pull vc_lo up from a slowly falling latch node. vc_hi, near 0.43 V, settles by 81 ps.

The first run at this crossing stopped before the sampler deck, because ngspice found no operating point for ptap_sample (gmin and source stepping ended in NaN). The bench now runs a sampler deck again from a supply ramp, with its first tap0 edge at 2.5 ns, wherever ngspice finds no operating point. That run gives no vctl DC current, because it has no DC state at time zero.

Fix: not found yet; the block is unchanged and the case is on `signoff/pending` (`sample-vc-lo-cold`). Tried, each on the sampler deck at this crossing and then on the whole bench at tt, ss and ff:

- Set-reset latch NANDs at three fins up and two down: vc_lo settled 117 to 134 ps after the edge at the crossing, but the comparator offset rose from 3.20, 3.67 and 3.13 mV rms to 3.86, 4.44 and 3.59 mV rms at tt, ss and ff. The larger NAND gates load the latch nodes with the latch's own state, which adds hysteresis.
- 8 fF instead of 5 fF on the follower outputs: vc_lo settled by 131 ps at the crossing and the offsets stayed, but the followers then slewed too slowly after the bench's vctl step at ss, which gave one comparator error there.
- An slvt input pair, and slvt latch nmos devices, on the comparator alone with inputs 5 mV apart: the decision stuck one way near 0.43 V at ss (and at tt for the latch devices), where the lvt devices resolved it.

A larger comparator tail was not tried, because it would load the sampler clock and move the q10 threshold. A pmos-input comparator for vc_lo, which works near 0.27 V, is the next candidate.
