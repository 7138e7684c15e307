CI runs
=======

CI runs ``.ci/run`` on a clean clone of one commit with an empty HOME, and
``signoff`` runs its benches eight at a time. Each entry gives the wall time,
the verdict and each bench's CPU. The figures the benches read in CI are in
each bench's own record, ``benches/NAME/runs.rst``.

A bench's own CPU figure may not count every ngspice run: ``ptap.spice.run_timed``
gives no CPU for a run that fails, so where a bench adds up its runs' CPU a run
repeated at a finer step is counted once. Where an entry gives CI's total CPU,
it is the user and system time that ``time`` reports for the whole of
``.ci/run``.

The model's detector gain and the 1.3 pF loop capacitor
-------------------------------------------------------

``time bash .ci/run`` on a clean clone of c7cf9ce (empty HOME, 8 cores), which
gives the model the detector's charge per ps of lag (``pd_gain``), sizes the
loop capacitor at 1.3 pF and prints the loop gain table. Nothing else ran
beside it.

60.2 minutes of wall time and 251.9 CPU minutes (248.7 user, 3.2 system),
SIGNOFF OPEN with exit 0: spec 25 of 28 items (3096 s), the misses
``jitter_pp``, ``mismatch_correction`` and ``converter_residual`` at ss on
``signoff/pending``, and faults 4 of 4 (505 s). ``model_agreement`` read 7.27,
18.34 and 10.81% at tt, ss and ff. Every row read as the ``signoff sim`` runs
of the loop, mismatch and noise benches on f34d022 and of the model bench on
cae960f to the printed digit (``benches/loop/runs.rst``,
``benches/model/runs.rst``). The loop gain table printed after signoff:

.. list-table::
   :header-rows: 1

   * - Corner
     - model
     - transistors
     - settling run
     - calibration
     - model off transistors
   * - tt
     - 0.1005
     - 0.1083
     - 0.0910
     - 0.0917
     - -7.3%
   * - ss
     - 0.0524
     - 0.0641
     - 0.0620
     - 0.0531
     - -18.3%
   * - ff
     - 0.1613
     - 0.1808
     - 0.1587
     - 0.1436
     - -10.8%

The CPU of each bench, as it printed it (the faults from their own bench
logs):

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU (s)
   * - loop, tt, ss, ff
     - 2199, 2516, 3169 (transistor run 938, 886, 1731; settling run 521,
       933, 584; calibration 286, 265, 300; model 195, 223, 234; sampler
       window 62, 51, 85)
   * - mismatch, ss, seed hazel
     - 1556
   * - noise, tt, ss, ff
     - 349, 330, 353
   * - model, tt, ss, ff
     - 304, 281, 284
   * - line, tt, ss, ff at -40 and 105 C
     - 88, 93, 102, 96, 89, 79
   * - flow, logic
     - 473, 47
   * - faults: band bits (line), pump mirror (model), SDC period (flow),
       false lock (logic)
     - 839, 998, 752, 58

Every bench and fault took 5 to 22% less CPU than in the CI of 34bb5c1,
though the settling runs at tt and ss now run 66 and 114 cycles where they
ran 61 and 105 at 1.2 pF. The decks of the noise, line, flow and logic benches did not
change, so most of the fall is the machine's speed on the day.

The sampler's window with model_agreement on the pending list
-------------------------------------------------------------

``time bash .ci/run`` on a clean clone of 34bb5c1 (empty HOME, 8 cores), the
tree of e807636 with records, docs and pending rows only. Nothing else ran
beside it.

68.2 minutes of wall time and 293.3 CPU minutes (290.3 user, 2.9 system),
SIGNOFF OPEN with exit 0: spec 24 of 28 items (3461 s), the misses
``jitter_pp``, ``mismatch_correction``, ``converter_residual`` and
``model_agreement`` (23.47% at ss) all on ``signoff/pending``, and faults 4 of
4 (620 s). Every row read as in the CI of e807636 to the printed digit.

The sampler's window, alone on the machine
-----------------------------------------

``time bash .ci/run`` on a clean clone of e807636 (empty HOME, 8 cores), which
gives the sampler low-threshold inputs, reads its flags and window in the loop
bench and fits the model's window. Nothing else ran beside it.

66.4 minutes of wall time and 280.8 CPU minutes (278.0 user, 2.8 system),
SIGNOFF FAIL with exit 1: spec 24 of 28 items (3379 s), with
``model_agreement`` at ss (23.47%) missed and not on the pending list, besides
the three misses already there, and faults 4 of 4 (591 s). The new rows
``window_flags`` (0 at every corner) and ``window_margin`` (17.83, 23.53 and
11.50 ps) are met. ``model_agreement`` at ss is now on the pending list.

Every bench took 40 to 55% more CPU than in the CI of 6a70ccd, on decks that
the change did not touch as well (noise, line, mismatch, flow), so the machine
ran slower that day. The sampler window's own runs are 56 to 80 s in each loop
bench and 71 to 74 s in each model bench and in each pump-mirror fault run.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU (s)
   * - loop, tt, ss, ff
     - 2391, 2710, 3443 (transistor run 975, 950, 1839; settling run 566,
       949, 632; calibration 315, 302, 341; model 240, 263, 271; sampler
       window 64, 56, 80)
   * - mismatch, ss, seed hazel
     - 1738
   * - noise, tt, ss, ff
     - 391, 370, 391
   * - model, tt, ss, ff
     - 349, 341, 338
   * - line, tt, ss, ff at -40 and 105 C
     - 109, 111, 128, 116, 108, 101
   * - flow, logic
     - 593, 60
   * - faults: band bits (line), pump mirror (model), SDC period (flow),
       false lock (logic)
     - 894, 1076, 962, 61

The converters' residual row, alone on the machine
--------------------------------------------------

``time bash .ci/run`` on a clean clone of 6a70ccd (empty HOME, 8 cores), the
tree of 8ab1828 with records, failure notes and pending reasons only. Nothing
else ran beside it.

39.0 minutes of wall time and 181.2 CPU minutes (178.8 user, 2.4 system),
SIGNOFF OPEN with exit 0: spec 23 of 26 items (1912 s), the misses
``jitter_pp`` (19.400 ps), ``mismatch_correction`` (3.143 ps) and
``converter_residual`` (4.973 ps rms) at ss on ``signoff/pending``, and faults
4 of 4 (422 s). Every row read as in the CI of 8ab1828 to the printed digit.
The CPU of each bench, as it printed it:

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU (s)
   * - loop, tt, ss, ff
     - 1566, 1859, 1966 (transistor run 641, 627, 1163; settling run 403,
       660, 264; calibration 206, 202, 214; model 164, 177, 167)
   * - mismatch, ss, seed hazel
     - 1213
   * - noise, tt, ss, ff
     - 255, 245, 259
   * - model, tt, ss, ff
     - 173, 188, 210
   * - line, tt, ss, ff at -40 and 105 C
     - 75, 73, 85, 76, 72, 70
   * - flow, logic
     - 461, 43
   * - faults: band bits (line), pump mirror (model), SDC period (flow),
       false lock (logic)
     - 614, 596, 683, 52

The converters' residual row, with other runs beside CI
-------------------------------------------------------

``time bash .ci/run`` on a clean clone of 8ab1828 (empty HOME, 8 cores), which
adds the ``converter_residual`` row and a finite-value check on the mismatch
bench's seed picks to ff75d5a. Up to four other ngspice runs (a mismatch run
and converter array runs on another tree) shared the machine for most of it,
so the machine carried up to twelve runs on eight cores.

54.8 minutes of wall time and 231.5 CPU minutes (228.8 user, 2.7 system),
SIGNOFF OPEN with exit 0: spec 23 of 26 items (2780 s), the misses
``jitter_pp`` (19.400 ps), ``mismatch_correction`` (3.143 ps) and
``converter_residual`` (4.973 ps rms) at ss on ``signoff/pending``, and faults
4 of 4 (496 s). Every other row read as in the CI of ff75d5a to the printed
digit. Each bench took 10 to 25% more CPU than on 2d44f90 on the same decks,
so a machine with more runs than cores does raise the CPU, where eight benches
on eight cores did not. The CPU of each bench, as it printed it:

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU (s)
   * - loop, tt, ss, ff
     - 2095, 2366, 2591 (transistor run 824, 731, 1487; settling run 567,
       878, 396; calibration 269, 253, 277; model 223, 238, 223)
   * - mismatch, ss, seed hazel
     - 1614
   * - noise, tt, ss, ff
     - 337, 320, 335
   * - model, tt, ss, ff
     - 238, 266, 261
   * - line, tt, ss, ff at -40 and 105 C
     - 102, 105, 123, 108, 99, 90
   * - flow, logic
     - 595, 52
   * - faults: band bits (line), pump mirror (model), SDC period (flow),
       false lock (logic)
     - 692, 661, 731, 58

Edges bench helpers shared with the mismatch bench
--------------------------------------------------

``time bash .ci/run`` on a clean clone of ff75d5a (empty HOME, 8 cores),
which changes only the edges bench (outside CI) and a failure note against
2d44f90.

46.5 minutes of wall time and 207.2 CPU minutes (204.4 user, 2.8 system),
SIGNOFF OPEN with exit 0: spec 23 of 25 items (2268 s), the misses
``jitter_pp`` (19.400 ps) and ``mismatch_correction`` (3.143 ps) at ss on
``signoff/pending``, and faults 4 of 4 (516 s). The same benches took 11 CPU
minutes more than on 2d44f90 an hour before, the machine's own variation.

The fast process's transistor run at 1 ps from the start
--------------------------------------------------------

``time bash .ci/run`` on a clean clone of 2d44f90 (empty HOME, 8 cores), the
tree of 907e633 with the held bench, the edges bench's drawn and taps forms,
the loop's common-mode print and its ff transistor run at 1 ps from the start.

42.5 minutes of wall time and 196.1 CPU minutes (193.6 user, 2.6 system),
SIGNOFF OPEN with exit 0: spec 23 of 25 items (2083 s), the two failures
``jitter_pp`` (19.400 ps) and ``mismatch_correction`` (3.143 ps) at ss on
``signoff/pending``, and faults 4 of 4 (454 s). Nothing else ran beside it.
Every row read as in the CI of 907e633 to the printed digit. The CPU of each
bench, as it printed it:

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU (s)
   * - loop, tt, ss, ff
     - 1712, 1978, 2148 (transistor run 701, 624, 1248; settling 452, 754,
       316; calibration 229, 215, 233; model 170, 188, 189)
   * - mismatch, seed hazel, both modes
     - 1372
   * - noise, tt, ss, ff
     - 276, 264, 288
   * - model, tt, ss, ff
     - 195, 196, 209
   * - line, tt, ss, ff at -40 and 105 C
     - 74, 78, 94, 82, 74, 71
   * - flow
     - 536
   * - logic
     - 44
   * - faults: line (six points), model (three corners), flow, logic
     - 670, 579, 746, 43

The ff bench no longer spends the stopped 2 ps attempt, and it ends about
eight minutes sooner, which sets the wall time. The other benches' CPU moved
by up to 10% on unchanged decks, as between hours before. This is the best of
the attempts at 150 CPU minutes recorded below.

tap10_n's dummy stage input
---------------------------

``bash .ci/run`` on a clean clone of 965e8e8, the commit that put a dummy
stage input on tap10_n, with the edges bench's drawn and taps forms and the
held bench.

The spec part ended FAIL after 2496 s, 22 of 25 items: ``ref_spur`` read
-33.12 dBc at ss against -35, besides the two listed misses (``jitter_pp``
19.393 ps, ``mismatch_correction`` 3.150 ps). The run was stopped in its
faults, so it gives no total CPU and no faults figure. The dummy was taken
back (``doc/failures/line-tap10-n-light.md``).

.. list-table::
   :header-rows: 1

   * - Loop figure
     - tt
     - ss
     - ff (2 ps, ran through)
   * - spur (dBc)
     - -46.47
     - -33.12
     - -49.48
   * - static error d (ps)
     - -1.665
     - -4.023
     - +3.641
   * - K off the settling run's (%), residual (ps)
     - +11.0, 0.033
     - -16.5, 0.024
     - -3.2, 0.096
   * - model's error (%)
     - 6.5
     - 7.8
     - 7.8
   * - first correction's excess (%)
     - 20.3
     - 14.8
     - 6.4
   * - integrators' mean move (mV a cycle)
     - +0.042
     - +0.060
     - +0.809
   * - bench CPU (s)
     - 1952
     - 2207
     - 1820

With the dummy the ff transistor run no longer stopped at 2 ps and ran
through in 885 CPU s. Its figures sit where the 2 ps run with fine steps
around its stop put them on the tree before (``loop-step-size``), so the
bench now runs ff at 1 ps from the start.

Held state at 2 ps and KLU on the settling and mismatch decks
-------------------------------------------------------------

``time bash .ci/run`` on a clean clone of 907e633 (empty HOME, 8 cores).

48.9 minutes of wall time and 202.0 CPU minutes (199.6 user, 2.4 system),
SIGNOFF OPEN with exit 0: spec 23 of 25 items (2465 s), the two failures
``jitter_pp`` (19.400 ps) and ``mismatch_correction`` (3.143 ps) at ss on
``signoff/pending``, and faults 4 of 4 (458 s). From its sixth minute on,
three other workers ran up to one ngspice run each beside it. The CPU of each
bench, as it printed it:

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU (s)
   * - loop, tt, ss, ff
     - 1779, 2064, 2290 (transistor run 702, 652, 1290 with the ff 1 ps
       rerun; settling 465, 752, 308; calibration 244, 234, 251; model 186,
       204, 202; held states 94, 97, 92)
   * - mismatch, seed hazel, both modes
     - 1384
   * - noise, tt, ss, ff
     - 300, 287, 304
   * - model, tt, ss, ff
     - 224, 226, 226
   * - line, tt, ss, ff at -40 and 105 C
     - 87, 88, 99, 92, 85, 83
   * - flow
     - 486
   * - logic
     - 51
   * - faults: line (six points), model (three corners), flow, logic
     - 621, 590, 661, 45

Every row read as in the CI of ce38dd0 within its last digits but two at tt,
K off the settling run's (13.1% against 11.0%) and the model's error (8.3%
against 6.5%), which follow the transistor run's drift before the step
(``benches/loop/runs.rst``).

Of the 24 minutes saved against ce38dd0, about 8 come from the changes (the
held states about 270 CPU s, the mismatch deck's KLU about 9% of its runs, the
settling run's about 6%). The rest is the machine: the loop's transistor runs,
whose decks did not change, took 8 to 15% less CPU than in the CI of ce38dd0,
and the flow bench 486 against 509 s. The CPU of one deck moves by up to 10%
between hours on this machine (the settling run at tt took 464 s in that CI and
504 s alone two hours later).

The load of eight benches does not raise a run's CPU. Eight copies of the
loop bench's code 0 calibration run at tt, started together beside one other
job, took 32.6 to 37.5 s of user time each, against 35.4 s for the same run
alone. The entry below put a 25 to 35% rise on that load, but its pairs were
run hours apart, and the machine's speed moves as much between hours.

Where the CPU floor lies
^^^^^^^^^^^^^^^^^^^^^^^^

Three attempts at 150 CPU minutes are recorded: the calibration stop of
4525843 (failed in CI and taken back), the cuts of ce38dd0 (226.3 minutes) and
these of 907e633 (202.0 minutes). What is left is work that every row,
corner, seed and fault needs at the step its own accuracy check allows:

- the loop's transistor runs, 21 reference cycles of the whole IP at 2 ps, and
  at 1 ps at ff, where the 2 ps run stops on the late sampler's latch and reads
  other figures (``loop-step-size``), 2644 s;
- the loop's settling runs, 40 to 104 cycles with every time point at the
  2 ps maximum, 1525 s;
- the model's block fits and builds in the loop and model benches at three
  corners, 1268 s;
- the faults, which rerun their benches in full (the pump fault the model
  bench at three corners), 1917 s.

These alone are about 123 CPU minutes. The mismatch, noise, line and flow
benches, the loop's calibration and held states and the logic add about 79
more, so 150 minutes is out of reach without dropping a row, corner, seed or
fault, or coarsening a step past its check. A machine of two cores would
take about 101 minutes for this CI (the CPU over two) and somewhat more where
the packing of benches leaves a core idle. The loop at ff, 38 CPU minutes, fits
inside that when it starts in the first hour. That is under the 120 minutes
after which a landing is refused, with little margin.

Cuts of the fit, noise, line, mismatch and loop benches
-------------------------------------------------------

``time bash .ci/run`` on a clean clone of ce38dd0 (empty HOME, 8 cores).

49.8 minutes of wall time and 226.3 CPU minutes (223.5 user, 2.9 system),
SIGNOFF OPEN with exit 0: spec 23 of 25 items (2472 s), the two failures
``jitter_pp`` (19.397 ps) and ``mismatch_correction`` (3.143 ps) at ss on
``signoff/pending``, and faults 4 of 4 (505 s). The CPU of each bench, as it
printed it:

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU (s)
   * - loop, tt, ss, ff
     - 1977, 2324, 2581 (transistor run 759, 764, 1429 with the ff 1 ps
       rerun; settling 464, 765, 322; calibration 286, 267, 274; model 208,
       223, 238); wall 1822, 2144, 2362
   * - mismatch, seed hazel, both modes
     - 1575
   * - noise, tt, ss, ff
     - 326, 312, 325
   * - model, tt, ss, ff
     - 242, 223, 231
   * - line, tt, ss, ff at -40 and 105 C
     - 87, 91, 99, 96, 81, 83
   * - flow
     - 509
   * - logic
     - 47

The benches' sum is 11208 CPU s, and the faults about 1800 more. Against the
CI of 0693b5f the mismatch bench fell from 1913 to 1575 s and the line points
from about 620 to 537 s, the noise bench stayed near 960 s, and the loop rose
from 6759 to 6882 s, with its calibration and held states as before and its
transistor runs 60 to 110 s each longer on the loaded machine. Every row read
as in that CI within its wiggle, or as its bench's record explains (the
mismatch jitter 19.397 against 19.198 ps, the model rows), but three loop
figures at tt: K off the
settling run's 11.0% against 13.2%, the model's error 6.5% against 8.6%, and
the drift before the step +0.077 against +0.084 ps a cycle. The settling
run's K (0.0962) and the static error (-1.693 ps) are unchanged, so the
transistor run starts from a slightly different state since the behavioural
line is fitted on its second edge and its fit stops within 0.01 ps, and the K
fitted on the corrections moves with that drift (R36).

Calibration stopped at its start-up level
-----------------------------------------

``time bash .ci/run`` on a clean clone of 4525843, the commit with the cuts of
the fit, noise, line, mismatch and loop benches.

48.6 minutes of wall time and 167 CPU minutes (164.5 user, 2.5 system),
SIGNOFF FAIL with exit 2: the loop bench at tt and ss stopped in its
calibration (``doc/failures/loop-calibration-stop-early.md``), so eight loop
rows gave no figure there and those two runs took little CPU. Every other row
read as on ``signoff/pending`` or met, and faults 4 of 4 passed (437 s). The
CPU of each bench, as it printed it:

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU (s)
   * - loop, ff
     - 2609 (calibration 205, settling 353, transistor 1490 with its 1 ps
       rerun, model 212)
   * - mismatch, seed hazel, both modes
     - 1685
   * - noise, tt, ss, ff
     - 346, 339, 345
   * - model, tt, ss, ff
     - 212, 238, 241
   * - line, tt, ss, ff at -40 and 105 C
     - 100, 96, 111, 103, 90, 84
   * - flow
     - 513
   * - logic
     - 51

The same benches read less CPU when the machine is quiet: the line point at tt
and -40 C took 65 s and the noise bench at tt 262 s beside one other run, and
the loop at ff read 2609 s here against 2517 s in the CI of 0693b5f, where it
had no cut. Eight benches at once, with the loop and the fits running two
ngspice each, put the load at 13 on 8 cores in the first 15 minutes, so much of
what the cuts saved was lost to the machine's contention.

Landed tree with the crossings and the flow
-------------------------------------------

``time bash .ci/run`` on a clean clone of 0693b5f, the landed tree after the
crossings, the flow and the datasheet.

48.7 minutes of wall time and 226 CPU minutes (user and system), SIGNOFF OPEN,
spec 23 of 25, faults 4 of 4. A machine of two cores would need at least 113
minutes for it.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU (s)
   * - loop, tt, ss, ff
     - 1987, 2255, 2517 (transistor run 702, 691, 1320, the ff one again at
       1 ps after ngspice stopped on its 2 ps step; calibration about 260;
       the two held states about 170; the model's block fits, build and step
       about 300)
   * - mismatch, seed hazel, both modes
     - 1913 (correction 1283)
   * - noise, three corners
     - about 950
   * - model, three corners
     - about 800
   * - line, six points
     - about 620
   * - faults, four patched copies
     - 444 s of wall

The flow bench, run alone on the same tree (``signoff sim signoff/ptap.toml
flow``), took 590 CPU s and 384 s of wall time, 360 CPU s of it in the detailed
router; the logic bench took 57 CPU s. The flow and logic faults rerun them.

Crossings and datasheet
-----------------------

``.ci/run`` on a clean clone of 33c9049, recorded in 1dc8096.

About 39 minutes, SIGNOFF OPEN with exit 0: spec 23 of 25 items passed, and
the two failures (``jitter_pp`` 19.20 ps and ``mismatch_correction`` 3.14 ps
at ss) were on ``signoff/pending``. Faults 4 of 4 passed (363 s).
``model_agreement`` read 8.6, 12.8 and 16.3% at tt, ss and ff, and the three
flow rows were met.

Detector 10 on stage 10's node
------------------------------

``.ci/run`` on a clean clone of 8cd121a, the commit that moved detector 10
onto stage 10's diode node.

43.6 minutes (2614 s), SIGNOFF OPEN with exit 0. Every row that failed was on
``signoff/pending`` (``model_agreement`` at ss, ``jitter_pp``,
``mismatch_correction`` and the three flow rows), faults 3 of 3. The
specification's benches took 2288 s of wall time, set by the loop at ff (2185
s, its transistor run again at 1 ps after ngspice stopped on its step at 2 ps)
and at ss (2009 s), and the faults 317 s. The run before it, of the commit that
first printed the step rows from the best single exponential, took 38.3
minutes and ended SIGNOFF OPEN too. The run before that, on the commit that
repaired the converters, ended SIGNOFF FAIL (37.9 minutes), on
``mismatch_correction`` before it was put on ``signoff/pending`` and on the
three step rows, which printed no figure while the corrections gave no single
decay. The run on record for the commit after it (42.8 minutes, exit 2) also
failed the pending row of the stretch row ``fallback_ratio``, which has none
now because a missed stretch row does not fail.

Controller and model
--------------------

``.ci/run`` on 0baab6b, recorded in 9a92d74 on 2026-12-22.

``.ci/run`` on a clean clone of 0baab6b, the commit that added the controller,
the model and their benches (empty HOME, 8 cores): 33.2 minutes (1989 s),
SIGNOFF OPEN with exit 0, faults 3 of 3. Every bench used about 45% of the CPU
of the run before on the same work, with the same figures (loop at ss 1831 CPU
s against 3910), so the machine is about twice as fast and the times below are
not comparable with this one.

Record of the CPU cut
---------------------

``.ci/run`` on 5f12e6a, recorded in 707c424 on 2026-12-22.

The same CI on 5f12e6a, the commit that records the CPU-cut run, took 62.0
minutes (3717 s) and read the same figures. The line points took 713 to 1028
CPU seconds, the noise bench 555 to 587 s and the mismatch bench 2715 s of wall
time.

CPU cut of the line, noise and mismatch benches
-----------------------------------------------

``.ci/run`` on c206e10, recorded in 5f12e6a on 2026-12-22.

``.ci/run`` on a clean clone of c206e10, the commit that cut the line, noise
and mismatch benches' CPU, with an empty HOME, on 8 cores: 61.7 minutes (3702
s), SIGNOFF OPEN with exit 0.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU a run (s)
     - Wall a run (s)
   * - loop
     - tt, ss, ff
     - 3253, 3798, 3198
     - 3132, 3672, 2983
   * - line, CI form, one worker
     - tt, ss, ff at -40 and 105 C
     - 947, 779, 963, 724, 941, 629
     -
   * - noise
     - tt, ss, ff
     - 538, 487, 539
     -
   * - mismatch, seed alder, two workers
     - ss
     - 3335 (correction 2553, fallback 408)
     - 2820

The line points took about 14 minutes of wall time beside the loop at tt and
ss, and the loop at ff and the mismatch bench started as they ended. Every
figure at tt and ss read as in the period-step CI runs within a few
thousandths. At ff the transistor run's record rings, and with KLU in the
whole-IP decks its fit residual read 0.658 ps (0.601 ps on Sparse 1.3), K
-15.4% off the settling run's (-14.7%) and the spur -31.02 dBc (-31.04 dBc).

Period step, second run
-----------------------

``.ci/run`` on the commit after d3671a8, recorded in be092a5 on 2026-12-21.

The same CI as on d3671a8, on the commit after it, which changes no deck and no
figure, took 74.8 minutes (4489 s) and read every figure of the d3671a8 run
unchanged. Every bench took 12 to 20% more CPU (loop 3707, 4124 and 3520 s;
line 947 to 1428 s; noise 763 to 795 s; mismatch 3949 s and 3379 s wall), so
the machine, not the tree, moved the time.

Period step
-----------

``.ci/run`` on d3671a8, recorded in 308192a on 2026-12-21.

``.ci/run`` on a clean clone of d3671a8, the commit that brought the period
step, with an empty HOME, on 8 cores: 66.4 minutes (3986 s), SIGNOFF OPEN.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU a run (s)
     - Wall a run (s)
   * - loop
     - tt, ss, ff
     - 3294, 3667, 3158
     - 3153, 3534, 2936
   * - line, CI form, one worker
     - tt, ss, ff at -40 and 105 C
     - 1210, 1005, 1055, 818, 1229, 820
     -
   * - noise
     - tt, ss, ff
     - 666, 641, 637
     -
   * - mismatch, seed alder, two workers
     - ss
     - 3567 (correction 2793, fallback 435)
     - 3063

signoff starts the benches in the order of the rows, eight at a time. The six
line points and the loop at tt and ss start first, and the loop at ff, the
mismatch bench and the noise bench as line points end, so the mismatch bench
starts about 15 minutes in. It and the loop at ss set the wall time.
