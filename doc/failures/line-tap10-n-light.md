# Stage 10's latch switched early on a light tap10_n

Cause: every tap_k_n except tap10_n drives the next stage's n-side input (the gates of Npre_n and Nin_n). tap10_n drove only converter 1's NOR and detector 10's balance inverter, so stage 10's latch pulled it down into a lighter load and its p-to-n delay came out short. Converter 1 opens its window on tap10_n, so it read the wrap interval long.

The taps form of the edges bench (`PTAP_EDGES_FORM=taps`, stages 1 to 10 with their detectors and tap10 loaded as in `ptap_line`, code 0, vctl 0.35 V, on b6cc366) read, from the schematic:

| Corner | stages 2 to 9 (ps) | stage 10 (ps) | stage 10 minus the others (ps) |
|---|---|---|---|
| tt | 12.70 | 10.14 | -2.56 |
| ss | 16.12 | 12.84 | -3.28 |
| ff | 10.11 | 8.04 | -2.07 |

Fix: `ptap_line` puts a dummy stage input on tap10_n (`ptap_line_input`: Npre and Nin as in the stage, into a 2 fF node as Cfix_n). On a8cf38c the same form reads stage 10 against the others at -0.17 ps (tt), -0.29 ps (ss) and -0.05 ps (ff). The rest was not traced. In this deck tap10_p drives detector 10 alone, while every other tap_p also drives a stage's p-side input, which is a likely part of it. In the IP tap10_p carries the converter bias and the phase detector instead. Code 63 was not run in this form.

With the wider edge detectors of bfaba07 the same form reads -0.25 ps (tt), -0.38 ps (ss) and -0.16 ps (ff), against p-to-n delays of 23.92, 31.53 and 18.67 ps for stages 2 to 9. The ss figure is outside the 0.3 ps aimed for.
