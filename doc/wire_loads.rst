Doubled wire load
=================

No analog block of Poplar-Tap is drawn on ASAP7, so the layout step is a study
of wire load. Every local net of the leaf blocks carries an estimated load to
ground, a capacitor ``Cw_<net>`` of value ``cwire``, which is 0.15 fF in the
locked corners tt, ss and ff. We doubled it to 0.3 fF and reran every bench
that CI runs for rows, at each corner its rows apply to. Every row keeps its
status at 0.3 fF. Four binding rows lose much of their margin, and the
reference spur at ss keeps only 0.42 dB.

Runs
----

``make wires`` runs ``signoff sim signoff/ptap.toml BENCH --corner C --at
cwire=0.3e-15`` for the model, line, noise and loop benches at tt, ss and ff
and for the mismatch bench at ss, and copies each run's folder to
``build/wires/BENCH-C``. ``make wires-loop-ss`` and the like run one of them.
The logic bench runs with ``no_corners`` around the model and the RTL, so no
wire load reaches it.

We checked on the first run (the loop bench at ss) that the value reaches the
decks. Its run folder ``spec/loop/ss_cwire_3e-16`` holds a ``header.spice``
with ``.param cwire=3e-16``, where the 0.15 fF run's header reads
``1.5e-16``, and the bench process ran with ``SIGNOFF_CWIRE=3e-16``.

The runs were split over three copies of the tree with at most three ngspice
or compiler processes at a time. The mismatch bench alone briefly started four.
The study took about 9,650 CPU seconds and 92 minutes of wall time
(09:40 to 11:12 UTC). The loop bench took 1,250 to 1,770 s of wall time a
corner, and the mismatch bench 1,150 s.

Two benches could not run at 0.3 fF as they stood, and were changed so that
they run. Neither change moves a figure at 0.15 fF:

- The noise bench's chain runs at code 0 stopped before tap3 at ss, because
  the stop time assumed a 130 ps stage and the stage reads 184.5 ps there.
  The stop times now assume 200 ps at code 0 and 560 ps at code 63. The noise
  bench at ss and 0.15 fF with this change reads 3.59 ps, as in CI.
- The loop bench's calibration deck at code 63 stopped at ff on ngspice's time
  step (trouble with node ``load`` at 0.61 ns). The calibration decks now run
  once more at 1 ps when that happens, as the transistor run already does.

Sources of the 0.15 fF figures:

- Line, noise and model benches come from CI of commit 72542a2 (the tree with
  detector 10 on stage 10's node), as in the README's Results table.
- Loop rows come from ``signoff sim signoff/ptap.toml loop --corner C`` on the
  current circuits at tt, ss and ff. ``model_agreement`` is the figure of the
  current loop bench, which starts the model with the transistor run's drift
  before the step, computed from those runs' transistor records.
- Mismatch rows come from ``signoff sim signoff/ptap.toml mismatch --corner
  ss`` on the tree with detector 10 on stage 10's node
  (``benches/mismatch/runs.rst``). That
  record gives no ``settle_time_constants``, so it is taken from ``make
  mismatch`` (66 settle cycles over hazel's 3.95-cycle time constant).

Every 0.3 fF figure is from the ``make wires`` run of this tree. Figures are
from the schematic except the model rows, which come from the model fitted
from block runs at the corner and wire load, and ``random_jitter``, which is an
estimate from ``.noise`` and simulated kick sensitivities.

Results
-------

Margin is the distance to the limit, in the row's unit, and is negative for a
miss. The line rows give the worse of -40 and 105 C.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - Corner
     - 0.15 fF
     - 0.3 fF
     - Margin, 0.15 / 0.3 fF
     - Move
   * - freq_min (at most 4.0 GHz), line
     - tt / ss / ff
     - 2.013 / 1.439 / 2.833
     - 1.993 / 1.424 / 2.804
     - 1.99 / 2.56 / 1.17 and 2.01 / 2.58 / 1.20
     - -0.02 / -0.02 / -0.03
   * - freq_max (at least 5.0 GHz), line
     - tt / ss / ff
     - 10.084 / 7.515 / 13.331
     - 8.638 / 6.440 / 11.416
     - 5.08 / 2.52 / 8.33 and 3.64 / 1.44 / 6.42
     - -1.45 / -1.08 / -1.92
   * - band_overlap (at least 10%), line
     - tt / ss / ff
     - 95.86 / 93.86 / 97.52
     - 94.08 / 94.12 / 93.73
     - 85.9 / 83.9 / 87.5 and 84.1 / 84.1 / 83.7
     - -1.78 / +0.26 / -3.79
   * - lock_tt (at least 1), loop
     - tt
     - 1
     - 1
     - 0 and 0
     - none
   * - lock (at least 1), loop
     - tt / ss / ff
     - 1 / 1 / 1
     - 1 / 1 / 1
     - 0 and 0 at each
     - none
   * - step_gain_agreement (at most 20%), loop
     - tt / ss / ff
     - 13.18 / 11.83 / 6.31
     - 14.45 / 2.00 / 16.88
     - 6.82 / 8.17 / 13.69 and 5.55 / 18.00 / 3.12
     - +1.27 / -9.83 / +10.57
   * - step_residual (at most 0.1 ps), loop
     - tt / ss / ff
     - 0.0284 / 0.0136 / 0.0853
     - 0.0315 / 0.0119 / 0.0917
     - 0.0716 / 0.0864 / 0.0147 and 0.0685 / 0.0881 / 0.0083
     - +0.0031 / -0.0017 / +0.0064
   * - static_phase_error (at most 15 ps), loop
     - tt / ss / ff
     - 1.69 / 4.08 / 3.82
     - 2.93 / 5.42 / 4.16
     - 13.31 / 10.92 / 11.18 and 12.07 / 9.58 / 10.84
     - +1.24 / +1.34 / +0.34
   * - ref_spur (at most -35 dBc), loop
     - tt / ss / ff
     - -50.40 / -36.44 / -56.57
     - -47.48 / -35.42 / -54.28
     - 15.40 / 1.44 / 21.57 and 12.48 / 0.42 / 19.28
     - +2.92 / +1.02 / +2.29
   * - power (at most 20 mW), loop
     - tt
     - 0.411
     - 0.418
     - 19.59 and 19.58
     - +0.007
   * - model_agreement (at most 20%), loop, model and schematic
     - tt / ss / ff
     - 8.4 / 12.9 / 16.3
     - 8.3 / 18.6 / 7.9
     - 11.6 / 7.1 / 3.7 and 11.7 / 1.4 / 12.1
     - -0.1 / +5.7 / -8.4
   * - jitter_pp (at most 14 ps), mismatch
     - ss
     - 19.20
     - 17.34
     - -5.20 and -3.34
     - -1.86
   * - random_jitter (at most 4 ps), noise, estimate
     - tt / ss / ff
     - 3.63 / 3.59 / 3.38
     - 3.64 / 3.52 / 3.31
     - 0.37 / 0.41 / 0.62 and 0.36 / 0.48 / 0.69
     - +0.01 / -0.07 / -0.07
   * - lock_time (at most 2000 ns), model
     - tt / ss / ff
     - 1014 / 996 / 1251
     - 1016 / 911 / 1251
     - 986 / 1004 / 749 and 984 / 1089 / 749
     - +2 / -85 / 0
   * - drift_phase_error (at most 25 ps), model
     - tt / ss / ff
     - 0.55 / 1.09 / 0.66
     - 1.70 / 2.70 / 0.54
     - 24.45 / 23.91 / 24.34 and 23.30 / 22.30 / 24.46
     - +1.15 / +1.61 / -0.12
   * - drift_lock_loss (at most 0), model
     - tt / ss / ff
     - 0 / 0 / 0
     - 0 / 0 / 0
     - 0 and 0 at each
     - none
   * - loop_bandwidth (at most 25 MHz), model
     - tt / ss / ff
     - 14.46 / 13.17 / 14.56
     - 13.80 / 11.68 / 14.45
     - 10.54 / 11.83 / 10.44 and 11.20 / 13.32 / 10.55
     - -0.66 / -1.49 / -0.11
   * - logic_bench, logic_reset (at most 0), logic
     - tt
     - 0, 0
     - no wire load in this bench
     -
     -
   * - flow_violations, flow_setup_slack, flow_hold_slack
     - tt
     - not built
     - not built
     -
     -
   * - fallback_ratio (stretch, at least 2), mismatch
     - ss
     - 1.30
     - 1.44
     - -0.70 and -0.56
     - +0.14
   * - ripple_jitter (stretch, at most 3 ps)
     - tt / ss / ff
     - not built
     - not built
     -
     -
   * - mismatch_settle (at least 8), mismatch
     - ss
     - 16.7
     - 17.60
     - 8.7 and 9.6
     - +0.9
   * - mismatch_correction (at most 3 ps), mismatch
     - ss
     - 3.14
     - 1.14
     - -0.14 and +1.86
     - -2.00
   * - mismatch_coupling (at most 0.25), mismatch
     - ss
     - 0.2430
     - 0.2435
     - 0.0070 and 0.0065
     - +0.0005

The added load slows every stage (at ss the stage at code 0 and 0.333 V goes
from 158.4 to 184.5 ps), so the loop locks on a lower band code (tt 18 to 14,
ss 8 to 3, ff 36 to 33) and the fastest code reaches less (``freq_max`` at ss
6.44 GHz). Every range, model and noise row keeps a wide margin.
``mismatch_correction`` meets 3 ps at 0.3 fF (1.14 ps, hazel), and
``jitter_pp`` still misses (17.34 ps).

Rows that lose margin
---------------------

No row misses at 0.3 fF that meets at 0.15 fF, but four binding rows come
close:

- ``ref_spur`` at ss, -36.44 to -35.42 dBc, 0.42 dB inside the bar.
- ``model_agreement`` at ss, 12.9 to 18.6%. The model's K stays at 0.0519
  while the transistors' rises from 0.0595 to 0.0638.
- ``step_gain_agreement`` at ff, 6.3 to 16.9%. The settling run's K falls
  from 0.180 to 0.147 and the transistor K from 0.191 to 0.172.
- ``step_residual`` at ff, 0.0853 to 0.0917 ps.

``mismatch_coupling`` sits 2.6 to 2.8% under its bar at both loads, so the wire
load does not move it.

Reference spur at ss
~~~~~~~~~~~~~~~~~~~~

We read the ten rising and falling edges of ``clk_out`` over cycles 10 and 11
from both transistor records. With the 0.3 fF rising edges and the 0.15 fF
pulse widths the spur reads -35.52 dBc, so the rising edges carry 0.9 dB of
the 1.0 dB move. Their pattern is the wrap interval, 3.0 to 3.3 ps over 200 ps, and
the static error behind it, which moves from -4.08 to -5.42 ps. Of that
1.34 ps, 0.97 ps is already in the settling run (-1.78 to -2.74 ps), where the
line is behavioural and the reference buffer, detector, pump, filter and bias
are transistors.

The detector and pump bench (``signoff sim signoff/ptap.toml pdcp --corner
ss``, with and without ``--at cwire=0.3e-15``) places the move in
``ptap_pd``:

.. list-table::
   :header-rows: 1

   * - Figure at ss
     - 0.15 fF
     - 0.3 fF
   * - offset, zero of the transfer (ps)
     - -0.78
     - -1.57
   * - reset pulse (ps)
     - 26.7
     - 34.2
   * - up and dn pulse widths (ps)
     - 26.50, 26.95
     - 33.91, 34.57
   * - switch skew, dn pulse against the upb fall (ps)
     - -1.10
     - -1.52
   * - detector and pump gain (fC/ps)
     - 0.0204
     - 0.0205

The detector's offset moves by 0.80 ps, most of the settling run's move. The
wire load lengthens the reset pulse, which the slow rise of the NOR's series
pair sets, and widens the difference between the up and dn paths of
``ptap_pd_out``. Two trials of ``ptap_pd_out`` in a copy of the tree, each
with the same pdcp runs, made the offset worse at both loads and were not kept:

- Pass gate at 2 fins: offset -1.75 ps at 0.15 fF and -3.54 ps at 0.3 fF.
- Inverter at 1 fin: offset -0.83 ps and -2.26 ps.

Proposed mend
~~~~~~~~~~~~~

No circuit was changed. We propose to shorten the reset pulse and make it
less sensitive to wire load by widening the NOR's series PMOS pair in
``ptap_pd`` (2 to 3 fins). The pdcp bench at ss should then be used to bring
the offset back to its 0.15 fF value, trimming the ``ptap_pd_out`` paths as
needed. If the offset returns by about 0.8 ps, the static error at ss should
return to about -4.6 ps and the spur to about -36 dBc at 0.3 fF. That is an
estimate from the settling run's share of the move, not a run. The change moves
the detector's balance at every corner, so the loop, noise and model benches
and ``make balance`` must be rerun.
