Design review
=============

The plan was reviewed before any design work by reviewers who had only the
requirements and the plan, each working concrete cases by hand. Their findings
(R1 to R14), the cases of a second reading of the plan (R15 to R19) and the
findings of the review of the first closed loop (R20 to R27), of the
corner work (R28 to R35), of the period-step work (R36, R37) and of the
converter loop (R38 to R44) are kept
here with the fix and the test or run that covers each. "None yet" means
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
       (``benches/line/runs.rst``).
   * - R2
     - The integrating trims had no common-mode control, so their sum walked
       with the converters' offsets until a trim railed.
     - Serious
     - The ten trims are steered from one shared tail in ``ptap_convbias``, so
       they sum to zero by construction, and common-mode feedback holds the
       mean integrator voltage (see R15).
     - ``make convarray`` (offsets of one sign: trim sum and mean integrator
       held, line delay moved 1.06 ps against a 1 ps bar, see
       ``benches/convarray/runs.rst``); the loop bench prints each trim's distance to its
       rail.
   * - R3
     - False lock as an exact tap pattern flagged a true lock.
     - Serious
     - False lock is one cyclic run of ones with boundary taps as either value,
       written into ``doc/controller.rst``.
     - The logic bench (``make logic``): 10^4 samples each at 40, 50 and 60%
       duty with boundary taps read randomly give no false lock, and a line
       held at two periods is flagged. The planted fault that takes two runs
       as one fails the bench (3 misses).
   * - R4
     - The edge pulse width ignored the band code, so duty spanned 24% to over
       100% and pulses merged.
     - Serious
     - ``ptap_edge`` times its pulse with a half-scale replica of the next
       stage, switched by that stage's latched code.
     - ``make edges`` at code 0 and code 63 (``benches/edges/runs.rst``).
   * - R5
     - The bandwidth claim left out the capacitor spread and the sampled loop.
     - Serious
     - K at or under 0.25 at every corner with C at cscale 0.85. The pump
       current is mirrored from the line's bias so Icp K_DL stays flat.
     - ``tests/test_loopgain.py`` (25.9 MHz at K 0.276 and 500 MHz, the
       worst-K search in both orders). The model bench: 19.0, 16.3 and
       19.1 MHz at tt, ss and ff at the worst lock point of the fitted
       tables with C at cscale 0.85 (K 0.257, 0.224, 0.257, over the
       architecture's 0.25 at tt and ff, on ``signoff/pending``). The
       planted pump-mirror fault fails ``loop_bandwidth``.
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
     - The logic bench's calibration-failure cases run with references of
       125 MHz and 1.2 GHz, which still clock the controller: cal_fail and
       fallback held. The datasheet states it (``doc/datasheet.rst``,
       start-up).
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
       to 0.3255 V over 30 cycles). The model's ramps carry +0.8 ps on every
       converter and fail on any trim at its rail: the largest trim is 0.64,
       1.15 and 0.42 ps at tt, ss and ff (``benches/model/runs.rst``).
   * - R16
     - At the slow corner a very slow line swallows a 40% duty reference, so
       band search reads it as too fast and ends in cal_fail.
     - Serious
     - ``ptap_stage`` takes both output edges from slow falls of its two
       starved halves, so it passes the duty cycle on. Band search is written
       to step upward in eights (``doc/controller.rst``).
     - ``make pulses`` (ss, codes 32 and 63, 40% and 60% duty). The controller steps upward in eights and refines below the first
       slow reading; the logic bench runs it at tt, at ss/105 C/500 MHz and
       at ff/-40 C/400 MHz, and at 40 and 60% duty on the model.
   * - R17
     - A stage can capture a half-changed code during drift tracking.
     - Serious
     - ``load`` strobe: each stage latches all six bits together on its own
       quiet phase only while ``load`` is high; the controller raises it a
       cycle after a change (``doc/controller.rst``).
     - The line bench's carry cycles (R9). The logic bench's drift case
       checks every code change of 67 tracking moves: load low while a band
       bit changes, raised at least one reference cycle after it and dropped
       before the next.
   * - R18
     - After a reference pause the loop can lock to two periods, and nothing
       restarts it.
     - Serious
     - False lock or loss of lock disarms the detector and reruns start-up
       (``doc/controller.rst``).
     - The logic bench's 50 ns pause: vctl falls to 0.072 V, false lock is
       flagged and start-up reruns, and the loop relocks on one period
       936 ns after the pause.
   * - R19
     - The phase-step comparison passes a model whose K is twice the
       transistors'.
     - Serious
     - The fit leaves out the step cycle (the loop bench starts two cycles after it), and the model error is taken
       against the transistors' correction (``doc/model.rst``).
     - ``tests/test_measure.py`` (fit from the cycle after the step). The
       model comparison in the loop bench uses the corrections after the
       step cycle and takes the error against the transistors' K and
       correction: 22.8% at tt, from R37 (2.9% from the second correction
       on). With detector 10 on stage 10's node and the model started with
       the transistor run's drift before the step: 8.4, 12.9 and 16.3% at
       tt, ss and ff (``benches/loop/runs.rst``).
   * - R20
     - Converter 1's pulse started at tap0, so the shared charging source
       stored the gap from tap10 to the next tap0 (the loop's phase error)
       and converter 1 moved it into stage 1; release from hold stepped the
       line by -14 ps.
     - Serious
     - Converter 1 times the last tap10 to tap1, so the ten pulses tile the
       period with one boundary everywhere, and the detectors and combiner
       take taps 1 to 10 (detector 10 first with stage 1's code and trim,
       now with stage 10's, after R37). A detector with
       its switches off on tap0 keeps tap0 and tap10 at 26 gate fins each.
     - ``make convarray`` at tt with the reference 19.4 ps long and 20.7 ps
       short (fifth array run): release moves the line by +0.26 and -0.52 ps
       (2 ps bar), now that the integrators share a hold bus that the
       common-mode loop sets and the refresh runs in both modes
       (``doc/failures/conv-hold-bus.md``). Converter 1 reads within 0.5 ps at
       the end, but 1.14 ps off in hold in the long case and 1.35 ps in the
       first cycles after release (``converter-reading-transient``, open).
   * - R21
     - Continuous trims let an edge in flight meet stages 2 to 10 already
       changed and stage 1 not, a fast second path in the loop (K 0.33
       against 0.15 at tt).
     - Serious
     - Each steering gate is held on 5 fF and all ten are refreshed together
       once a cycle; release from hold waits for the end of a refresh window.
       The refresh opens as edge detector 9's pulse falls, in the second half
       of stage 10, because a refresh just after tap10 rose reached stage 1 40
       to 90 ps into its ramp and one at tap10's fall split a cycle between two
       sets of trims (``doc/failures/conv-refresh-stage-straddle.md``).
     - The loop bench's rows ``step_gain_agreement`` and ``step_residual`` on
       the period step (R28, ``benches/loop/runs.rst``). In CI the residual is 0.063
       and 0.042 ps at tt and ss and 0.601 ps at ff, and K is +28.8%, +19.0%
       and -14.7% off the settling run's. Open at tt and ff, where the
       converter array answers the step (R31 to R34).
   * - R22
     - The transistor loop settled near -10 ps while the settling run settled
       at -1.5 ps.
     - Serious
     - The detector answered tap10's slow edge 5 to 9 ps late, and the
       comparators' sense filter returned 0.02 to 0.04 fC a cycle. Each
       detector input now meets a 4:7 inverter that cancels its slope delay,
       and the comparators see vctl through followers. The settling run
       carries the samplers, the bias and the converters' bias.
     - ``benches/balance/balance.py`` with vctl held (-0.07, -0.64 and +0.63 ps at
       tt, ss and ff, against -9.8, -12.2 and -7.3 ps before); the loop
       bench: the settling runs, which now carry the samplers, settle at -0.91, -1.94 and -0.49 ps. The transistor runs read d -2.58, -4.10 and +0.62 ps on the period-step bench (CI).
   * - R23
     - The static error was printed signed against an upper limit.
     - Serious
     - ``phase_error_ps`` is the magnitude of the fitted d; the signed value
       is logged.
     - The loop bench's output.
   * - R24
     - A 40-cycle settling run and a flattening rule could not pass where the
       loop is slow.
     - Serious
     - The settling run lasts at least 6/K cycles at the K calibrated at the
       corner (pump current, line gain and loop capacitor), and the
       transistor run is judged by its fit residual and by its K against the
       settling run's.
     - The loop bench: settling runs of 49, 84 and 40 cycles at K 0.123,
       0.072 and 0.198 (CI). The transistor run is judged by the
       specification's verdict since R28, and the residual and K agreement
       are rows of their own.
   * - R25
     - The presets settled too slowly for the lock-time row.
     - Serious
     - A 28 kohm ladder (25 uA) with the same tap ratios, and 8-fin lvt
       preset switches.
     - ``make preset`` at tt, ss and ff: 69.3 ns worst (ss) from either
       rail, 0.22 nA off leakage at ss. The model's lock from reset, band
       search included: 996, 874 and 1239 ns at 400 MHz at tt, ss and ff.
   * - R26
     - The spur was measured from rising edges only.
     - Minor
     - ``spur_dbc`` takes the first sidebands of the square wave from both
       edges of clk_out over the last two whole reference cycles, with no
       rescaling, and returns the larger.
     - ``tests/test_measure.py`` (a train in which only falling edges move,
       the static-error case with either sideband the larger); the loop
       bench.
   * - R27
     - The mismatch bench could not show a long-run walk of the trims.
     - Minor
     - The mismatch bench runs at least eight converter time constants and
       prints each trim's distance to its rail; the walk over the ramp is
       left to the model.
     - The mismatch bench (at least 196 mV from a rail after 48 cycles,
       seed alder, in a run of the bench script at ss). The model's 200 us
       ramps each way with converter offsets of one sign keep every trim
       under 2% of its rail at every corner.
   * - R28
     - A reference phase step passes through the line in one cycle, so only
       K times the step (about 1.3 ps at tt) is left to decay and no fit
       finds it.
     - Serious
     - The transistor run steps the reference period by +10 ps, which the
       line holds as a phase error until the loop has moved its delay. The
       lock verdict is the specification's (ten output edges a cycle, every
       correction after the step of the right sign, inside the 20 ps
       window, a settled settling run), and the one-mode test is two rows of
       its own, ``step_gain_agreement`` and ``step_residual``.
     - The loop bench at tt, ss and ff (``benches/loop/runs.rst``, period step). In
       CI the loop is locked at all three corners.
   * - R29
     - With the offset free, nine cycles at K near 0.1 trade the offset
       against a slow decay.
     - Serious
     - d is the mean error over the two whole cycles in lock before the step,
       and ``ptap.measure.fit_step`` finds only A and K with d given.
     - ``tests/test_measure.py``: ten cycles at K 0.072 with a slow 0.05 ps
       wiggle, where d given recovers K within 3% and the free fit misses by
       over 10%; a factor of 2 in K; a record with no step and garbled
       records refused. Whether the converters have settled before the step
       is R31 to R33.
   * - R30
     - The spur was read in the step's transient.
     - Serious
     - The spur is read from both edges of clk_out over the same two cycles
       as d, with the converters released eight cycles earlier, and the
       bench logs each integrator's move a cycle over those cycles. Four
       cycles were tried first and left the ss converters still equalizing
       the wrap interval (-29.5 dBc).
     - The loop bench at tt, ss and ff (``benches/loop/runs.rst``, period step):
       -50.2, -37.4 and -48.7 dBc on the repaired converters, where the
       earlier CI read -31.0 dBc at ff.
   * - R31
     - Converters 9 and 10 act two refreshes late, x(n+1) = x(n) - g x(n-1),
       and ring above g = 0.25 (the ff record rings with a five-cycle
       period).
     - Serious
     - Partly fixed. The refresh stays simultaneous, because a staggered
       refresh of trims that share one tail puts a share of every move into
       one cycle's line delay. The gain is lowered and drawn together over
       corners instead (PTAT reference, Cint 0.52 pF), so the late
       converters no longer ring: g 0.22 to 0.23 at tt, 0.13 to 0.14 at ss
       and 0.31 to 0.34 at ff for converters 5, 9 and 10, with no overshoot
       at any corner (22 to 115% at ff before). g at ff is over the 0.25 aim
       (``converter-gain-ff``).
     - The converter array's stage-step case at tt, ss and ff before and
       after (``benches/convarray/runs.rst``), and the loop bench at ff: lock, and the
       spur at -48.7 dBc over the cycles before the step.
   * - R32
     - The converter is a leaky integrator with a DC gain near ten, so a
       tenth of the stage spread stays (14.46 ps at ss, seed alder).
     - Serious
     - Partly fixed. The stage's mirror, diode and starving devices are two
       4-fin devices in series each, which halves the spread of starving
       current (15.3% to 8.5% at ss). The integrator's DC gain is set by the
       input device's output resistance and rose from 14 to about 38 at ss
       with the device at l=168n, short of 100, because a cascode needs 0.26
       V where 0.14 V is left (``converter-dc-gain``).
     - The stage's current spread over 60 seeds, and ``make mismatch``, five
       seeds at ss: 4.91 to 19.48 ps in correction (hazel worst), residual
       1.54 to 4.89 ps rms (``jitter_pp`` and ``converter_residual`` on
       ``signoff/pending``).
   * - R33
     - The converter gain spreads over corners (6 to 7 cycles at ss, a ring
       at ff).
     - Serious
     - Partly fixed. The charging source and the pair's tail come from a
       PTAT reference, so the ramp's slope goes as UT and cancels the
       steering's 1/UT, and the pair's gm goes as one over a resistor. The
       spread of g from ss to ff fell from 5 to 7 times to about 2.4 times,
       what is left going as 1/(R C) squared. The trim tail still follows
       the stage's current.
     - The converter array's stage-step case at three corners
       (``benches/convarray/runs.rst``, ``doc/failures/conv-gain-spread-over-corners.md``).
   * - R34
     - Mismatched trim mirrors couple converter 1 into the loop's total
       delay, raising K by up to 1/(1 - 0.9 c).
     - Serious
     - The pump runs at 1.5 times the stage current (twice before), so the
       model's worst K with C at cscale 0.85 is 0.204. The measured c is
       mostly not mirror mismatch: a zero-sum move reaches the line delay by
       about a tenth at nominal matching too, through the trim sum and the
       stages' 1/I^2 delay (``doc/failures/conv-zero-sum-total-delay.md``).
     - The mismatch bench's coupling runs (converter 1's steering gate 10 mV
       either side, held): c from -0.014 to 0.149 over five seeds, hazel
       worst, K/(1 - 0.9 c) 0.237 against 0.25 (``mismatch_coupling``); the
       model bench's worst K.
   * - R35
     - CI would reach the 120-minute refusal: the loop, line, noise and
       mismatch benches and the band-bits fault came to about 675 CPU
       minutes.
     - Serious
     - The line bench in CI runs the stage deck alone: codes 0 and 63 and
       each band bit at both vctl ends, every code's delay summed from the
       bits, and the pairs of least overlap and code 31 measured (full sweep
       and whole line as ``make line``), with its idle converters drawn as one
       instance; the noise bench splits its ``.noise`` decks and runs its
       held state and chain at 3 ps; the mismatch bench runs one named seed
       to its end, the worst of the five of ``make mismatch`` (hazel now), at
       a 4 ps step outside the
       measured cycles; the loop bench's whole-IP decks run on KLU. The noise
       bench meets 10 CPU minutes a corner and the line bench 5 a point, and
       the band-bits fault is entered on ``band_overlap``.
     - CI of the commit that moved the line bench onto the stage deck: 68.4
       minutes on 8 cores with the band-bits fault, line 128 to 175 CPU s a
       point, noise 523 to 543 s a corner (README, CI).

   * - R36
     - The record before the step is still settling with the loop's own K, so a
       d fixed at the mean of cycles 10 and 11 counts that drift as part of
       the step's decay (K +28.8% at tt, +19.0% at ss).
     - Serious
     - K comes from the corrections after the step cycle, fitted as one
       exponential with no offset (``ptap.measure.fit_corrections``); d
       stays the mean of the two cycles before the step for the static
       error, and the bench prints the drift a cycle before the step. The model comparison is made the
       same way on the same record.
     - ``tests/test_measure.py`` (a record 1 ps off its level at the step:
       K within 3% from the corrections, over 10% off with d given; a
       factor of 2; both signs; garbled records refused). The loop bench at
       tt, ss and ff (``benches/loop/runs.rst``, corrections after the period step):
       ss K +18.2%; tt +31.4% because of R37. The model comparison starts
       the model with the transistor run's drift before the step, on the
       same record. With the detector's measured charge per ps of lag in the
       model (``pd_gain``) and 1.3 pF: 7.3, 18.3 and 10.8% at tt, ss and ff
       (``doc/failures/model-detector-gain.md``).
   * - R37
     - The converter array answers the period step in its first cycle, so
       the first correction is about a third larger than the loop gives
       (1.74 ps at tt against 1.16 and 1.10 ps next).
     - Serious
     - Fixed in part. The cause was found with the loop bench's transistor
       deck rerun with every tap and trim node saved at tt: the converters
       added about 0.14 ps, and most of the excess was stage 1 alone (+0.81
       ps against +0.11 ps for the others with the converters held), because
       edge detector 10 kicked stage 1's diode node on tap10, a phase error
       away from tap0 (``doc/failures/loop-stage1-trim-kick.md``). Detector
       10 now hangs on stage 10's node and takes stage 10's code, where its
       kick lands after stage 10 has switched. A 40 fF capacitor on every
       diode node was tried first and not kept (benches started the node off
       its level). The first correction is still 20.5%, 14.4% and 12.8% over
       the loop's own at tt, ss and ff (``first-correction-excess``).
     - ``signoff sim`` of the loop bench at tt, ss and ff: one decay at every
       corner, K within 13.2%, 11.8% and 6.3% of the settling run's,
       residual 0.028, 0.014 and 0.085 ps (``benches/loop/runs.rst``, detector 10 on
       stage 10's diode node); the saved-node reruns; ``tests/test_measure.py``
       for the best single exponential that the bench prints where there is
       no single decay (a first correction 1.3 ps too large, both signs).
   * - R38
     - The integrator's input devices sit in triode on a high ramp. The
       charging mirror runs 41% high on seed hazel and nothing sets the
       ramp's level, so the ramps hold at 0.47 to 0.52 V at ss and the
       converter loop's DC gain is near 0.45.
     - Serious
     - Open (``converter-dc-gain``, ``converter_residual``). A slow loop
       that sets the charging current from the ramps' mean held level and a
       cascoded input are built on branch ``converter-bias``, not landed
       (``converter-operating-point``): held ramps 0.28 to 0.32 V at every
       corner and an integrator DC gain of 118 at ss there.
     - The held bench (``make held``, ``benches/held/runs.rst``) on this
       tree: hazel's held ramps 0.470 to 0.508 V and least input
       drain-source voltage 15 mV at ss and 500 MHz (7 mV at ff), the
       nominal line 0.116 V at ss, against 0.15 V.
   * - R39
     - The ramp reset is incomplete at ss and leaves 20 to 59 mV, about
       2.15 ps rms of converter offset on hazel.
     - Serious
     - Open (``converter_residual``). An 8-fin reset is built on branch
       ``converter-bias`` (ramps start within 2 mV at ss), not landed; the
       hold droop at 105 C is not run.
     - The held bench on this tree: the nominal line's ramps start 20.6 to
       22.1 mV above ground at ss and about 1 mV below at tt; hazel's 27.6
       to 62.8 mV at ss.
   * - R40
     - The charging source leaves compliance in the gap between windows, so
       each reading starts at its own switch and carries the latch's p-to-n
       skew (1.74 ps rms on hazel).
     - Serious
     - Open (``converter_residual``). On branch ``converter-bias``, not
       landed: a 4-fin window gate pull-up, 12 fF on chg with the charging
       switch's gate at ctail, and 60 fF on each cascode node. chg stays
       under 0.49 V from the third row on, but the cascode node adds a second
       pole that the model's converter fit cannot take.
     - The held bench on this tree: chg peaks at 0.619 V on the nominal line
       and 0.657 V on hazel at ss (0.50 V is the bar), and hazel's openings
       after ``tap_{k-1}_p`` spread 1.74 ps rms.
   * - R41
     - tap10_n drives no stage input, so stage 10's latch is 2.58 ps quicker
       at ss and converter 1's window opens about 3 ps early, which sets the
       wrap period short and most likely the spur's thin margin at ss.
     - Serious
     - Open (``tap10-n-light``). A dummy copy of a stage's n-side input on
       tap10_n balanced stage 10's latch but raised the loop's spur at every
       corner (-33.1 dBc at ss against -35), so it was taken back
       (``doc/failures/line-tap10-n-light.md``). A trace on the new
       converters puts the spur at ss on stage 10's interval, which starts
       9.4 ps long on tap10_p's heavier load, not on converter 1
       (``doc/failures/loop-stage10-tap10p-load.md``).
     - The edges bench's taps form (``benches/edges/runs.rst``): stage 10's
       latch 2.56, 3.28 and 2.07 ps short of the others at tt, ss and ff,
       0.17, 0.29 and 0.05 ps with the dummy input. The held bench: converter
       1 opens 3.07 ps early at ss. The loop bench in the CI of 965e8e8, with
       the dummy: spur -46.5, -33.1 and -49.5 dBc at tt, ss and ff.
   * - R42
     - The edge detectors' and combiner's rising path mismatches by 0.95 ps
       rms a path on hazel against the 0.7 ps budget.
     - Serious
     - Open (``edge-path-mismatch``). Four times the gate area on the rising
       path met the budget but nearly doubled the stage latch's p-to-n
       delay, so it waits for the converters' window timing (R40).
     - The edges bench's drawn form at ss on five seeds
       (``benches/edges/runs.rst``): 0.672 to 1.003 ps rms a path on this
       tree, 0.338 to 0.460 ps with the wider rising path.
   * - R43
     - At ff the integrators' common mode climbs about 0.8 mV a cycle and
       the trim sum falls, so the loop is read while it drifts 0.19 ps a
       cycle.
     - Serious
     - Open (``converter-trim-sum-ff``). On branch ``converter-bias``, not
       landed, release from hold moves the line's total delay by 8 and 11 ps
       at tt and ff on the cascoded converters, as the integrators' mean
       moves and the trim tail follows it. 2 pF on the hold bus is built
       there; the trim tail and the common-mode loop are not changed.
     - The loop bench's ``integrator_cm_move_mv``, from its analysis on the
       transistor records of the CI of 907e633: +0.042, +0.060 and +0.810 mV
       a cycle at tt, ss and ff against 0.05 mV; the drift before the step
       +0.083, +0.155 and +0.193 ps a cycle (``benches/loop/runs.rst``).
   * - R44
     - The converter's gain and coupling depend on the seed: its time
       constant runs from 3.95 to 153.6 cycles over the five seeds, and c
       reaches 0.21 on a seed outside them.
     - Serious
     - Open (``mismatch-seeds``). The schedule follows each seed's own time
       constant (hazel's 3.95 cycles in CI); the rest follows R38.
     - The mismatch bench prints each seed's time constant and c (CI:
       hazel 8.85 time constants, c 0.174); ``make mismatch`` for the five
       seeds (``benches/mismatch/runs.rst``).
