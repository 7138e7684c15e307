# Phase detector leading pulse ends late

Cause: the flop output b was pulled up through one fin, and the lagging flop's b had not reached ground when the reset came. The leading pulse therefore ended about 3 ps after the lagging one. In the tt transfer run of `benches/pdcp/pdcp.py` the detector and pump gain read 0.022 fC/ps against a 19.8 uA pump current, and the pulses at +10 ps ended 3.1 ps apart.

Fix: the pull-up of b and the NAND stack have 3 fins, and the reset pull-down of a has 2. The pulse ends now differ by about 1 ps at +-10 ps, and the gain reads 0.0204 fC/ps.
