# Operating point of the edges deck fails at ff

Cause: at code 0 every band switch is open, so the bottom plates of the band capacitors in the stages and in the edge replicas have no DC path but switch leakage, which is smallest at ff and -40 C. The operating point of the whole `benches/edges/edges.py` deck at ff went to NaN on those nodes, the band nets and the latched codes, after gmin and source stepping had failed. Nodesets on the taps and internal nodes, and a 1 TOhm shunt on every node, did not help.

Fix: the bench starts every run with `uic` from initial conditions on the taps and the latched codes, and moves the first reference edge to 200 ps so that the bias has settled. The start of each run is then a short transient that the warm-up period absorbs.
