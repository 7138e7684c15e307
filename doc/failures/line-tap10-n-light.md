# Stage 10's latch switches early on a light tap10_n, and a dummy input worsened the spur

Cause: every tap_k_n except tap10_n drives the next stage's n-side input (the gates of Npre_n and Nin_n). tap10_n drives only converter 1's NOR and detector 10's balance inverter, so stage 10's latch pulls it down into a lighter load and its p-to-n delay comes out short. Converter 1 opens its window on tap10_n, so it reads the wrap interval differently from the others.

The taps form of the edges bench (`PTAP_EDGES_FORM=taps`, stages 1 to 10 with their detectors and tap10 loaded as in `ptap_line`, code 0, vctl 0.35 V, on the netlists of 907e633) read, from the schematic:

| Corner | stages 2 to 9 (ps) | stage 10 (ps) | stage 10 minus the others (ps) |
|---|---|---|---|
| tt | 12.70 | 10.14 | -2.56 |
| ss | 16.12 | 12.84 | -3.28 |
| ff | 10.11 | 8.04 | -2.07 |

Tried: a dummy stage input on tap10_n in `ptap_line` (Npre 2 fins and Nin 3 fins as in the stage, into a 2 fF node as Cfix_n), commit d59ea41. The same form then read stage 10 against the others at -0.17 ps (tt), -0.29 ps (ss) and -0.05 ps (ff), and the held bench at tt read converter 1's opening 0.55 ps after the others' mean (2.44 ps before them without it). But CI of 965e8e8 failed on it: the loop bench's reference spur at nominal matching went from -50.4, -36.4 and -56.6 dBc (CI of 907e633) to -46.5, -33.1 and -49.5 dBc at tt, ss and ff, and ss missed ref_spur's -35 dBc. The ff figure came from a 2 ps run, which the dummy let run through, so its share of the step is not separated. The static error moved by under 0.06 ps at tt and ss, and the mismatch bench's jitter on hazel by 0.007 ps.

Fix: none yet. The dummy was taken back (the revert of d59ea41). Why a balanced stage 10 raises the spur was not traced. The spur measures the periodic pattern of clk_out's edges over two cycles in lock, so the wrap interval that converter 1 sets, detector 10's path and the phase detector's tap10_p load are the places to look, with the tap intervals of the loop record saved.
