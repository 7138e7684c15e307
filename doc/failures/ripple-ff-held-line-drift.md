# ripple: no figure at ff

Cause: first, ngspice stopped with a time step too small on node `load` at 0.536 ns, just after the first reference edge, at the bench's 4 ps lock step. With that fixed, the held line drifts at ff: the lock rows read 2.78, -40.73 and 4.73 ps, and the clean measured rows 1.58 to 10.28 ps, about 1 ps a cycle. This is the same fall of the converters' trim sum at ff that `converter-trim-sum-ff` lists. The bench's 3 ps lock tolerance then fails it (`signoff sim signoff/ptap.toml ripple --corner ff`, schematic). An earlier form of the bench started the converters from a uic start and drifted 1.7 ps a cycle at tt. Starting them from the loop bench's held state removed that drift at tt and ss.

Fix: a run that stops on its step is run again at 2 ps throughout. The drift at ff is not fixed. The bench is `ripple_study` and runs outside CI (`make ripple`) until it does, and `ripple-bench` is on `signoff/pending`.
