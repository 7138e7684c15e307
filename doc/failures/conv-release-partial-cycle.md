# Integrators sampled part of a cycle after release

Cause: in the first array run with refreshed trims at tt, conv_en rose at a fixed time while the edge was in stage 9, and the first refresh came about 0.2 ns later. In that time ramp 10 sat in reset and ramp 9 was still charging, so their integrators took a large share of the pair current and the first refresh turned stages 9 and 10 slower (by 1.3 ps and 3.8 ps) and stages 2 to 8 faster by about 1.2 ps each.

Fix: ptap_convbias releases hold only at the end of a refresh window. A TSPC flop clocked by the delayed copy of tap10 takes conv_en, and hold = nand(conv_en, synced), so entering fallback stays immediate. The standalone refresh check at tt, ss and ff then released the integrators 10 ps short of a whole cycle before their first sample, and the next array run no longer showed the pattern.
