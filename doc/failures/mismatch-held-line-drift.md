# Held line still drifts after power-up

Cause: the first fallback runs of the mismatch bench at ss corrected vctl from the line delay of the second reference edge and measured two cycles later. With the converters held, the line delay still moved by 0.3 to 1.3 ps a cycle over the first five cycles after the uic start, and it kept moving after the correction. Seed rowan read -9.33 ps before the correction and 4.58 ps after it, over the 3 ps the bench allows.

Fix: the fallback runs hold the line four more cycles before the correction. Seed rowan then read -3.39 ps before and 2.81 ps after, so the drift is smaller but not gone. The drift itself was not isolated. One candidate is the floating bottom plates of the open band capacitors, which have no DC path and start from the uic values (the band-plate row in `signoff/pending`).
