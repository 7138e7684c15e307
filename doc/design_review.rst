Design review
=============

The plan was reviewed before any design work by reviewers who had only the
requirements and the plan, each working concrete cases by hand. Their findings
(R1 to R14) and the cases of a second reading of the plan (R15 to R19) are
kept here with the fix and the test or run that covers each. "None yet" means
that no test or run covers the case in this tree.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Band coverage counted vctl from 0.2 to 0.5 V, but search decides at vmid
       and tracking keeps vctl in 0.27 to 0.43 V, so ss/105 C/500 MHz ends in
       cal_fail.
     - Serious
     - The codes alone must cover 200 to 250 ps with vctl 0.29 to 0.41 V; the
       line bench reports range with vctl inside 0.27 to 0.43 V.
     - The line bench (``make line``): fmin, fmax and overlap with vctl held
       at 0.27 and 0.43 V, at every corner and both temperature ends
       (``doc/runs.rst``).
   * - R2
     - The integrating trims had no common-mode control, so their sum walked
       with the converters' offsets until a trim railed.
     - Serious
     - The ten trims are steered from one shared tail in ``ptap_convbias``, so
       they sum to zero by construction, and common-mode feedback holds the
       mean integrator voltage (see R15).
     - ``make convarray`` (offsets of one sign: trim sum and mean integrator
       held, line delay moved 1.06 ps against a 1 ps bar, see
       ``doc/runs.rst``); the loop bench prints each trim's distance to its
       rail.
   * - R3
     - False lock as an exact tap pattern flagged a true lock.
     - Serious
     - False lock is one cyclic run of ones with boundary taps as either value,
       written into ``doc/controller.rst``.
     - None yet. The controller is not built.
   * - R4
     - The edge pulse width ignored the band code, so duty spanned 24% to over
       100% and pulses merged.
     - Serious
     - ``ptap_edge`` times its pulse with a half-scale replica of the next
       stage, switched by that stage's latched code.
     - ``make edges`` at code 0 and code 63 (``doc/runs.rst``).
   * - R5
     - The bandwidth claim left out the capacitor spread and the sampled loop.
     - Serious
     - K at or under 0.25 at every corner with C at cscale 0.85. The pump
       current is mirrored from the line's bias so Icp K_DL stays flat.
     - Partly: the loop bench prints the fitted K at the corner. The model
       bench with the sampled-loop bandwidth is not built.
   * - R6
     - The transistor loop run was over time and unsettled.
     - Serious
     - Two-run form: settling on the behavioural line fitted at the corner,
       then 12 transistor cycles from lock with a 10 ps step, the static error
       from a fit of e(n) = d + A (1 - K)^n after the step cycle.
     - ``tests/test_measure.py`` (decaying sawtooth, step cycle left out); the
       loop bench logs e(n) and its CPU time.
   * - R7
     - A charging source of its own in each converter leaves T dI/I of error.
     - Serious
     - One charging source in ``ptap_convbias`` is steered to each converter's
       capacitor in turn.
     - Built; one fixed-seed case at tt leaves 0.82 ps rms (``make
       convarray``). The mismatch bench at ss leaves 3.76 ps rms for seed
       alder after 48 cycles, because the converters keep about a tenth of
       the stage mismatch (``doc/failures/mismatch-residual-at-ss.md``). Open.
   * - R8
     - The mismatch bench set vctl before the trims moved.
     - Serious
     - Correct vctl once after trimming and print the wrap-interval error.
     - The mismatch bench prints the error after its one correction (alder
       56.65 ps before, 2.04 ps after, in a run of the bench script at ss).
   * - R9
     - Band bits changing mid-edge kick the stage.
     - Minor
     - Each stage latches its code only while its input and output are both
       high and ``load`` is high.
     - The line bench's carry cycles (code 31 to 32 and back through
       ``load``, strobed just after the reference edge, inside the latch
       window and after it): no cycle off by more than the one-code step.
   * - R10
     - The controller's clock stops with the reference.
     - Minor
     - No design change; the datasheet must state it.
     - None yet.
   * - R11
     - The loop run left out the samplers, divider and comparators.
     - Minor
     - ``ptap_sample`` and ``ptap_refdiv`` are instantiated in ``ptap_top``.
     - The loop bench deck (``build/signoff/ptap/spec/loop/*/transistor.sp``).
   * - R12
     - The jitter budget used single-draw peak factors.
     - Minor
     - Budget restated at 4 sigma, 10.2 ps of 14 ps.
     - The mismatch bench: seed alder reads 14.46 ps at ss, the other four
       seeds were not run in correction mode. Open.
   * - R13
     - A 5 to 10 ps LSB did not fit a 3.5 delay ratio.
     - Minor
     - 64 codes a stage, with the small band capacitors redrawn so that the
       bits weigh in binary (``doc/failures/stage-band-weights.md``).
     - The line bench: at most 7.45 ps where a stage sits at 200 to 250 ps.
       Over the whole 0.27 to 0.43 V grid the largest step is 14.05 ps (ss,
       -40 C, 0.27 V, near 560 ps a stage). Open.
   * - R14
     - Ten mismatch runs on four workers take three rounds.
     - Minor
     - Five workers.
     - The mismatch bench runs up to ten workers, but a correction worker
       takes about 54 CPU minutes at ss and the whole bench about 4.5 CPU
       hours against the planned 85 minutes. Open.
   * - R15
     - The shared tail fixes the sum of the trim currents, not the integrator
       voltages. Their mean integrates the mean converter offset and drifts to
       a rail within about 1.6 us, and a short mismatch run does not see it.
     - Serious
     - Common-mode feedback in ``ptap_convbias`` holds the mean of the ten
       integrator nodes at mid-scale. The long model runs must include
       converter offsets (``doc/model.rst``).
     - ``make convarray`` with offsets of one sign (mean integrator 0.3271 V
       to 0.3255 V over 30 cycles). The model part is pending.
   * - R16
     - At the slow corner a very slow line swallows a 40% duty reference, so
       band search reads it as too fast and ends in cal_fail.
     - Serious
     - ``ptap_stage`` takes both output edges from slow falls of its two
       starved halves, so it passes the duty cycle on. Band search is written
       to step upward in eights (``doc/controller.rst``).
     - ``make pulses`` (ss, codes 32 and 63, 40% and 60% duty). The search is
       pending with the controller.
   * - R17
     - A stage can capture a half-changed code during drift tracking.
     - Serious
     - ``load`` strobe: each stage latches all six bits together on its own
       quiet phase only while ``load`` is high; the controller raises it a
       cycle after a change (``doc/controller.rst``).
     - The line bench's carry cycles (R9). The controller's strobe sequence is
       pending.
   * - R18
     - After a reference pause the loop can lock to two periods, and nothing
       restarts it.
     - Serious
     - False lock or loss of lock disarms the detector and reruns start-up
       (``doc/controller.rst``).
     - None yet. The controller is not built.
   * - R19
     - The phase-step comparison passes a model whose K is twice the
       transistors'.
     - Serious
     - The fit leaves out the step cycle (the loop bench starts two cycles after it), and the model error is taken
       against the transistors' correction (``doc/model.rst``).
     - ``tests/test_measure.py`` (fit from the cycle after the step). The
       model comparison is pending.
