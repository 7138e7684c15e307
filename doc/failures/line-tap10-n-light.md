# Stage 10's latch switches early on a light tap10_n, and a dummy input worsened the spur

Cause: every tap_k_n except tap10_n drives the next stage's n-side input (the gates of Npre_n and Nin_n). tap10_n drives only converter 1's NOR and detector 10's balance inverter, so stage 10's latch pulls it down into a lighter load and its p-to-n delay comes out short. Converter 1 opens its window on tap10_n, so it reads the wrap interval differently from the others.

The taps form of the edges bench (`PTAP_EDGES_FORM=taps`, stages 1 to 10 with their detectors and tap10 loaded as in `ptap_line`, code 0, vctl 0.35 V, on the netlists of 907e633) read, from the schematic:

| Corner | stages 2 to 9 (ps) | stage 10 (ps) | stage 10 minus the others (ps) |
|---|---|---|---|
| tt | 12.70 | 10.14 | -2.56 |
| ss | 16.12 | 12.84 | -3.28 |
| ff | 10.11 | 8.04 | -2.07 |

Tried: a dummy stage input on tap10_n in `ptap_line` (Npre 2 fins and Nin 3 fins as in the stage, into a 2 fF node as Cfix_n), commit d59ea41. The same form then read stage 10 against the others at -0.17 ps (tt), -0.29 ps (ss) and -0.05 ps (ff), and the held bench at tt read converter 1's opening 0.55 ps after the others' mean (2.44 ps before them without it). But CI of 965e8e8 failed on it: the loop bench's reference spur at nominal matching went from -50.4, -36.4 and -56.6 dBc (CI of 907e633) to -46.5, -33.1 and -49.5 dBc at tt, ss and ff, and ss missed ref_spur's -35 dBc. The ff figure came from a 2 ps run, which the dummy let run through, so its share of the step is not separated. The static error moved by under 0.06 ps at tt and ss, and the mismatch bench's jitter on hazel by 0.007 ps.

The dummy was taken back (the revert of d59ea41).

We tried the same dummy again on the ramp level loop converters (247929e), at ss only, and traced the loop bench's transistor records with every tap, every converter window and the detector outputs written out. The records without the dummy reproduce that tree's rows to the printed digit, so the extra vectors do not move the run. Schematic.

| ss, 247929e | without dummy | with dummy |
|---|---|---|
| held bench, converter 1 opening against the others' mean (ps) | -3.00 | +0.37 |
| loop record, tap10_n fall after tap10_p rise (ps), taps 1 to 9 at 21.4 to 21.5 | 19.43 | 22.57 |
| loop record, converter 1 opening after tap10_p, others 37.2 to 37.4 (ps) | 35.08 | 38.58 |
| loop bench, ref_spur (dBc) | -32.85 | -32.48 |
| loop bench, static error (ps) | 4.534 | 4.531 |

On these converters the dummy overshoots by about 1 ps, and the held bench misses the 0.2 ps bar the other way. The spur hardly moves, because converter 1 is not what sets it. The wrap interval is within 0.3 ps of the mean over cycles 10 and 11 in both records. The pattern is stage 10's interval (tap9_p to tap10_p), which comes out long with every trim equal (`loop-stage10-tap10p-load.md`). The earlier rise on the old converters was not traced further.

Fix: none yet. The dummy stays out of `ptap_line` until the held bench meets its bar with it at tt, ss and ff. Scaling from the two held runs, a dummy of about 0.9 times this gate area would open converter 1 within 0.2 ps at ss (an estimate, not run), and the spur would not come down with it.
