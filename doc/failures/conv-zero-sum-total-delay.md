# A zero-sum trim move still reaches the line's total delay

Cause: in the converter array with vctl held (stage-step case, tt, present netlists), each stage step of about 6.6 ps moved the line's total delay by +0.57 to +0.78 ps over the next eight cycles, about a tenth of the correction. The moves do not come from the nine other converters sharing the answer. With vctl held the reference fixes tap0, so the total's shortfall after each step shows up as the wrap gap in converter 1's interval, and converter 1 takes it into stage 1. In the stage-5 window trim 5 fell by 0.54 uA and trim 1 rose by 0.51 uA, with the other eight within 0.05 uA. Stage 5 came back by 6.75 ps and stage 1 went 6.1 ps faster, so the exchange left +0.6 ps in the total. Two parts make it up:

- The trim sum falls slowly through the whole run (32.53 to 32.35 uA, about 0.004 uA a row whether a step is running or not), as the common-mode loop settles with the trims spreading. At about 12 ps/uA a stage that alone is +0.05 ps a row, or about +0.35 ps over a window.
- The stages' delay goes as 1/I, so their delay per uA goes as 1/I^2. Stage 1 carries the current of the earlier gaps, and its delay per uA was 12.0 ps against 12.5 ps for stage 5, which is worth about +0.25 ps.

Stage 10 taking a refresh in the middle of its transition does not show. The total moves smoothly from row to row, with no one-row step at the refresh rows within 0.05 ps. In the closed loop after a period step of 10 ps, converter 1 moves stage 1 by about 4 ps in its first acting cycle at tt. A tenth of that is 0.4 ps, which is the size of the excess first correction seen there (1.74 ps against about 1.2 ps).

On the changed netlists (PTAT reference, long input device, Cint 0.52 pF) with 10 ps steps at tt, the same exchange gave +1.2 to +2.3 ps a window. Trim 1 rose by 0.79 uA against trim 5's 0.76 uA, at 11.1 against 11.9 ps/uA. The trim sum part was about 0.4 ps, and the rest is the 1/I^2 part, which grows with the step. At ff the integrators' common mode climbed from 0.36 to 0.383 V over the whole run, the trim sum fell from 37.3 to 35.5 uA, and the total moved by +3 to +4.4 ps a window. A trim tail of 14 fins at l=84n was tried first. The unit transient blamed it for a falling trim sum at ff, but the array drifted the same way after the tail went back to 8 fins at l=42n, so the cause at ff is not isolated. The suspect is the pair's tail sink near triode at -40 C, where the long rvt input device lowers the common source, so that the ramps' absolute level (the line's delay, free with vctl held) reaches the integrators' common mode.

Fix: none yet. The nonlinear part is set by how much current stage 1 carries. It goes away only if the trims are injected where the stage's delay is linear in the trim, or if the share that stage 1 takes is kept small (the loop, not converter 1, holding the wrap gap). The trim-sum part needs a stiffer common-mode loop or a trim tail with more output resistance and enough headroom at ff.
