# Converter 1 drove its trim to the rail in the ff lock run

Cause: the first model took each stage's delay once, when the edge entered the stage. The converters refresh just after tap10 rises, so when tap10 lagged the next edge was already inside stage 1 and kept its old trim while stages 2 to 10 took the new ones. Converter 1 reads the loop's error in the wrap interval, so its answer moved the line delay for one sign of the error only. With the fitted conv_gain of 1.27 at ff the loop rang with a four-cycle period from the release of the converters, e(n) grew from 0.4 ps to 63 ps in 13 cycles, and trim 1 reached 89.7 ps against its 67.1 ps rail 28 ns after conv_en rose (`signoff sim signoff/ptap.toml model --corner ff`, lock run at 500 MHz).

Fix: an edge crosses a stage at the rate 1/delay of the moment, so a change of vctl or of a trim while the edge is inside acts on the rest of its crossing. The share of a refresh that reaches the edge in stage 1 now falls smoothly with the error, and the ff lock run holds e(n) at +0.36 ps after the release with the same parameters.
