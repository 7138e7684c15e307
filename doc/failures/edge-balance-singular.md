# Singular matrix from the tap_n balance load

Cause: the first balance load on tap_n was a PMOS and an NMOS with drain, source and body on one rail, used as gate capacitors. At the operating point of the first full `benches/edges/edges.py` deck at tt, ngspice reported a singular matrix at an internal node of one of them.

Fix: the balance load is a dummy inverter with the same gate fins that drives its own small net, and the warning is gone. The operating point of the full deck still needs source stepping, which takes about 10 s with KLU and nodesets on the taps.
