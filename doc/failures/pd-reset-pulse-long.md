# Phase detector reset pulse too long

Cause: the NOR with its series PMOS pair was followed by two delay inverters. The tt transfer run of `benches/pdcp/pdcp.py` gave a 39 ps reset pulse against 15 to 25 ps.

Fix: the inverter pair was removed, so the slow rise of the series pair is the reset delay, which gave 29 ps. The faster flop output stage (see the note on the leading pulse) brought it to 19.9 ps at tt, with 26.8 ps at ss and 15.1 ps at ff.
