Block and design-review runs
============================

Every figure here is from the schematic, run with ``signoff sim`` on the
configuration ``signoff/ptap.toml`` (the make target named in each heading).
These runs are outside CI; they are rerun by hand after a change to the block
and the results recorded here.

Phase detector, pump and filter (``make pdcp``)
------------------------------------------------

Reference and feedback edges of 20 ps behind 1 kohm at a 2 ns period, vctl
held at 0.35 V, 20 uA into ``ibias``. About 75 s of CPU a corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - reset pulse (ps)
     - 19.9
     - 26.8
     - 15.1
   * - detector and pump gain (fC/ps, fit over +-40 ps)
     - 0.0204
     - 0.0204
     - 0.0204
   * - dead zone (ps)
     - 0
     - 0
     - 0
   * - offset, zero of the transfer (ps)
     - -0.41
     - -0.79
     - -0.09
   * - pump current at 0.35 V (uA)
     - 19.8
     - 19.6
     - 20.0
   * - up/dn mismatch, worst of 0.2, 0.35, 0.5 V (%)
     - -0.09
     - -0.21
     - -0.06
   * - first event after arming is a feedback edge
     - yes
     - yes
     - yes
   * - filter leakage, worst (nA)
     - 0.0045
     - 0.0044
     - 0.0060

The reset pulse at ss (26.8 ps) is over its 15 to 25 ps target. Near zero the
gain is about 6% above the slope at +-10 ps.

The table predates the 8-fin preset switches. ``make pdcp`` at tt on the
present ``ptap_filter`` (79 s of CPU) reads the preset switch at 1.26 kohm on,
filter leakage 0.029 nA and the rest of the tt column within 0.2 ps and 1% of
it (reset pulse 19.7 ps, offset -0.41 ps, pump 19.8 uA); ss and ff were not
rerun.

Reference buffer, samplers and divider (``make sample``)
---------------------------------------------------------

Taps as PWL sources behind 500 ohm with 20 ps edges at a 2 ns period. About 8
to 9 minutes of CPU a corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - refbuf edge, 20 to 80% (ps)
     - 15.8
     - 21.5
     - 11.8
   * - refbuf p/n skew, worst of 40, 50, 60% duty (ps)
     - 0.17
     - 0.12
     - 0.28
   * - sampling errors
     - 0
     - 2
     - 0
   * - early and late window (ps)
     - -20.0, +20.6
     - -28.8, +28.8
     - -14.6, +14.6
   * - comparator errors at +-10 mV
     - 0
     - 0
     - 0
   * - comparator offset, rms and worst of 20 draws (mV)
     - 4.0, 8.7
     - 4.2, 10.7
     - 4.0, 8.7
   * - divider period (ns)
     - 8.00
     - 8.00
     - 8.00

The window widens to +-28.8 ps at ss, so the +-25 ps cases read as inside it
(the two sampling errors). The divider was shown from power-up only; the kit
flop's latch nodes are internal, so no other start state was forced. The kit
flop has no operating point at ff and -40 C, which the decks avoid with uic.

Pulse survival with uneven duty (``make pulses``, ss)
------------------------------------------------------

Ten ``ptap_stage`` instances at the slow corner, vctl at half the supply, the
reference at 500 MHz with 40% and 60% duty behind 500 ohm, seven cycles.

.. list-table::
   :header-rows: 1

   * - Code, duty
     - tap10 rising edges in the last three periods
     - tap10 high time (% of period)
   * - 32, 40%
     - 3
     - 37.0
   * - 32, 60%
     - 3
     - 56.7
   * - 63, 40%
     - 3
     - 35.4

The case at code 63 and 60% duty did not finish inside the bench's time limit
in the recorded run, so it has no figure. Every stage takes both output edges
from slow falls of its two starved halves, so no pulse dies, and the high
time shrinks by 3 to 5% of the period over the whole line.

Edge detectors, combiner and output buffer at the end codes (``make edges``)
-----------------------------------------------------------------------------

Eleven ``ptap_stage`` and eleven ``ptap_edge`` instances (so tap10 carries the
same load as every other tap), ``ptap_comb`` and ``ptap_outbuf`` driving a
redrawn BUFx12f input (12 and 12 rvt fins on A driving 36 and 36) and 20 fF.
vctl is 0.35 V from the bench's own bias stand-in, and the reference period
is set to the measured line delay at each code. One reference period is
measured after a warm-up period. The ss run used an earlier version of the
bench on the same blocks.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt code 0
     - tt code 63
     - ss code 0
     - ss code 63
     - ff code 0
     - ff code 63
   * - clk_out edges per reference period
     - 10
     - 10
     - 10
     - 10
     - 10
     - 10
   * - duty, min and max (%)
     - 52.3, 52.9
     - 48.2, 48.5
     - 53.5, 54.4
     - 48.8, 49.2
     - 50.9, 51.2
     - 47.5, 47.7
   * - shortest low time (ps)
     - 73.1
     - 246.4
     - 82.8
     - 295.6
     - 63.6
     - 198.6
   * - pulse width, share of the stage delay (%)
     - 53.0 to 53.7
     - 48.6 to 49.0
     - 53.7 to 54.5
     - 49.1 to 49.5
     - 51.9 to 52.3
     - 48.0 to 48.3
   * - output period spread (ps)
     - 4.53
     - 9.36
     - 6.58
     - 13.24
     - 2.73
     - 6.45
   * - CPU (s)
     - 164
     - 655
     - 284
     - 1014
     - 167
     - 473

The whole period spread comes from tap0, which the bench drives with a
sharper edge than a stage gives; the eight periods that do not touch tap0
spread by under 0.07 ps. In the IP, tap0 comes from ``ptap_refbuf`` with
edges of about 16 ps against 32 to 60 ps from a stage, so the same offset can
appear as a static reference spur (listed on ``signoff/pending``). The runs
did not set vctl for 500 MHz at ss or 400 MHz at ff, so they are not yet the
end-code cases of the design review at those corners.

Edges bench on the line's present wiring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench above still combined taps 0 to 9, with each detector copying the
next stage. It now wires the detectors as ``ptap_line`` does: taps 1 to 10
feed the combiner, detectors 1 to 9 copy the next stage, detector 10 copies
stage 10 on stage 10's diode node and code, and tap0 carries a detector with
its switches off. The measured period is the second whole one, because the
first one's wrap interval (tap10 to the next tap1) still holds the slow first
edge. ``signoff sim signoff/ptap.toml edges --corner tt`` on this tree,
schematic:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt code 0
     - tt code 63
   * - clk_out edges per reference period
     - 10
     - 10
   * - duty, min and max (%)
     - 49.4, 52.9
     - 45.4, 46.2
   * - shortest low time (ps)
     - 72.4
     - 266.7
   * - pulse width, share of the copied stage's delay (%)
     - 50.3 to 55.3
     - 45.8 to 47.0
   * - output period spread, all ten and the nine without the wrap (ps)
     - 4.55, 0.42
     - 4.61, 0.60
   * - CPU (s)
     - 94
     - 473

Every pulse stays inside 40 to 60% of its stage. The spread again comes from
the wrap period, which holds stage 1, whose input the bench drives from the
ideal source. ss and ff were not rerun on this wiring.

Converter array (``make convarray``)
-------------------------------------

Ten ``ptap_stage`` instances at code 20 with vctl at 0.35 V, behind an
eleventh stage that drives tap0, with the ten converters and
``ptap_convbias`` closed around them and edge detector 9 timing the refresh
(deck ``benches/convarray/convarray.sp``). The bench first measures the held line delay
(2111.9 ps at tt), then runs the reference 20 ps longer and 20 ps shorter than
it, four cycles in hold and 16 in correction, the two cases side by side (6.2
CPU minutes, then 38 a case). Converter 1's reading is compared with the last
tap10 to tap1 through the ramps of converters 2 to 10, which share its
charging source. Schematic, tt. This is the fifth array run on the refreshed
trims; the hold bus and the refresh timed by detector 9 are in it.

.. list-table::
   :header-rows: 1

   * - Figure
     - long reference
     - short reference
   * - reference period (ps)
     - 2131.9
     - 2091.9
   * - gap from the last tap10 to the next tap0, start and end (ps)
     - +19.4, +17.3
     - -20.7, -24.5
   * - converter 1 reading error, in hold, at the end, worst (ps)
     - 1.14, -0.27, 1.35
     - 0.16, -0.22, -1.03
   * - line delay step at release, two edges (ps)
     - +0.26
     - -0.52
   * - line delay move after that (ps)
     - +1.85
     - +4.45
   * - interval spread, start and end (ps)
     - 17.1, 0.41
     - 27.3, 1.01
   * - trim sum, start and end (uA)
     - 30.595, 30.497
     - 30.622, 30.493
   * - nearest trim to a rail at the end (uA)
     - 2.88
     - 1.68
   * - mean integrator above the hold bus, start and end (mV)
     - 0.00, 5.86
     - 0.00, 6.26
   * - refresh lag after tap9, width (ps)
     - 143.4, 55.6
     - 141.4, 55.6
   * - converter time constant (cycles)
     - 1.77
     - 2.32

Release from hold now moves the line by +0.26 and -0.52 ps, under the 2 ps
that the design review asks for. The refresh opens 142 ps after tap9 rises and
closes about 13 ps before tap10 rises, in the second half of stage 10. Over
the 16 corrected cycles the trim sum falls by 0.10 and 0.13 uA and the line
delay by +1.8 and +4.4 ps: the 20 ps gap spreads the trims far apart (1.7 to
4.0 uA), and the common-mode loop holds the trim tail about 2 mV higher there
than in hold. This spread is forced by the case; in lock converter 1 carries
only the static error. Converter 1 reads within 0.5 ps at the end, but 1.14 ps
off in hold in the long case and up to 1.35 ps off in the first cycles after
release (``converter-reading-transient``).

Earlier array runs, on the way to this circuit:

- Refresh just after tap10 rose, hold on a stiff divider (third run): release
  steps of -4.3 and -8.2 ps, trim sum 30.392 to 30.485 uA, reading errors
  within 0.5 ps in hold and at the end and 1.8 ps in the first cycles
  (``doc/failures/conv-hold-bus.md``). The first two runs on the refresh
  netlists (release steps of -3.5 and -6.1 ps, then -10.2 and -11.8 ps) ran
  with gaps of +3 and -37 ps and then -54 and -94 ps, because the stage's band
  capacitors changed between them.
- Hold bus, refresh as tap10 fell (fourth run): -1.77 ps at release in the
  short case, but +12.0 ps two edges after release in the long case, coming
  back by 7.5 ps, because a cycle then ran stages 1 to 5 and 6 to 10 on
  different trims (``doc/failures/conv-refresh-stage-straddle.md``). The first
  attempt at this run started from an operating point with every steering gate
  at 0.17 V and was stopped; the 1 Gohm operating-point path in ``ptap_conv``
  came from it.

The cases with offsets of one sign and with mixed offsets (recorded before
the refresh change as a 1.06 ps line move and 0.82 ps rms) were not rerun, and
the array was not run at ss or ff.

Converter array at three corners, one stage stepped (R31, R33)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The array bench's ``stage_step`` case holds vctl and the band code where the
held line delay is near 2000 ps (tt code 20 and 0.364 V, ss code 5 and 0.318
V, ff code 34 and 0.364 V to 0.37 V), lets the converters settle from
release, and then steps the current into the diode nodes of stages 1, 5, 9
and 10 one after another, eight cycles apart, each by about 10 ps (2.8% of the
trim sum; 5.5 to 8 ps on the netlists before the change). Converter 1's answer
comes from the two reference-offset cases, because with vctl held the total
delay's shortfall lands in the wrap interval. The ``held_step`` case holds
stage 5 stepped for 40 cycles at ss. The runs were made with
``CONVARRAY_CASES=stage_step python3 benches/convarray/convarray.py`` and the
corner's header and netlist built from the tree's cells outside signoff;
``CONVARRAY_CASES=stage_step signoff sim signoff/ptap.toml convarray --corner
C`` is the same run and was not made. CPU includes the bench's held-delay run
(2.2 to 4.2 minutes). Schematic, 2-fin stage devices.

.. list-table::
   :header-rows: 1

   * - Converters 5, 9 and 10
     - before, tt
     - before, ss
     - before, ff
     - after, tt
     - after, ss
     - after, ff
   * - g
     - 0.35, 0.39, 0.39
     - 0.15, 0.15, 0.15
     - 0.70, 1.02, 0.75
     - 0.22, 0.23, 0.22
     - 0.14, 0.13, 0.14
     - 0.31, 0.34, 0.33
   * - overshoot (%)
     - 0, 1.7, 0
     - 0
     - 22, 115, 43
     - 0
     - 0
     - 0
   * - cycles to 10%
     - 5
     - over 8
     - 5 to 7
     - 5 to 6
     - 5 to 7
     - 5
   * - line delay move a window (ps)
     - +0.57 to +0.78
     - +0.41 to +0.63
     - rings by 1.5
     - +1.2 to +2.3
     - +0.7 to +2.0
     - +2.9 to +3.8
   * - trim sum over the run (uA)
     - 32.53 to 32.35
     - 23.64 to 23.53
     - 37.9 to 38.7
     - 32.07 to 32.13
     - 23.73 to 23.82
     - 37.33 to 35.48
   * - CPU (min)
     - 34.2
     - 36.0
     - 32.2
     - 28.6
     - 28.6
     - 28.9

Converter 1 after the change, from the reference-offset cases: g 0.37 (long)
and 0.20 (short) at tt, 0.55 and 0.28 at ff, overshoot 0.2% or less, trim
sum -0.11 and -0.16 uA at tt and -0.88 and -1.03 uA at ff, line delay +2.4
and +4.4 ps at tt and +7.9 and +14.8 ps at ff over the run (15 to 16 CPU
minutes a case). These cases were not run at ss.

The netlists after the change take the reference current from a PTAT source
(``doc/failures/conv-gain-spread-over-corners.md``), the input device at
l=168n (``doc/failures/conv-dc-loop-gain.md``) and Cint at 0.52 pF. Every
converter settles with no overshoot at every corner, so the ring of R31 is
gone, but g at ff (0.31 to 0.55) is over the 0.25 aim. In the ``held_step``
case at ss (33.1 CPU minutes) interval 5 came back from -8.68 ps to +0.18 ps,
monotone, with g 0.148; the case starts two cycles after release, so it does
not resolve a 1% residual, and the one-sign offset case was not run. A zero-sum
move still reaches the line's total delay by about a tenth
(``doc/failures/conv-zero-sum-total-delay.md``), and at ff the trim sum falls
through the whole run with the integrators' common mode rising.

Design tries that missed a target, each a recorded attempt:

- Input device length alone (ten converters at DC, ss): integrator DC gain
  14 at the minimum length, 23 at l=42n, 30 at l=84n, 39 at l=168n.
- Hold switch as rvt: no change (the slvt switch leaks 0.25 nS at 105 C). A
  longer pmos load lowered the gain slightly.
- Trim tail of 14 fins at l=84n: the trim sum fell 1.5 uA over the ff run
  (tt 35.4, ss 45.8 and ff 32.1 CPU minutes); reverted.
- PTAT reference with a 28-fin charging source: the ramp reached 0.6 V and g
  fell to 0.055 at ss; rejected.

Preset settling and filter leakage (``make preset``)
-----------------------------------------------------

The real ``ptap_bias``, ``ptap_filter`` and ``ptap_cp`` with the comparator
input as 200 kohm and 100 fF, preset controls through 1 kohm with 20 ps edges,
and vctl starting at 0 V or at vdd. Settling is the last time vctl is 5 mV
from its tap. Leakage is read with both presets off and vctl held at 0.2 to
0.5 V by a voltage source. About 25 s of CPU a corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - preset_mid from 0 V, from vdd (ns)
     - 50.0, 50.9
     - 66.7, 68.4
     - 36.0, 36.4
   * - preset_fast from 0 V, from vdd (ns)
     - 51.5, 41.9
     - 69.3, 56.8
     - 36.7, 29.7
   * - vctl after preset_mid, preset_fast (V)
     - 0.3500, 0.4600
     - 0.3325, 0.4370
     - 0.3675, 0.4830
   * - off leakage, worst over 0.2 to 0.5 V (nA)
     - 0.030
     - 0.224
     - 0.040
   * - bias, cp and filter supply at vmid (uW)
     - 66.1
     - 51.5
     - 87.2

Before the change the same deck, run by hand with a 4 us window at ss, took
1449 ns to preset vctl from 0 V to vmid. The leakage at ss is 0.028 ps of
static error at 20 uA and 400 MHz, and inside the 0.27 to 0.43 V window it is
23 pA or less. ss at -40 C gave 69.5 ns and ff at 105 C 37.0 ns
(``--at temp=...``). The earlier figure of about 5 nA for the old switches was
the solver's voltage tolerance across a 100 Mohm sense resistor; a held vctl
reads 5.5 pA for them.

Balance point of the detector and pump (``benches/balance/balance.py``)
-----------------------------------------------------------------------

vctl is held at 0.35 V, so the charge entering it each cycle is read, and its
zero is found against the measured tap10 minus tap0 skew (-10, 0 and +10 ps,
two cycles each after three warm-up cycles). The equal run drives both taps
from ``ptap_refbuf``. The real run drives tap0 from ``ptap_refbuf`` and tap10
from a ``ptap_stage`` at code 20, with stage 1 and the detector and converter
gate loads on the taps. The kick run is ``ptap_sample`` alone for 30 cycles
from a uic start. These figures come from the bench script run on the corner's
signoff header and a netlist joined from the block files, outside
``signoff sim``, while the configuration's cell list for the bench was being
changed. About 340 to 520 s of CPU a corner. Figures are equivalent static
error in ps (charge per cycle over the pump slope), schematic.

.. list-table::
   :header-rows: 1

   * - Candidate
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - detector and pump, equal drivers
     - -0.80
     - -0.37
     - -1.43
     - -0.64
     - -0.47
     - +0.21
   * - detector and pump, real drivers
     - -8.04
     - -0.07
     - -10.65
     - -0.64
     - -5.54
     - +0.63
   * - edge-rate share (real minus equal)
     - -7.2
     - +0.31
     - -9.2
     - 0.00
     - -5.06
     - +0.43
   * - comparator charge in the real run
     - -1.52
     - -0.002
     - -1.33
     - -0.006
     - -1.63
     - 0.000
   * - real run including comparators
     - -9.81
     - -0.07
     - -12.21
     - -0.64
     - -7.32
     - +0.63
   * - tap0 and tap10 edge, 20 to 80% (ps)
     - 4.7, 59.3
     - 6.3, 65.2
     - 6.1, 79.5
     - 8.3, 87.2
     - 4.0, 45.2
     - 4.6, 49.7

The old comparator sense filter started 3.9 mV above vctl after the uic start
and drained back with a 20 ns time constant during the very cycles that the
loop bench fitted. "Before" is the blocks as they stood before this change; the
old tt and ss real runs did not yet carry the tap0 detector and converter gate
loads. Converters were not isolated; they have no DC path to vctl.

After the change the sample bench (``make sample``) gives no comparator error
at +-10 mV at any corner (the old filter gave 4 at tt when rerun; the earlier
0 was recorded before the filter was added), comparator offsets of 3.20, 3.67
and 3.13 mV rms (8.72, 10.74 and 6.69 mV worst) for the comparators alone, and
238 sampler devices against 217. The offset run does not mismatch the new
followers, which add an estimated 1.5 to 2.1 mV rms each (fixed-seed draws
outside the bench). ``make pdcp`` gives offsets of -0.41, -0.78 and -0.06 ps,
reset pulses of 19.7, 26.7 and 14.95 ps, up/dn mismatch of -0.08, -0.21 and
-0.06% and filter leakage of 0.029, 0.147 and 0.039 nA at tt, ss and ff. Both
were run before 0.15 fF of wire load was added to the four follower outputs.

Random jitter estimate (``make noise``)
---------------------------------------

An estimate from 40 aC kick sensitivities in one transient and ``.noise`` at
the cycle's bias points (BSIM-CMG default flicker, since the kit's cards set no
flicker parameters), combined with the first-order sampled loop at the K the
bench measures at the corner. The converters' steering noise is kT/C on the
5 fF hold capacitor, sampled once a cycle and referred through the measured
steering gain. Left out: xn and the edge replica nodes (they time falling
edges only), the converters' continuous noise into the trim node, and the
timing noise of the samplers, divider and detector.

.. list-table::
   :header-rows: 1

   * - Figure (estimate, ps rms, 10 kHz to 100 MHz)
     - tt
     - ss
     - ff
   * - rj_rms_ps (budget 3.4, limit 4)
     - 3.53
     - 3.59
     - 2.98
   * - line stages (budget 2.0)
     - 2.23
     - 2.48
     - 1.86
   * - bias, pump and filter (budget 2.0)
     - 2.62
     - 2.52
     - 2.16
   * - converters (budget 1.0)
     - 0.80
     - 0.55
     - 0.88
   * - refbuf, edge, comb and outbuf (budget 1.5)
     - 0.02
     - 0.07
     - 0.01
   * - K (Icp K_DL / C)
     - 0.125
     - 0.071
     - 0.195
   * - CPU (s)
     - 877
     - 753
     - 736

All three columns are from the CI run (``signoff run``, bench ``noise``) of
the commit that brought the start clamps; runs of ``signoff sim
signoff/ptap.toml noise --corner C`` before it read the same totals (3.53, 3.59
and 2.98 ps) in 969, 1000 and 968 CPU seconds. The kick run now ties the hold
bus, vcm and the converters' integrators and steering gates to their held
values until 0.25 ns (``ptap/spice.py``, start clamps), and reads its baseline
from cycles 3 and 4 with the kicks in cycles 5 and 6. Before these changes the
bench stopped at its own baseline check: the uic start dropped the hold bus by
about 38 mV, and in the first pass converter 2's held integrator was pulled
about 10 mV off the bus, so stage 2's delay moved by 8.6 ps between cycles 1
and 2. The largest baseline drift is now 0.12 ps a cycle at tt and every kick
is read. The total stays under 4 ps, but the line stages at tt and ss and the
bias, pump and filter at every corner are over their own shares. The earlier
CI figures (3.23, 3.22 and 3.02 ps) were made on the stiff hold divider that
the hold bus replaced.

The bench was then cut for CI. The kick run and the chain use KLU, and the
``.noise`` sweeps take three points a decade. Runs of ``signoff sim
signoff/ptap.toml noise --corner C`` on that version (estimate, schematic):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - rj_rms_ps
     - 3.529
     - 3.584
     - 2.977
   * - line stages, bias pump and filter, converters, output path
     - 2.23, 2.61, 0.80, 0.02
     - 2.48, 2.52, 0.55, 0.07
     - 1.86, 2.16, 0.88, 0.01
   * - CPU (s): held state, chain, ``.noise``, kick run, whole bench
     - 113, 61, 26, 364, 565
     - 149, 71, 39, 435, 694
     - 176, 67, 27, 385, 655

Against five points a decade the total at tt moved by 0.001 ps, and the same
tt run on the earlier version read 3.5298 ps in 709 CPU seconds. The kick run
still reads its baseline from cycles 3 and 4 with the kicks in cycles 5 and 6.
With the baseline in cycles 2 and 3 the check fails at every corner (stages 3
and 4 at tt, stage 2 at ss, stages 3, 4 and 6 to 9 at ff), and with the start
clamps held through the first pass stage 2 still moves by 3.0 ps from cycle 1
to 2 at tt. Every kick is read, and the largest baseline drift is 0.25 ps a
cycle (ff). The bench stays over 600 CPU seconds at ss and ff. The kick run,
seven cycles at a 2 ps step, is about 60% of it, and the unchanged held-state
run alone took 113 to 176 s with the machine's load.

The bench was then cut again. The loop bench's held-state deck runs here at
a 3 ps maximum step (the loop bench keeps 1 ps) and the chain at 3 ps. The
kicks are behavioural sources, which set no breakpoints, so the kick run
takes about 7385 time points instead of 7794. The ``.noise`` nodes are spread
over three small decks (``noise_line.sp``, ``noise_path.sp``,
``noise_loop.sp``), because every noise analysis repeats the operating point
of its whole deck: the same spectra took 8 CPU seconds instead of 42 at ss
(both forms run by hand). The kick run stays at 2 ps. At 3 ps the held
state's steering gates sit 0.10 mV from those of the 1 ps run at tt. Runs of
``signoff sim signoff/ptap.toml noise --corner C`` on that version, before
the held-state deck took KLU (estimate, schematic), with the second CI run of
the version before it in brackets:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - rj_rms_ps
     - 3.525 (3.529)
     - 3.584 (3.584)
     - 2.981 (2.977)
   * - line stages, bias pump and filter, converters, output path
     - 2.230, 2.610, 0.801, 0.024
     - 2.483, 2.525, 0.551, 0.072
     - 1.854, 2.161, 0.880, 0.010
   * - steering gain (ps/V)
     - 992.3 (988.2)
     - 649.1 (649.6)
     - 1139.4 (1135.9)
   * - CPU (s): held state, chain, ``.noise``, kick run, whole bench
     - 61, 57, 8, 443, 569 (194, 78, 47, 456, 774)
     - 59, 63, 11, 462, 593 (192, 90, 38, 442, 763)
     - 80, 72, 10, 427, 589 (175, 92, 44, 484, 795)

Every kick is read, and the baseline drifts are those of the CI run. The
total moved by at most 0.004 ps and the line, bias and converter blocks by at
most 0.42% (converters at tt, through the steering gain). The output-path
block moved by +6%, -1% and -30% of itself at tt, ss and ff, which is 0.09,
0.05 and 0.29 points of its 1.5 ps budget. Its few single kicks read under
20 ps/fC and move with any change of the kick run's time points.

The runs shared the machine at a load average of 3 to 7. The parts other than
the kick run fell from 311 to 321 CPU seconds a corner to 126 to 162 s, but
the kick run, seven cycles at 2 ps, took 427 to 462 s, as long as in the
busier CI run. The bench is therefore just under 600 CPU seconds a corner
under that load and does not reach 500.

These were tried on the CI run's decks with ngspice by hand, with the estimate
rebuilt from that run's other figures, and not kept:

- The kick run at 3 ps takes 26% fewer Newton iterations, but it moved
  rj_rms_ps by +0.029 ps at tt (bias, pump and filter +1.2%). At ff ngspice
  stopped with a time step too small on ref_in 10 ps after the first falling
  reference edge, also with the edges 0.37 ps off the grid, on Sparse 1.3 and
  with itl4=40. At 2.5 ps it stopped about 50 ps after the second rising edge
  (Sparse 1.3 too), and at 3 ps with xmu=0.4 at 0.39 ns. Gear at 3 ps ran,
  but moved rj_rms_ps at ff by +0.147 ps and left two kicks unread.
- The held state at 4 ps moved the steering gates by 0.39 mV at tt. That adds
  to converter 2's step in the steering run and raised the steering gain by
  1.6% (two ``signoff sim`` runs at tt, stopped in the kick run). At 8 ps the
  deck stopped at ff with a time step too small on ibias.
- ``.noise`` at two points a decade moved the total at ss by 0.002 ps and
  saved about 1 s.

With the held-state deck on KLU as well (the loop bench's change above), the
same command at ss and ff, two runs at once on a machine with about four
other ngspice runs, read rj_rms_ps 3.5843 and 2.9811 ps (3.5843 and 2.9805
before KLU) in 415 and 442 CPU seconds: held state 46 and 56 s, chain
calibration 85 and 97 s in all, kick run 324 and 340 s. The kick run took
about 25% less CPU than in the runs above on the same deck, which is
the machine's load, not the tree.

Stacked stage bias devices (R32)
--------------------------------

The stage's mirror, diode and two starving devices are each two 4-fin
devices at l=42n in series, which keeps the W/L of the old single 2-fin device
and gives it four times the gate area; the bias master Nbp and the edge
detector's replica follow the same stack, and the pump mirror became a stack
as well (``ptap_bias``). The spread of starving current, from a DC run of one
stage with DELVTRAND drawn on its bias devices over 60 fixed seeds (xp held at
0.35 V, vctl 0.35 V), fell from 19.3% to 10.5% at tt, 15.3% to 8.5% at ss and
24.1% to 12.8% at ff (``doc/failures/stage-bias-mismatch.md``). Bit 0 went
from 0.223 to 0.208 fF, because the stacked starving device's drain shares
charge with xp and made the code-0 step 10.26 ps at tt, -40 C
(``doc/failures/stage-code-step-stacked-drain.md``). The runs are ``signoff
sim signoff/ptap.toml line|line_sweep|noise --corner C`` on copies of the
tree with the stacked stage and the converters before their change; "before"
is the CI record. Schematic; noise is an estimate.

.. list-table::
   :header-rows: 1

   * - Point
     - fmin (GHz), before and after
     - fmax (GHz), before and after
     - overlap (%), before and after
     - code step where a stage sits at 200 to 250 ps (ps), before and after
   * - tt, -40 C
     - 1.2630, 1.2727
     - 9.5481, 10.132
     - 97.33, 97.36
     - 9.16, 9.42
   * - tt, 105 C
     - 1.9888, 2.0047
     - 10.058, 10.548
     - 95.94, 95.84
     - 5.61, 6.21
   * - ss, -40 C
     - 0.8772, 0.8878
     - 7.0905, 7.5004
     - 97.23, 97.21
     - 4.98, 5.13
   * - ss, 105 C
     - 1.4117, 1.4286
     - 7.3391, 7.6567
     - 94.11, 93.80
     - 8.34, 8.98
   * - ff, -40 C
     - 1.8277, 1.8332
     - 12.649, 13.466
     - 97.70, 97.57
     - 6.90, 7.55
   * - ff, 105 C
     - 2.8102, 2.8220
     - 13.499, 14.232
     - 97.26, 96.69
     - 4.74, 4.76

The CI form of the line bench took 63 to 96 CPU seconds a point, and the full
sweep 506 to 1010 CPU seconds a point. On the whole vctl grid the largest code
step is 14.65 ps at ss, -40 C (14.05 before) and 11.39 ps at tt, -40 C (9.80
before), both where a stage sits far outside 200 to 250 ps.

.. list-table::
   :header-rows: 1

   * - Corner
     - random jitter (ps), before and after
     - line stages (ps)
     - bias, pump and filter (ps)
     - converters (ps)
     - CPU after (s)
   * - tt
     - 3.529, 3.590
     - 2.23, 2.251
     - 2.61, 2.669
     - 0.80, 0.834
     - 316
   * - ss
     - 3.584, 3.767
     - 2.48, 2.529
     - 2.52, 2.736
     - 0.55, 0.551
     - 300
   * - ff
     - 2.977, 3.073
     - 1.86, 1.900
     - 2.16, 2.225
     - 0.88, 0.939
     - 319

The stacks lower the flicker density at xp to 0.54 of the old at 10 kHz, but
the white floor above 1 MHz sets the 10 kHz to 100 MHz figure, so the line's
share did not fall. The noise runs had the stacked master with the single
pump mirror, which raised the pump current by 2 to 7% and K by about 10% at
tt and ff. The pump mirror is now a stack at 1.5 times the stage current
(R34, below), and CI reruns the noise bench on it.

Band coverage (``make line``)
-----------------------------

The line bench measures one ``ptap_stage`` between a driver stage and a next
stage, with an edge detector on each tap, sampler flops, and the ten
converters in hold on one ``ptap_convbias``. It takes every code at vctl 0.27
and 0.43 V, and every eighth code at 0.35 V. The whole line (refbuf,
``ptap_line``, sampler, comb and outbuf) is run at code 63 and 0.27 V for fmin
and at code 0 and 0.43 V for fmax. Overlap is, for neighbouring codes where
either code reaches into 4.0 to 5.0 GHz, the shared frequency range as a
percentage of the narrower code's range. The code step (R13) is printed over
the whole grid and over the codes where a stage sits at 200 to 250 ps. The
stage-bias-mismatch case forces the trim current to zero and to twice its
held share. Schematic figures.

.. list-table::
   :header-rows: 1

   * - Run
     - fmin (GHz)
     - fmax (GHz)
     - overlap (%)
     - code step, grid and locked (ps)
     - carry step, worst cycle (ps)
     - fmax at trim zero, fmin at trim top (GHz)
     - CPU (s)
   * - tt, 25 C
     - 1.572
     - 9.804
     - 96.40
     - 7.67, 7.40
     - 2.77, 2.86
     - 7.72, 1.97
     - 1277
   * - tt, -40 C
     - 1.261
     - 9.589
     - 97.17
     - 9.80, 9.29
     - 
     - 
     - 2105
   * - tt, 105 C
     - 1.988
     - 10.119
     - 95.88
     - 6.27, 5.70
     - 
     - 
     - 1642
   * - ss, -40 C
     - 0.877
     - 7.126
     - 96.95
     - 14.05, 5.09
     - 1.99, 2.05
     - 5.59, 1.10
     - 2516
   * - ss, 105 C
     - 1.412
     - 7.408
     - 93.75
     - 8.55, 8.38
     - 1.82, 1.98
     - 5.95, 1.75
     - 1691
   * - ff, -40 C
     - 1.823
     - 12.691
     - 97.42
     - 7.45, 7.45
     - 3.39, 3.42
     - 9.88, 2.30
     - 1543
   * - ff, 105 C
     - 2.807
     - 13.577
     - 97.09
     - 4.55, 4.55
     - 2.79, 2.84
     - 10.80, 3.49
     - 1198

The tt rows are from the CI run, which repeated the other five points within
the rounding shown (the carry and trim columns of the tt rows were not read
out). The ss and 105 C row is from ``signoff sim signoff/ptap.toml line
--corner ss --at temp=105``. The tt 25 C, ss -40 C and ff rows were first made
with the bench script on a header written from the corner table and a netlist
joined from the block files, outside ``signoff sim``, before the decks took
the ``minbreak`` option. The
first run at tt through ``signoff sim`` (before the band capacitors were
redrawn) gave code steps of 27.8 ps at 0.27 V and 13.0 ps at 0.43 V between
codes 31 and 32 (``doc/failures/stage-band-weights.md``). A first run at ss
and 105 C through ``signoff sim`` stopped with a time step too small at 50 ns
on the sampler clock source; the decks then gained ``minbreak=0.1p``. At every
point run the stage took its new code at all three strobe phases of the carry
case, and no cycle moved by more than the one-code step. A run takes 20 to 42
CPU minutes, against the 3 minutes of the plan.

In CI the bench now runs a shorter form. It probes codes 0 and 63 at both
vctl ends and each band bit alone at 0.43 V, estimates every code's delay
from them, and measures at 0.27 and 0.43 V only the codes whose estimated
range comes within 5% of 4.0 to 5.0 GHz, with their neighbours, in slots
ordered by estimated delay. It sweeps more codes if the estimate's own error
calls for it, and fails if any are still missing. fmin and fmax come from the
whole line as before. ``make line`` runs the bench ``line_sweep``
(``PTAP_LINE_SWEEP=full``), which measures as above. Runs of ``signoff sim
signoff/ptap.toml line --corner C --at temp=T`` with two workers, schematic:

.. list-table::
   :header-rows: 1

   * - Point
     - fmin (GHz)
     - fmax (GHz)
     - overlap (%)
     - locked code step (ps)
     - codes measured
     - CPU (s)
   * - tt, -40 C
     - 1.2640
     - 9.5878
     - 97.36
     - 9.16
     - 0 to 49
     - 1056
   * - tt, 105 C
     - 1.9889
     - 10.119
     - 96.03
     - 5.61
     - 4 to 55
     - 1013
   * - ss, -40 C
     - 0.8782
     - 7.1265
     - 97.17
     - 4.98
     - 0 to 26
     - 874
   * - ss, 105 C
     - 1.4127
     - 7.4092
     - 94.00
     - 8.34
     - 0 to 30
     - 638
   * - ff, -40 C
     - 1.8285
     - 12.688
     - 97.63
     - 6.90
     - 0 to 63
     - 1044
   * - tt, -40 C, band bits 0 and 5 swapped
       (``tests/faults/stage_band_bits_swapped.patch`` in a copy)
     - 1.2640
     - 9.5874
     - -30.20 (codes 31 and 32)
     - 273.2
     - 0 to 63
     - 1554

ff at 105 C was not run in this form before CI. The figures agree with the
last CI run of the full sweep within its rounding, and overlap within 0.01
points. The form misses its 300 CPU seconds a point by a
factor of 2 to 3.5, because both decks run at a 2 ps maximum step: the whole
line at code 63 and 0.27 V alone takes 139 to 256 s, the probes 71 to 143 s,
and 27 to 64 codes reach 4.0 to 5.0 GHz. A 5 ps step in the stage deck and a
10 ps step in the whole-line deck each stopped with a time step too small.
Under the band-bits fault every code reaches the band, so the fault would
cost about 1500 CPU seconds at each of six points in CI, and it is not
entered as a ``[[fault]]`` yet.

Shorter CI form of the line bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The CI form picks its codes and prints its three figures as before, with
three changes to its decks and slots.

* The seven idle converters of the stage deck are one instance, whose pin
  currents F sources copy six more times onto the shared nets. On the tt,
  -40 C probe deck the stage delays matched seven instances within 0.0002 ps
  (rising) and 0.0014 ps (falling), at 51.5 s of CPU against 69.8 s.
* A sweep slot lasts 1.08 times the estimated delay plus 70 ps in each phase
  (1.15 times plus 100 ps before), and its low phase also covers the next
  code. A slot counts only if the output edge came at least 30 ps before the
  input's next edge in both phases and the measured stage held the slot's
  code at its input edge. Other codes are measured again, first with slots
  for 1.3 times their own estimate, then with the long slots. The probe runs
  again only the points that a guess left short.
* The whole-line runs end 1.03 periods after the launch instead of 1.1, and
  run again at full length if tap10 has not risen.

Both decks keep the 2 ps step (``doc/failures/line-step-converter-pulse.md``).
Launching the whole line's rising edge 1.5 stage delays behind the falling
one, instead of a quarter period, moved fmax by +0.27% at tt and -40 C and
+0.48% at ff and -40 C, so the quarter period stays. Runs of ``signoff sim
signoff/ptap.toml line --corner C --at temp=T`` in a copy of the tree, one
worker, two points at a time, schematic. The CI figures in brackets are from
the second CI run of the period-step tree. CPU time on this machine moved by
up to 35% with its load (the same tt, -40 C sweep deck took 412 s and 302 s),
so the simulated time is given as well.

.. list-table::
   :header-rows: 1

   * - Point
     - fmin (GHz)
     - fmax (GHz)
     - overlap (%)
     - codes measured
     - stage and whole-line decks (ns simulated)
     - CPU (s)
   * - tt, -40 C
     - 1.2640
     - 9.5878
     - 97.38 (97.36)
     - 50 (50)
     - 103 and 12.3 (114 and 12.9)
     - 893 (1406)
   * - tt, 105 C
     - 1.9889
     - 10.119
     - 95.87 (96.03)
     - 52 (52)
     - 90.0 and 8.5 (101 and 8.9)
     - 827 (1180)
   * - ss, -40 C
     - 0.8782
     - 7.1265
     - 97.22 (97.17)
     - 29 (27)
     - 99.8 and 17.2 (83.5 and 18.1)
     - 793 (1216)
   * - ss, 105 C
     - 1.4127
     - 7.4092
     - 94.22 (94.00)
     - 32 (31)
     - 76.5 and 11.6 (70.3 and 12.2)
     - 637 (947)
   * - ff, -40 C
     - 1.8285
     - 12.688
     - 97.65 (97.63)
     - 64 (64)
     - 107 and 8.8 (119 and 9.3)
     - 725 (1428)
   * - ff, 105 C
     - 2.8090
     - 13.576
     - 97.25 (97.25)
     - 47 (48)
     - 72.6 and 6.3 (82.6 and 6.6)
     - 717 (983)
   * - tt, -40 C, band bits 0 and 5 swapped
       (``tests/faults/stage_band_bits_swapped.patch`` in a copy)
     - 1.2640
     - 9.5874
     - -29.91 (-30.20)
     - 64 (64)
     - 139 and 12.3
     - 1190 (1554)

fmin and fmax are those of the CI run. Against the CI records, the median
stage delay of each point and vctl end came out 0.1 to 0.8 ps shorter, and
code 32 at 0.27 V came out 1.3 to 3.7 ps longer at tt and at ff and 105 C,
because a slot's delay depends on the slots before it. The overlap moved by
-0.16 to +0.22 points. The probe at ss and -40 C read code 0 at 0.43 V as
143.4 ps in its first slot, against 141.1 ps in the CI run's longer one. The
earlier probe read code 63 at 0.43 V with a low phase too short for that
code's fall (303.1 ps, about 307.4 ps with a longer low phase), which the new
slot checks catch.

The form still misses 300 CPU seconds a point by a factor of 2.1 to 3, and
the band-bits fault costs about 1200 s. Three parts set the rest at tt and
-40 C: the whole line at code 63 and 0.27 V (10.5 ns of the whole-line deck,
238 s), the two sweeps (59.5 and 28.1 ns of the stage deck for 50 codes,
480 s) and the probes (124 s). At ss the tighter slots cost more time than
they save. At -40 C the driver's latch window at code 7 came to 71 ps, too
short at that corner, so six codes ran again at each ss point, and the
estimate's larger error (4.1 and 4.2%) added one code. The stage deck then
simulated 99.8 and 76.5 ns against the CI run's 83.5 and 70.3 ns, and the
CPU fell only through the smaller deck. The full sweep (``make line``) shares
the stage deck but was not rerun.

Superposed CI form of the line bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In CI the line bench now runs only the stage deck, in three runs a point.

* The probe measures code 0 and code 63 at both vctl ends. fmin and fmax are
  one over the stage delay at code 63 and 0.27 V and at code 0 and 0.43 V,
  because the combiner gives one output edge a stage delay.
* Each band bit alone is measured at both ends. Every code's delay at each
  end is then code 0's delay plus the weights of its set bits.
* The two neighbouring pairs of least overlap on that table, and code 31,
  are measured. Those codes carry their measured delays, and the overlap row
  is the least over the serving pairs of the table. Code 31 and code 63 check
  the sum of the bits. If any checked code is more than 3% off its summed
  delay, the bench measures every serving code instead, as the earlier form
  did.

Each vctl step keeps the code, and each following slot's high phase also
covers the driver's faster fall (``doc/failures/line-slot-driver-fall.md``).
Runs of ``signoff sim signoff/ptap.toml line --corner C`` (both temperatures)
in copies of the tree, the three corners at once, one worker a point,
schematic. In brackets are the earlier form's figures in the CI run on the
commit that recorded the CPU cut, where fmin and fmax came from the whole
line and overlap from every serving code.

.. list-table::
   :header-rows: 1

   * - Point
     - fmin (GHz)
     - fmax (GHz)
     - overlap (%)
     - least pair
     - largest check off its sum (%)
     - codes measured
     - probe, bits and check (ns simulated)
     - CPU (s)
   * - tt, -40 C
     - 1.2630 (1.2640)
     - 9.5481 (9.5878)
     - 97.33 (97.38)
     - 0 and 1
     - -1.27 (63 at 0.43 V)
     - 9
     - 10.0, 10.8, 4.1
     - 170 (1012)
   * - tt, 105 C
     - 1.9888 (1.9889)
     - 10.058 (10.119)
     - 95.94 (95.87)
     - 6 and 7
     - -0.99
     - 11
     - 10.0, 8.4, 5.0
     - 170 (875)
   * - ss, -40 C
     - 0.8772 (0.8782)
     - 7.0905 (7.1265)
     - 97.23 (97.22)
     - 0 and 1
     - -1.32
     - 9
     - 10.0, 14.3, 5.5
     - 190 (1028)
   * - ss, 105 C
     - 1.4117 (1.4127)
     - 7.3391 (7.4092)
     - 94.11 (94.22)
     - 1 and 2
     - +0.77
     - 9
     - 10.0, 10.8, 3.9
     - 162 (825)
   * - ff, -40 C
     - 1.8277 (1.8285)
     - 12.649 (12.688)
     - 97.70 (97.65)
     - 3 and 4
     - -1.38
     - 10
     - 10.0, 8.4, 4.0
     - 160 (994)
   * - ff, 105 C
     - 2.8102 (2.8090)
     - 13.499 (13.576)
     - 97.26 (97.25)
     - 19 and 20
     - -1.31
     - 13
     - 10.0, 6.7, 6.3
     - 161 (713)

The summed delays lie 0 to 1.4% above the measured ones at the larger codes,
because the delay grows a little less than the load. The overlap moved by at
most 0.11 points against the CI run's full measurement of the serving codes,
and in the five runs made on the way to this form it moved by up to 0.3
points at one point, with the slots before the measured ones. Each bit took
0.91 to 1.08 times its binary share of the code-63 delay. fmin lies within
0.11% of the whole line's, and fmax 0.3 to 1.0% below it, so the stage's
fmax is the lower figure. Code 0 at 0.43 V read 141.1 ps at ss and -40 C
after a vctl step from 0.27 V and 143.4 ps as the first slot of an earlier
probe, so a stage's delay depends on the slots before it by up to about 1.5%
(the open band plates have no DC path, ``band-plate-operating-point`` on
``signoff/pending``). The whole line at the end codes stays in ``make line``.

The band-bits fault (``tests/faults/stage_band_bits_swapped.patch``, applied
to a copy) costs 195 to 348 CPU s a point in the same form, because the bits
whose capacitors are swapped need slots for code 63. The overlap reads
-30.40 and -42.01% at tt, -34.93 and -188.17% at ss, and -22.94 and -118.10%
at ff (-40 and 105 C), against the row's 10%, so it is entered as a
``[[fault]]`` on ``band_overlap``. These runs took the same commands in
patched copies, one or two corners at a time. The fallback that measures every
serving code, taken when a check is more than 3% off its sum, was not reached
in any run of this form.

CI on the commit that brought this form read the same figures at all six
points, in 128 to 175 CPU s a point, and the ``faults`` item passed in 321 s
(68.4 minutes in all, SIGNOFF OPEN).

Mismatch jitter at ss (``benches/mismatch/mismatch.py``)
--------------------------------------------------------

The line is built from ``ptap_refbuf``, ``ptap_bias``, ``ptap_line``,
``ptap_comb`` and ``ptap_outbuf``, driving a BUFx12f input and 20 fF. Every
device carries a fixed-seed DELVTRAND of sigvt1/sqrt(nfin), drawn by seed
name and device path. The band code (6) comes from the nominal line, and vctl
and K_DL for a 2.0 ns line delay from two held runs per seed. The converters
are released after one cycle and settle for 48 cycles. vctl is then corrected
once, and clk_out is measured over two reference cycles 16 cycles later. These
runs were made with the bench script on the ss header and a netlist joined
from the block files, outside ``signoff sim``; correction mode on the full
schedule was run for seed alder only. Schematic figures.

.. list-table::
   :header-rows: 1

   * - Run
     - period jitter pp (ps)
     - line delay error before and after correction (ps)
     - interval residual rms (ps)
   * - alder, correction, 48 cycles
     - 14.46
     - 56.65, 2.04
     - 3.76
   * - alder, correction, 22 cycles (too short)
     - 11.96
     - 24.67, 3.02
     - 3.08
   * - birch, correction, 22 cycles (too short)
     - 6.34
     - -5.87, 1.24
     - 1.78
   * - fallback: rowan, alder, birch, cedar, hazel
     - 86.07, 62.47, 45.92, 48.74, 59.65
     - within +-2.81 after
     - 13.5 to 22.2

The converter time constant at ss is 6 to 7 cycles, not the 2.7 of the tt
array run, so the first 22-cycle schedule left the trims unsettled and was
lengthened to 48 cycles. After 48 cycles the converters still leave about a
tenth of the stage mismatch (``doc/failures/mismatch-residual-at-ss.md``),
which sets alder at 14.46 ps against the specification's 14 ps. Each trim
ended at least 196 mV from its rail (alder). Alder's fallback ratio is 62.47
over 14.46, 4.3. A correction worker simulates 135 ns and took 3223 CPU
seconds, a fallback worker about 450, so the whole bench is about 4.5 CPU
hours. In CI the bench runs two workers and stops at its 20-minute limit, so
the jitter row is not measured there.

In CI the bench now runs seed alder, the first of its five, to its end in
correction and fallback on two workers (``PTAP_MISMATCH_SEEDS=alder``), and
``make mismatch`` runs all five (bench ``mismatch_seeds``). A run of that CI
form with ``signoff sim signoff/ptap.toml mismatch --corner ss`` on the tree
with the hold bus and the refresh timed by detector 9 took 48.5 minutes
(schematic):

.. list-table::
   :header-rows: 1

   * - Figure
     - alder
   * - band code, vctl, K_DL
     - 6, 0.3266 V, -6.466 ns/V
   * - period jitter pp, correction (ps)
     - 16.26
   * - period jitter pp, fallback (ps), ratio
     - 59.45, 3.66
   * - line delay error before and after the vctl correction (ps)
     - 34.36, 19.57
   * - interval residual rms, correction and fallback (ps)
     - 4.09, 18.57
   * - converter time constant (cycles)
     - 7.77
   * - nearest trim to a rail (mV)
     - 204
   * - CPU (s): code runs, search runs, correction, fallback, whole bench
     - 113, 260, 2698, 385, 3455

The converter time constant at ss is now 7.77 cycles, so the 48 settle cycles
are 6.2 time constants, and the line delay error after the correction is
19.57 ps against 3 ps. The bench fails its own checks on both counts and
signoff reads its figures as not measured. A second run with KLU in the deck
read the same figures within 0.012 ps and took more CPU (3487 s), so the deck
keeps the default solver. The other four seeds were not run on this tree.

The CI form now settles for 63 cycles, 8.1 time constants at 7.78 cycles,
before the first vctl correction. With no pump the trims' common mode walks
the line delay by 0.9 to 1.5 ps a cycle in seed alder (from -24 ps at cycle 8
to +34 ps at cycle 49 in the run above), so one correction and 14 resettling
cycles cannot end within 3 ps. The bench therefore corrects vctl a second
time, two cycles before the measured ones. That step's gain is the line's
answer two cycles after the first step less two cycles of the walk, and the
step aims at the error expected halfway through the measured cycles. Every
delay the deck reads is a trig and targ measure, since a measured time keeps
only seven digits (0.1 ps at 100 ns). The settling cycles of the correction
run step at most 4 ps. From a quarter period before the measured cycles, a
PWL source with a corner every 3.6 ps holds every step at 1.9 ps or less, and
the bench fails a run with a longer step there. The fallback run keeps 2 ps
throughout.

We compared the two steps on the old schedule (48 cycles, one correction,
alder, schematic, the correction run by hand in a copy of the tree):

.. list-table::
   :header-rows: 1

   * - Figure
     - 2 ps (CI run above)
     - 4 ps, 1.9 ps when measured
   * - period jitter pp, correction (ps)
     - 16.26
     - 15.97
   * - line delay error before and after the correction (ps)
     - 34.36, 19.57
     - 34.46, 19.39
   * - interval residual rms (ps)
     - 4.09
     - 4.07
   * - converter time constant (cycles)
     - 7.766
     - 7.777
   * - time points, CPU of the correction run (s)
     - 68410, 3081 (CI)
     - 39983, about 2150

Tap edges moved by up to 0.28 ps. The jitter moved by 0.29 ps, all of it in
the wrap interval, which carries the line delay error. On the first 8.5 ns of
the CI correction deck KLU saved about 5%, within the machine's load, so the
deck keeps the default solver.

A run of the new form with ``signoff sim signoff/ptap.toml mismatch --corner
ss`` (schematic, alder, beside three other workers' runs):

.. list-table::
   :header-rows: 1

   * - Figure
     - alder
   * - band code, vctl, K_DL
     - 6, 0.3266 V, -6.466 ns/V
   * - period jitter pp, correction and fallback (ps), ratio
     - 14.65, 59.46, 4.06
   * - line delay error before the first correction (ps), step
     - 53.06, 8.21 mV
   * - error after 14 resettling cycles (ps), walk (ps a cycle)
     - 14.41, 0.87
   * - step gain (ns/V), second step
     - -6.59, 2.52 mV
   * - line delay error in the measured cycles, correction and fallback (ps)
     - 0.35 and 1.27, 1.32
   * - time constants before the correction, time constant (cycles)
     - 8.10, 7.78
   * - interval residual rms, correction and fallback (ps)
     - 4.31, 18.57
   * - nearest trim to a rail (mV)
     - 191
   * - CPU (s): code, search, correction, fallback, whole bench
     - 120, 252, 2433, 507, 3312

The jitter row is now measured, 14.65 ps against 14. In the measured cycles
the wrap interval is 205.5 and 207.5 ps against 192 to 203 ps for the others,
because the converters are still working off the second step. The bench took
44 minutes of wall time. The other four seeds were not run.

Five seeds on the stacked stage and the repaired converters
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make mismatch`` (``signoff sim signoff/ptap.toml mismatch_seeds --corner
ss``, five workers, 8329 CPU s, 1865 s wall) on a copy of the tree with the
stacked stage and the PTAT-referenced converters. The schedule follows the
stated converter time constant of 7.78 cycles: 66 settle cycles and 14
resettle cycles. c is converter 1's coupling from two held runs with its
steering gate 10 mV either side of the held level. Schematic.

.. list-table::
   :header-rows: 1

   * - Seed
     - jitter, correction (ps)
     - jitter, fallback (ps)
     - ratio
     - residual (ps rms)
     - nearest trim to a rail (mV)
     - vctl correction error (ps)
     - time constant (cycles)
     - c
   * - alder
     - 8.551
     - 22.547
     - 2.64
     - 1.705
     - 279
     - 0.615
     - 7.88
     - 0.0946
   * - birch
     - 4.905
     - 18.929
     - 3.86
     - 1.825
     - 266
     - -0.256
     - 10.26
     - 0.1164
   * - cedar
     - 8.109
     - 28.858
     - 3.56
     - 1.543
     - 297
     - -0.210
     - 5.92
     - -0.0076
   * - hazel
     - 19.484
     - 25.376
     - 1.30
     - 4.894
     - 251
     - -0.205
     - 3.95
     - 0.1493
   * - rowan
     - 17.681
     - 39.528
     - 2.24
     - 3.669
     - 138
     - 4.501
     - 153.56
     - -0.0136

The stacked stage brings fallback jitter down from 59.5 ps to 18.9 to 39.5 ps,
and three seeds meet 14 ps in correction, but hazel reads 19.48 ps and rowan
17.68 ps. hazel's converters settle fast (3.95 cycles) and still leave 4.89
ps rms between intervals, which the integrators' DC gain near 30 does not
explain alone; rowan's do not settle within the run (153.6 cycles), so its
vctl correction misses 3 ps. birch settled for 6.4 time constants, under the
bench's eight. hazel's fallback run leaves -3.79 ps of line delay error in
the measured cycles after its one vctl correction, over the bench's 3 ps, so
``mismatch_correction`` misses in CI now that CI runs hazel. The worst coupling, hazel's 0.149, raises the worst model K of
0.205 to 0.237, under 0.25. CI now runs hazel. Before this change, on the
2-fin stage, the same bench read 14.79 ps for alder (CI form, 66 settle
cycles, c 0.068), and with the stacked stage but the earlier converters
20.25 ps (converter time constant 180 cycles, c 0.091).

Reference spur with mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The mismatch bench now reads the first reference spur from both edges of
clk_out over the measured cycles of each run (``ptap.measure.spur_dbc``, as
the loop bench does), and prints the rms difference between the output
periods beside it in both modes. ``signoff sim signoff/ptap.toml mismatch
--corner ss`` on the tree with detector 10 on stage 10's node, seed hazel:
-29.8 dBc at 4.92 ps rms in correction and -24.8 dBc at 7.00 ps rms in
fallback. Jitter, coupling and the line delay errors read as before (19.20
and 24.95 ps, c 0.174, 0.23 and 3.14 ps), 1352 CPU s for the two main runs.
Schematic. The datasheet sets these beside the expected spur of a given
interval rms.

Supply ripple (``make ripple``)
-------------------------------

``ptap_refbuf``, ``ptap_bias``, ``ptap_line`` (with its converters held at
mid-scale), ``ptap_comb`` and ``ptap_outbuf`` sit on one vdd that carries a
10 mV sine at 50 MHz. The reference source (500 ohm behind 2 fF), the clock
load (a BUFx12f and 20 fF) and the controls stay on clean supplies. The band
code comes from the stage delays at vmid, as in the loop and mismatch benches,
and the converters start from the loop bench's held state with start clamps.
The deck finds the lock point itself with three vctl corrections, and the
ripple starts with the last of them, so the clean and rippled runs lock at
the same vctl. vctl is then held, so the loop is open in this bench and does
not correct the ripple. clk_out is measured over ten reference cycles (100
periods, one whole ripple period) at 2 ps or less.

The figures are from the schematic, run with ``signoff sim signoff/ptap.toml
ripple --corner tt`` and ``--corner ss`` on one core:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - band code, lock vctl, line gain (ns/V)
     - 19, 0.3540 V, -8.84
     - 8, 0.3362 V, -7.36
   * - line delay error in the clean measured cycles, worst (ps)
     - -0.28
     - -0.24
   * - line delay swing with ripple (ps)
     - 9.21
     - 13.91
   * - period jitter pp, clean (``jitter_pp_clean_ps``)
     - 1.92
     - 2.44
   * - period jitter pp, rippled (``jitter_pp_ps``, stretch, at most 3)
     - 7.76
     - 11.95
   * - CPU and wall time of the bench (s)
     - 1263, 1265
     - 1122, 1122

The stretch row misses at tt and ss. At tt the nine inner periods move by
about +-0.6 ps with the ripple, but the wrap period (last tap10 to tap1)
moves from -4.6 to +3.1 ps, because it takes the whole line delay swing,
which nothing corrects with vctl held and the converters in hold.

At ff the clean run first stopped with a time step too small on node
``load`` at 0.536 ns, just after the first reference edge. The bench now runs
a run that stops there again at a 2 ps maximum step throughout. The ff run on
that bench (``signoff sim signoff/ptap.toml ripple --corner ff`` before the
bench was renamed ``ripple_study``) got through, but the held line drifts: the
lock rows read 2.78, -40.73 and 4.73 ps, and the clean measured rows 1.58 to
10.28 ps, about 1 ps a cycle, as the converters' trim sum falls at ff
(``converter-trim-sum-ff`` on ``signoff/pending``). The clean run's 3 ps lock
tolerance fails the bench, so ff has no figure. The rippled run read 14.18 ps
peak to peak on that drifting line, which is no ripple figure. Because of this
failure the bench is ``ripple_study`` and runs outside CI (``make ripple``),
and the stretch row ``ripple_jitter`` is not measured in CI. A run takes about
20 minutes a corner, over the 5 minutes of the architecture's bench table,
because each of the two runs spends about 9 minutes on its 20 ns of measured
cycles at 2 ps.

Closed loop at three corners (``make corners``)
-----------------------------------------------

The loop bench in the CI run (``signoff run``, bench ``loop``). Calibration is
on the whole IP with vctl forced; K is the pump current at the lock vctl times
the line gain over the loop capacitor. The settling run carries the
transistor refbuf, detector, pump, filter, bias, samplers and converters' bias
around the behavioural line; the transistor run is the whole IP.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - band code, lock vctl (V)
     - 16, 0.3546
     - 5, 0.3326
     - 34, 0.3726
   * - line gain (ns/V), pump (uA)
     - -8.24, 18.05
     - -6.99, 14.31
     - -8.79, 23.02
   * - K calibrated, at cscale 0.85
     - 0.124, 0.146
     - 0.072, 0.098
     - 0.198, 0.198
   * - settling run cycles, start error (ps), start step of vctl (mV)
     - 49, -56.2, 3.24
     - 83, -46.9, 2.61
     - 40, -67.7, 4.34
   * - settling run d (ps) and K, small-signal fit
     - -0.91, 0.123
     - -1.94, 0.084
     - -0.49, 0.228
   * - transistor run error by cycle (ps), step cycle in brackets
     - -6.5, -2.8, (-13.3), 3.6, 9.5, 5.1, 3.8, 4.4, 4.5, 4.0, 3.5, 3.0
     - -9.0, -8.5, (-14.3), 0.5, 3.7, 5.0, 6.2, 5.6, 5.2, 4.8, 4.5, 4.2
     - -4.7, 7.7, (2.8), -1.7, 0.7, 3.8, 0.9, -0.5, 2.3, 3.8, 0.8, 1.4
   * - transistor run fit: d (ps), K, residual (ps)
     - no decay fits
     - 5.08, 0.77, 0.58
     - 1.73, 0.86, 1.33
   * - line delay change after the step cycle (ps)
     - +6.84
     - +4.79
     - -14.53
   * - spur, both edges, last two cycles (dBc)
     - -38.2
     - -35.5
     - -25.6
   * - power, last four cycles (mW)
     - 0.45
     - 0.36
     - 0.59
   * - output edges per reference cycle
     - 10
     - 10
     - 10
   * - CPU: calibration, settling, transistor, whole bench (s)
     - 553, 863, 816, 2581
     - 510, 1294, 840, 3123
     - 547, 615, 877, 2361

The settling-run d and K are the small-signal fit that the bench now makes
(from the cycle where the record is within 10 ps of its end), applied to the
CI run's records; that run itself fitted the whole record and read -1.71,
-2.50 and -0.73 ps with residuals near 1 ps, and judged none of the three
settled. No transistor run gives one exponential after the release and the
step, so the loop is not locked by the bench's verdict at any corner. The
earlier tt run on the refresh netlists, before the start step of vctl was
compensated, started at -33 ps and fitted K 0.48 with a 2.0 ps residual
(``doc/failures/loop-follower-start-kick.md``).

The table above is the CI run of the last landing. On this tree (hold bus,
refresh timed by detector 9, converters started from ``loop_midscale.sp``)
the loop bench was run once at each corner with ``signoff sim signoff/ptap.toml
loop --corner C`` and the blocks on vctl started from the settling run's state;
the transistor run has 14 cycles with the step at edge 5. Schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - band code, lock vctl (V), K calibrated
     - 16, 0.3546, 0.123
     - 5, 0.3324, 0.072
     - 33, 0.3696, 0.197
   * - settling run d (ps) and K
     - -0.89, 0.121
     - -1.97, 0.084
     - -0.52, 0.227
   * - transistor run error by cycle (ps), step cycle in brackets
     - -32.5, -27.6, -20.2, -14.1, (-19.9), -7.4, -6.3, -5.7, -5.2, -4.8,
       -4.4, -4.1, -3.7, -3.3
     - -27.0, -22.1, -17.7, -13.6, (-20.1), -6.4, -4.7, -4.4, -4.2, -4.0, -3.8, -3.6,
       -3.4, -3.3
     - -42.1, -35.9, -23.5, -16.2, (-24.5), -6.1, -2.6, -4.5, -4.9, -5.5,
       -5.1, -2.8, -1.1, -1.0
   * - transistor run fit: d (ps), K, residual (ps)
     - -2.17, 0.159, 0.122
     - -3.49, 0.431, 0.182
     - no decay fits
   * - spur, both edges, last two cycles (dBc)
     - -41.5
     - -44.9
     - none: 19 falling edges for 20 rising
   * - power, last four cycles (mW)
     - 0.42
     - 0.33
     - 0.54
   * - whole bench CPU (s)
     - 3140
     - 3708
     - 4053

The start still kicks vctl about 3 mV up, since the kick comes from the uic
start of the samplers' followers and not from their initial values, and vctl
then falls about 0.5 mV a cycle more than the pump explains for some five
cycles. The earlier runs on this tree, with the blocks on vctl started from an
operating point less the kick, started near -6.5 and -9.0 ps at tt and ss but
drifted by 12.5 and 12.6 ps over the held cycles; at tt that run fitted K
0.070, residual 0.080 ps and d -5.67 ps, and at ss no decay. After the step
the first cycle corrects 1 to 2 ps more than the loop alone at tt and ss. The
settling run at tt read settled False in the run above, because an extra last
cycle of that version of the bench read -0.50 ps against -0.87 ps before it;
the bench now reads the state one cycle before the end and keeps the record
as before.

Start clamps (this tree). ngspice's uic start sets node voltages but not the
charges inside the transistor models, so its first time step moved vctl and
every other high-impedance node (``doc/failures/loop-follower-start-kick.md``).
The loop decks now tie every node they start from a state to its initial value
until 0.4 ns. Runs at tt, each the transistor deck of a ``signoff sim
signoff/ptap.toml loop --corner tt`` run folder, rerun by hand with the
clamps named. Schematic.

.. list-table::
   :header-rows: 1

   * - Start
     - error by cycle (ps), step cycle in brackets
     - fit: d (ps), K, residual (ps)
   * - uic only (the bench run of the last landing, repeated)
     - -32.4, -27.6, -20.1, -14.0, (-19.9), -7.4, -6.2, -5.7, -5.2, -4.8,
       -4.4, -4.1, -3.7, -3.3
     - -2.08, 0.155, 0.125
   * - vctl and the converters' integrators, steering gates, hold bus and
       vcm clamped (the bench run on that version)
     - -7.0, 2.3, 6.1, 9.5, (1.3), 11.3, 9.7, 8.6, 7.4, 6.1, 4.9, 3.9, 3.1,
       2.4
     - -7.37, 0.079, 0.104
   * - every started node clamped, also the bias, pump, filter and samplers
     - -7.3, -2.0, -2.0, -2.2, (-13.0), -1.7, -1.7, -1.7, -1.7, -1.8, -1.9,
       -1.9, -1.8, -1.7
     - -1.80, 0.306, 0.060
   * - as the last, with a 1.46 fC charge taken from vctl at 9.5 ns in place
       of the reference step
     - -7.3, -2.0, -2.0, -2.2, (1.6), 5.8, 5.0, 4.3, 3.5, 2.7, 2.0, 1.4, 1.0,
       0.6
     - -5.90, 0.073, 0.092

The settling run's K was 0.112 (tt, d -0.81 ps). With only vctl and the
converters clamped, vctl still fell 0.46 to 0.7 mV at each reference edge; a
0-V probe in each block's vctl pin put that charge in the pump, which sank 15
to 60 uA while both switches were on, because its replica amplifier (vbp on
200 fF) started off its settled value. With every started node clamped the
loop holds lock through the release and the step: the step cycle corrects
+1.29 ps, the record moves by only about 0.4 ps after it, and 0.1 ps wiggles
set the fitted K, so K agrees with the settling run's in neither form of the
step. The spur over the last two cycles reads -45.6 dBc on that record. The
charge-step variant is not the bench's stimulus; it was run to see the loop's
decay on transistors, which falls about 0.8 ps a cycle for four cycles before
it slows.

The CI run of the start-clamp commit (``.ci/run`` on a clean clone, bench
``loop``, every started node clamped). Schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - band code, lock vctl (V), K calibrated
     - 16, 0.3540, 0.123
     - 5, 0.3321, 0.072
     - 33, 0.3689, 0.198
   * - settling run: e(0) (ps), d (ps), K
     - -36.5, -0.94, 0.124
     - -35.1, -1.96, 0.084
     - -38.0, -0.50, 0.221
   * - transistor run error by cycle (ps), step cycle in brackets
     - -7.4, -2.2, -2.3, -2.5, (-13.4), -2.1, -2.1, -2.0, -2.0, -2.1, -2.1,
       -2.1, -2.0, -1.9
     - -9.9, -4.6, -4.7, -4.6, (-14.7), -3.9, -4.1, -4.0, -4.0, -3.9, -3.8,
       -3.7, -3.6, -3.5
     - -5.3, -2.3, -2.0, -1.9, (-15.1), 0.6, 5.4, 1.0, -0.9, -3.3, -2.6, 0.7,
       0.7, -0.7
   * - correction after the step cycle (ps)
     - +1.32
     - +0.77
     - +5.73
   * - transistor run fit: d (ps), K, residual (ps)
     - no decay fits
     - no decay fits
     - -1.19, 0.315, 2.09
   * - spur, both edges, last two cycles (dBc)
     - -46.0
     - -42.1
     - -30.5
   * - power, last four cycles (mW)
     - 0.42
     - 0.33
     - 0.54
   * - whole bench CPU (s)
     - 3089
     - 3562
     - 2740

At tt and ss the loop holds lock through the release and the step, but the
record after the step moves by under 0.5 ps, so the bench fits no decay and
prints no static error; at ff the cycle after the step corrects 5.7 ps against
about 2 ps from the loop alone and the record rings for the rest of the run.
In the ff record vctl moves by under 0.4 mV after the step, while the
integrators of converters 1 and 10 swing by up to 15 mV with a period of about
five cycles (read from the run's saved waveforms), so the ringing is in the
converter array's answer to the step that converter 1 reads.

How the transistor run reached lock
-----------------------------------

These notes were kept in the README while the loop bench was being brought
up, and the runs they quote are in the tables above.

- Two repairs of the converters came first. In hold the integrators share a
  bus that only the common-mode loop drives, and the refresh runs in both
  modes, so release moves the line by +0.26 and -0.52 ps in the converter
  array (it stepped -4.3 and -8.2 ps before). The refresh is timed by edge
  detector 9's pulse, in the second half of stage 10, where a trim change that
  reaches the stage in flight costs a ninth of what it cost in stage 1
  (``doc/failures/conv-refresh-stage-straddle.md``).
- The start of every transient was the other fault. ngspice's uic start sets
  the node voltages but not the charges inside the transistor models, so its
  first time step kicked vctl by about 3 mV, the hold bus by tens of
  millivolts, and the pump's replica amplifier off its level for several
  cycles, and the transistor runs drifted by 12 to 16 ps before their step.
  The loop and noise decks now hold every node they start from a state
  through switches that open before the first reference edge
  (``doc/failures/loop-follower-start-kick.md``).
- On that start the transistor runs at tt and ss held lock through the
  converters' release and a 10 ps reference phase step (CI of the start-clamp
  commit: -1.89 to -2.13 ps and -3.49 to -4.11 ps in the nine cycles after
  it, ten output edges every cycle), and the step cycle corrected with the
  right sign (+1.32 and +0.77 ps). The record then moved by under 0.5 ps, so
  no decay fitted. A phase step passes through the line in one cycle, and
  only K times the step is left to decay, so the bench now steps the
  reference period instead (below). At ff the cycle after the step corrected
  5.7 ps where the loop alone gives about 2, and the record rang between +5.4
  and -3.3 ps.
- A charge step on vctl, tried at tt outside the bench, decayed on
  transistors but fitted K 0.073 against 0.112 with the offset free.

Closed loop with the reference period step
-------------------------------------------

The transistor run now steps the reference period by +10 ps, so the line holds
a phase error until the loop has moved its delay (R28). The static error d is
the mean error over the two whole cycles in lock before the step, and the fit
finds A and K of e(n) = d + A (1 - K)^n from the step cycle on with d given
(R29). ``locked`` follows the specification's verdict; the K agreement and the
fit residual are rows of their own.

First form, the converters released at the refresh of cycle 1 and d and the
spur read over cycles 6 and 7, with the step at edge 8 and 17 cycles in all.
One run at each corner with ``signoff sim signoff/ptap.toml loop --corner C``
in its own copy of the tree, the three at once beside three other benches.
The edge counts and ``locked`` below come from the bench's analysis rerun on
each run's saved waveforms after one change: the count now starts at cycle 1,
because the window of cycle 0 opens with the tap10 edge of the cycle before,
which the start does not give (the run itself counted nine edges there and
printed ``locked = 0`` at every corner). Schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - settling run: cycles, e(0) (ps), d (ps), K
     - 49, -36.5, -0.94, 0.124
     - 84, -35.1, -1.96, 0.084
     - 40, -38.0, -0.51, 0.221
   * - transistor run error by cycle (ps), 0 to 7, before the step
     - -7.41, -2.24, -2.79, -3.67, -3.45, -3.01, -2.85, -2.83
     - -9.90, -4.64, -4.73, -5.00, -4.96, -4.83, -4.71, -4.58
     - -5.29, -2.32, -3.93, -4.40, -0.44, 0.48, -1.22, -2.86
   * - error by cycle (ps), 8 (step cycle) to 16
     - -12.85, -11.18, -10.00, -8.82, -7.92, -7.04, -6.34, -5.70, -5.11
     - -14.44, -13.32, -12.51, -11.71, -10.97, -10.29, -9.64, -9.06, -8.54
     - -13.81, -8.47, -3.75, -5.04, -5.58, -5.57, -3.57, -1.44, -1.23
   * - d (ps), cycles 6 and 7
     - -2.84
     - -4.64
     - -2.04
   * - fit with d given: A (ps), K, residual (ps)
     - -10.05, 0.162, 0.091
     - -9.81, 0.106, 0.061
     - refused, no single decay (residual 1.5 ps against an amplitude of 11 ps)
   * - K against the settling run's
     - +30.5%
     - +26.6%
     - none
   * - every correction after the step of the right sign
     - yes
     - yes
     - no (three of eight)
   * - spur, both edges, cycles 6 and 7 (dBc)
     - -38.8
     - -29.5
     - -25.0
   * - power, cycles 4 to 7 (mW)
     - 0.418
     - 0.332
     - 0.537
   * - locked (analysis rerun)
     - 1
     - 1
     - 0
   * - CPU: calibration, settling, transistor, whole bench (s)
     - 440, 622, 1251, 2889
     - 403, 1047, 1230, 3268
     - 470, 498, 1271, 2816
   * - whole bench wall (s)
     - 2785
     - 3181
     - 2708

With d free the tt record fits d -1.74 ps and K 0.137 (+10%) with a 0.046 ps
residual, so the level after the step is about 1.1 ps above the level before
it. The first correction after the step is 1.67 ps at tt against 1.24 ps from
K alone, and the integrators of converters 1 and 10 still moved by up to 0.65
mV a cycle (tt) and 1.5 mV a cycle (ss) over cycles 6 and 7. Converter 1 reads
the period step in the wrap interval, so the converter array answers the step
too, which R31 to R34 describe; the K agreement stays open for those repairs.
At ss four cycles of correction left the converters still equalizing the wrap
interval, which carries d, and the spur read -29.5 dBc where the last form of
the bench read -42.1 dBc ten cycles after release. The bench therefore
releases the converters eight cycles before the spur window (second form,
below). At ff the integrator of converter 10 moved by +4.2 and -1.7 mV a cycle
before the step and the record rings after it, as in the start-clamp runs.

Second form, as in the tree: the converters released at the refresh of cycle
1, d and the spur read over cycles 10 and 11, the step at edge 12 and 21
cycles in all. The CI run of the commit that brought the period step
(``.ci/run`` on a clean clone, bench ``loop``). Schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - settling run: cycles, e(0) (ps), d (ps), K
     - 49, -36.5, -0.94, 0.124
     - 84, -35.1, -1.96, 0.084
     - 40, -38.0, -0.50, 0.221
   * - error by cycle (ps), 0 to 11
     - -7.41, -2.24, -2.79, -3.67, -3.45, -3.01, -2.85, -2.83, -2.84, -2.77,
       -2.65, -2.51
     - -9.90, -4.64, -4.73, -5.00, -4.96, -4.83, -4.71, -4.58, -4.44, -4.30,
       -4.17, -4.04
     - -5.29, -2.32, -3.93, -4.40, -0.44, 0.48, -1.22, -2.86, -3.81, -1.27,
       1.00, 0.25
   * - error by cycle (ps), 12 (step cycle) to 20
     - -12.38, -10.64, -9.48, -8.38, -7.49, -6.70, -6.07, -5.43, -4.92
     - -13.92, -12.83, -12.04, -11.28, -10.57, -9.91, -9.31, -8.76, -8.27
     - -11.03, -9.34, -6.67, -4.77, -3.40, -3.37, -3.01, -2.90, -2.16
   * - d (ps), cycles 10 and 11
     - -2.58
     - -4.10
     - +0.62
   * - fit with d given: A (ps), K, residual (ps)
     - -9.73, 0.160, 0.063
     - -9.79, 0.100, 0.042
     - -11.52, 0.188, 0.601
   * - K against the settling run's
     - +28.8%
     - +19.0%
     - -14.7%
   * - corrections after the step cycle (ps), all of the right sign
     - 1.74, 1.16, 1.10, 0.89, 0.79, 0.63, 0.64, 0.51
     - 1.09, 0.79, 0.76, 0.70, 0.66, 0.60, 0.55, 0.50
     - 1.69, 2.67, 1.91, 1.37, 0.03, 0.36, 0.11, 0.74
   * - spur, both edges, cycles 10 and 11 (dBc)
     - -47.1
     - -37.0
     - -31.0
   * - largest integrator move a cycle, cycles 10 and 11 (mV)
     - 0.10
     - 0.47 (converter 10)
     - 4.42 (converter 10)
   * - power, cycles 8 to 11 (mW)
     - 0.418
     - 0.332
     - 0.537
   * - locked
     - 1
     - 1
     - 1
   * - CPU: calibration, settling, transistor, whole bench (s)
     - 441, 788, 1432, 3294
     - 424, 1219, 1388, 3667
     - 537, 559, 1512, 3158
   * - whole bench wall (s)
     - 3153
     - 3534
     - 2936

The calibration pairs and the held state at the lock vctl now run beside the
other ngspice run of their step, so the bench's wall time is a little under
its CPU time. With d free the tt record fits d -2.33 ps and K 0.153 (+23%),
and the ss record d -3.39 ps and K 0.091 (+8%); the first correction at tt is
1.74 ps against about 1.2 ps from the settling run's K. At ff the record is
not steady before the step (-3.81 to +1.00 ps over cycles 8 to 11) and every
correction after it has the right sign, so the loop is locked by the
specification's verdict while the residual and the spur fail.

Corrections after the period step (R36)
---------------------------------------

The record before the step is still settling with the loop's own K, so a d
fixed at the mean of cycles 10 and 11 counts that drift as part of the step's
decay. K now comes from the corrections e(n+1) - e(n) from the step cycle on,
fitted as one exponential with no offset (``ptap.measure.fit_corrections``),
and ``fit_residual_ps`` is that fit's rms residual. d stays the mean of the
two cycles before the step for the static error, and the bench prints the drift
a cycle before the step and the fit with d given beside it. The tt figures come from the
bench's analysis run again on the saved waveforms of a ``signoff sim
signoff/ptap.toml loop --corner tt`` run of the tree before the change (every
other figure of that run is the CI run's). The ss and ff figures come from
``signoff sim`` runs of the changed bench, each in its own copy of the tree.
Schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - corrections after the step cycle (ps)
     - +1.739 +1.159 +1.098 +0.886 +0.790 +0.634 +0.638 +0.508
     - +1.093 +0.788 +0.762 +0.703 +0.659 +0.604 +0.546 +0.496
     - +1.580 +2.707 +2.023 +1.319 +0.043 +0.194 +0.098 +0.837
   * - drift over cycles 8 to 11, before the step (ps a cycle)
     - +0.108
     - +0.135
     - +1.353
   * - K from the corrections, against the settling run's
     - 0.1628, +31.4%
     - 0.0994, +18.2%
     - no single decay (first correction 2.34 ps against a residual of 0.615 ps)
   * - residual of the corrections fit (ps)
     - 0.090
     - 0.055
     -
   * - K with d given, residual (ps)
     - 0.1595, 0.063
     - 0.1000, 0.042
     - 0.1869, 0.658
   * - whole bench CPU, wall (s)
     - 1833, 1659
     - 1775, 1609
     - 1587, 1415

The corrections fit recovers K within 3% on a record still 1 ps
off its level at the step, where the fit with d given is off by more than 10%
(``tests/test_measure.py``). On the transistor records it does not lower K at
tt, because the first correction after the step (1.74 ps, about 1.2 ps from
the settling run's K) is the converter array's answer to the step (R37). From
the second correction on, the tt corrections fit K 0.130, within 5% of the
settling run's. The ff record still rings (R31, R33), so its corrections give
no single decay and the bench prints no K or residual there.

The period step with the converters held (R37)
----------------------------------------------

To show how much of the first correction after the step comes from the
converters, the loop bench ran once more at tt with the converters held
through the transistor run (``PTAP_LOOP_MODE=fallback signoff sim
signoff/ptap.toml loop --corner tt``, a copy of the tree before the stacked
stage, 2-fin stage devices and the first converter). Both runs start from the
same settled state, so cycles 0 and 1 read the same errors (-7.413 and
-2.241 ps). Schematic, tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - converters released at cycle 1
     - converters held
   * - corrections after the step cycle (ps)
     - +1.739 +1.159 +1.098 +0.886 +0.790 +0.634 +0.638 +0.508
     - +1.590 +1.105 +1.064 +0.862 +0.825 +0.669 +0.590 +0.559
   * - static error d (ps), drift before the step (ps a cycle)
     - -2.58, +0.108
     - -2.45, +0.057
   * - first correction over the settling run's K times the step
     - +40%
     - +29.5%
   * - K from the corrections, against the settling run's 0.1239
     - 0.1628, +31.4%
     - 0.1436, +15.9%

The converters add about 0.15 ps to the first correction, 12% of the loop's
own 1.23 ps. The larger part of the excess, about 0.35 ps, is there with every
trim held, so it is not the converters' answer to the step. It comes once, in
the cycle after the step, and the corrections after it follow one decay. Two
causes fit that: a line delay that depends on the period it runs at (each
stage's nodes get 10 ps more time to recover before the next edge), and the
cycles before the step, which still drift toward a level about 1 ps above d, so that the
later corrections read K near the settling run's (0.119 to 0.135 when d is
taken 1 ps higher) while the first reads 0.146. Neither has been isolated
with its own run (``first-correction-held``).

Loop on the repaired converters
-------------------------------

``signoff sim signoff/ptap.toml loop`` on a copy of the tree with the stacked
stage, the PTAT-referenced converters and the pump at 1.5 times the stage
current, all three corners at once alongside the five mismatch seeds.
Schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - band code, lock vctl
     - 18, 0.3523 V
     - 8, 0.3404 V
     - 36, 0.3702 V
   * - pump (uA), K calibrated, at cscale 0.85
     - 13.61, 0.099, 0.117
     - 11.46, 0.058, 0.078
     - 17.24, 0.156, 0.156
   * - settling run: cycles, K, static error (ps)
     - 61, 0.0961, -0.51
     - 104, 0.0673, -1.78
     - 40, 0.1801, -0.29
   * - locked, static error d (ps), spur (dBc)
     - 1, -2.33, -50.2
     - 1, -4.85, -37.4
     - 1, +3.46, -48.7
   * - drift before the step (ps a cycle)
     - +0.118
     - +0.201
     - +0.203
   * - corrections after the step cycle (ps)
     - +1.961 +0.777 +0.842 +0.714 +0.692 +0.592 +0.503 +0.501
     - +1.407 +0.610 +0.642 +0.607 +0.563 +0.528 +0.501 +0.459
     - +2.764 +0.853 +1.078 +0.908 +0.859 +0.580 +0.536 +0.399
   * - first correction over the settling run's K times the step
     - +108%
     - +115%
     - +58%
   * - K with d given, residual (ps)
     - 0.1267, 0.189
     - 0.0911, 0.135
     - 0.1918, 0.242
   * - whole bench CPU, wall (s)
     - 1799, 1602
     - 2019, 1821
     - 1725, 1495

The ring is gone at ff: every correction after the step has the right sign
and the spur over the two cycles before the step meets -35 dBc at every
corner. The first correction after the step is now about twice the loop's own
at tt and ss, so the corrections give no single decay and the bench prints no
K, residual or model comparison at any corner (``step_gain_agreement``,
``step_residual`` and ``model_agreement`` on ``signoff/pending``). Converter 1
answers the step faster than before (g 0.37 at tt in the long-reference
array case, against a time constant near two cycles) and the loop's own
correction is a quarter smaller with the lower pump, while about a tenth of
converter 1's move reaches the line delay. At ff the line delay grows by 6.6
ps over the ten cycles after the converters' release (``converter-trim-sum-ff``),
so d there is +3.46 ps and the record before the step still drifts.

Stage 1's trim node and the phase error (R37)
---------------------------------------------

To find where the first correction after the period step comes from, the loop
bench ran at tt in two copies of the tree with the stacked stage and the
PTAT-referenced converters (``signoff sim signoff/ptap.toml loop --corner tt``,
one with ``PTAP_LOOP_MODE=fallback``). Their transistor decks were then run
again by ngspice from the same stimulus and started state, with every tap,
every stage's diode node (trim), vp and the converters' tail saved, and the
stage delays taken between taps at half the supply. Schematic, tt.

.. list-table::
   :header-rows: 1

   * - Change of each stage's delay, cycle 12 to 13 (ps)
     - stage 1
     - stages 2 to 10
     - line
   * - converters held
     - +0.81
     - +0.10 to +0.12
     - +1.823
   * - converters released at cycle 1
     - +0.91
     - +0.07 to +0.19
     - +1.961

In the cycle after the step every stage takes the loop's own correction
through vctl, about 0.11 ps, but stage 1 slows by 0.7 ps more, with its
steering gate unmoved (329.63 against 329.65 mV). Its diode node trim1 is 1.7 mV
higher 20 ps before tap0 and 0.4 to 1.5 mV lower from 40 to 150 ps after it,
against the cycle before. The kick comes from edge detector 10, whose replica
of stage 1 hangs on trim1 and fires on tap10, 12.15 ps before tap0 in the
first long cycle against 2.27 ps before it. The converters add about 0.14 ps.
In the cycle after that, with the converters released, converter 1 moves stage
1 by -3.13 ps and the other nine by +0.47 ps each, of which about 0.11 ps is
the loop's; that exchange leaves the line delay within about 0.1 ps, so it is
not the path that makes the first correction large.

The same held deck was then run with a capacitor added on every stage's diode
node in a copy of the run folder's cells (the started state left as it was,
so the line re-locks through the run and every stage drifts alike):

.. list-table::
   :header-rows: 1

   * - Capacitor on trim
     - none
     - 10 fF
     - 20 fF
     - 40 fF
   * - stage 1 over the others, cycle 12 to 13 (ps)
     - +0.70
     - +0.24
     - +0.11
     - +0.15, as in the cycles before the step (+0.18)

With 40 fF the path does not show. The capacitor was then put into
``ptap_stage`` (40 fF, and an initial condition of 0.55 of the supply for
runs started with uic) and the loop bench run at tt, ss and ff, with the
mismatch bench at ss (``signoff sim signoff/ptap.toml loop --corner C`` and
``mismatch --corner ss`` in copies of the tree), but the change was not kept:

.. list-table::
   :header-rows: 1

   * - Figure, 40 fF on trim
     - tt
     - ss
     - ff
   * - band code
     - 16 (18 without)
     - 5 (8)
     - 35 (36)
   * - transistor run: error of cycle 0, static error d (ps)
     - -34.7, -15.48
     - -49.0, -40.85
     - -16.6, +1.09
   * - locked
     - 0
     - 0
     - 0

The node charges slowly through the stacked diode (a time constant near
350 ps at tt, where 150 ps was estimated), and every bench deck that starts
with uic sends its first edges within 0.3 to 0.5 ns of the start. In a rerun
of the tt calibration deck with the trim nodes saved they sat at 361 to 376
mV from 0.1 to 0.5 ns against 388.9 mV once settled (1.5 ns), so the
calibration read the line slow and the transistor run started 35 ps (tt) to
49 ps (ss) off lock and did not reach it before the step. The mismatch bench
at ss read ``jitter_pp`` 19.39 ps, ``mismatch_correction`` 1.73 ps and c
0.2015 for hazel (0.149 without), so ``mismatch_coupling`` read 0.2504
against 0.25, from held runs that also start inside that time. The capacitor
needs bench starts from the nodes' own level (an operating point or a settling time of
about 2 ns in the loop, mismatch, line, edges, converter-array and balance
benches, which start their first edges 0.05 to 0.5 ns after the start) before
it can go in; ``stage1-trim-kick`` on ``signoff/pending``.

Detector 10 on stage 10's diode node
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The replica of edge detector 10 moved from stage 1's diode node and code to
stage 10's (``ptap_line``), so its kick lands after stage 10 has switched.
The held deck above, rerun from the same state with that one change: stage 1
+0.05 ps against +0.10 to +0.12 ps for the others in the cycle after the step,
and the line's first correction +1.025 ps. Then ``signoff sim
signoff/ptap.toml loop --corner C`` at tt, ss and ff and ``signoff sim
signoff/ptap.toml mismatch --corner ss``, each in a copy of the tree, all at
once. Schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - band code, lock vctl
     - 18, 0.3523 V
     - 8, 0.3403 V
     - 36, 0.3701 V
   * - static error d (ps), drift before the step (ps a cycle)
     - -1.69, +0.084
     - -4.08, +0.155
     - +3.82, +0.193
   * - corrections after the step cycle (ps)
     - +1.145 +0.950 +0.925 +0.792 +0.742 +0.614 +0.538 +0.518
     - +0.756 +0.670 +0.667 +0.629 +0.586 +0.557 +0.516 +0.472
     - +1.970 +1.301 +1.218 +0.951 +0.834 +0.644 +0.571 +0.417
   * - first correction over the settling run's K times the step
     - +20.5%
     - +14.4%
     - +12.8%
   * - single decay; K, against the settling run's; residual (ps)
     - yes; 0.1088, +13.2% (0.0962); 0.028
     - yes; 0.0595, -11.8% (0.0674); 0.014
     - yes; 0.1914, +6.3% (0.1800); 0.085
   * - model K (error), change over the eight cycles (error), K from the second correction on
     - 0.0997 (-8.4%), 5.62 against 6.23 ps (-9.8%), 4.7%
     - 0.0520 (-12.6%), 3.32 against 4.85 ps (-31.6%), 7.8%
     - 0.1603 (-16.3%), 7.59 against 7.91 ps (-4.0%), 1.6%
   * - spur (dBc)
     - -50.4
     - -36.4
     - -56.6
   * - whole bench CPU, wall (s)
     - 1700, 1475
     - 1956, 1699
     - 2245, 1969 (the transistor run again at 1 ps after ngspice stopped on its step at 2 ps)

``lock``, ``static_phase_error``, ``ref_spur``, ``step_gain_agreement`` and
``step_residual`` are met at tt, ss and ff: the corrections follow one decay,
with residuals of 0.028, 0.014 and 0.085 ps, and K within 13.2%, 11.8% and
6.3% of the settling run's. The first correction is still 20.5%, 14.4% and
12.8% over the settling run's K times the step, over R37's 10%, and the
record still drifts by 0.08 to 0.19 ps a cycle before the step.
``model_agreement`` reads 9.8% at tt and 16.3% at ff. At ss
``model_agreement`` misses on the change of error over the eight cycles: the
transistor record carries that drift and the model, started in lock, does
not (K agrees within 12.6%). The mismatch bench on seed hazel: ``jitter_pp``
19.20 ps, fallback 24.95 ps (ratio 1.30), ``mismatch_correction`` 3.14 ps in
fallback (-0.23 ps in correction), c 0.1740 so ``mismatch_coupling`` 0.243,
converter residual 4.92 ps rms.

Step rows from the best single exponential
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Where the corrections after the step give no single decay, the loop bench now
prints the best single exponential of them with ``single_decay = 0``, so
``step_gain_agreement``, ``step_residual`` and ``model_agreement`` read as open
misses. ``signoff sim signoff/ptap.toml loop --corner tt`` on this tree (no
trim capacitor; the netlists of the loop on the repaired converters, whose
corrections it repeats to 0.001 ps): K 0.2057 against the settling run's
0.0961 (+114.0%), first correction of the fit 1.573 ps, residual 0.240 ps,
model 51.5% (model K 0.0997; every later correction within 0.11 ps of the
transistors', the change over the eight cycles after the step -14.7%), 1387 s
of wall time. The same fit on the corrections recorded at ss and ff above
(``ptap.measure.best_corrections`` applied to the eight printed values)
gives K 0.1530 (+127.3%) and 0.2727 (+51.4%), residual 0.176 and 0.358 ps.
Schematic.

Model bench (``make model``)
----------------------------

The model bench fits every model parameter from block runs at the corner
(``ptap/fit.py``: one stage between its driver and load at codes 0, 31 and 63,
vctl 0.27, 0.35 and 0.43 V and -40 and 105 C; pump, ladder and presets at
their operating points; the converters on driven taps; the detector and pump
against tap10 lag), builds the model with the controller in Verilator and runs
it. One ``signoff sim signoff/ptap.toml model --corner C`` run at each corner,
before the last two model changes below. Model.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - lock from reset within 15 ps, 500 / 400 MHz (ns, limit 2000)
     - 739 / 996
     - 651 / 874
     - 857 / 1239
   * - ramp -40 to 105 C in 200 us and back, peak error at 500 / 400 MHz (ps, limit 25)
     - 0.70 / 0.72
     - 1.31 / 1.34
     - 0.44 / 0.45
   * - loss-of-lock flags and code moves in the ramps
     - 0, 0
     - 0, 0
     - 0, 0
   * - largest trim in the ramps, of its rail (ps)
     - 0.64 of 61.6
     - 1.15 of 57.2
     - 0.42 of 65.3
   * - worst K at cscale 0.85, and its point
     - 0.257, 400 MHz, -40 C, code 0, 0.270 V
     - 0.224, 400 MHz, -40 C, code 0, 0.303 V
     - 0.257, 400 MHz, -40 C, code 59, 0.384 V
   * - sampled-loop bandwidth there (MHz, limit 25)
     - 19.02
     - 16.26
     - 19.06
   * - model K on a 10 ps period step there, from the corrections
     - 0.257
     - 0.225
     - 0.257
   * - fitted conv_gain, conv_dc_gain
     - 0.432, 53.4
     - 0.151, 21.6
     - 1.273, 101.7
   * - whole bench CPU (s)
     - 230 to 239 at each corner (fit 185 to 199, Verilator build 24 to 30, ramps 15 to 20)
     -
     -

The stage table with a quadratic in vctl read the line gain at the lock point
30% high at tt and ff (``doc/failures/fit-line-gain-quadratic.md``), so the
model's stage follows t = a + b / (vctl - knee) through the three points. At
the tt lock point the model's K is then 0.126 against the loop bench's
calibrated 0.123. After these runs the pump's current was made to follow vctl
through a pulse and a trim at its rail was made a reported clamp
(``doc/failures/model-pump-current-at-rail.md``); the lock and ramp figures
above were not rerun after that change, and CI's are the later ones.

The planted pump-mirror fault, run by hand in a patched copy at ss, reads
``loop_bandwidth`` 35.6 MHz against 16.3 MHz without it, and every other model
row stays met.

Logic bench (``make logic``)
----------------------------

``signoff sim signoff/ptap.toml logic`` with this tree: the reset test in
Icarus reads 0 unknown output bits, and the Verilator bench around the model
(parameter sets generated by the model bench at tt, ss and ff, in
``tests/cases/``) passes all 16 cases in 44 CPU s. Model.

.. list-table::
   :header-rows: 1

   * - Case
     - Result
   * - start at 400 and 500 MHz, correction and fallback
     - lock 813 to 1174 ns after reset, worst error 0.62 ps
   * - band search at ss/105 C/500 MHz and ff/-40 C/400 MHz
     - codes 6 and 51, lock in 789 and 1424 ns, no cal_fail
   * - calibration failure at 125 MHz and 1.2 GHz
     - cal_fail and fallback held
   * - 50 ns reference pause
     - false lock flagged, relock on one period 936 ns after the pause
   * - line held at two periods (override code 63)
     - flagged at 2.00 periods, then lock at code 16
   * - reference step 500 to 800 MHz
     - loss of lock 56 ns after the step, relock at code 0
   * - 40, 50 and 60% duty, 10^4 samples each
     - no false lock
   * - drift across bands (period 2150 ps cold, 3500 ps warm)
     - 34 moves down and 33 up, no loss of lock, strobe rule held
   * - register writes
     - tap10 step 0.00 ps into fallback and back, restart, override

The drift case's periods were widened from 2300 and 3200 ps, where vctl with
the generated tables never left the window
(``doc/failures/logic-drift-stimulus.md``). The planted false-lock fault, run by hand in a patched copy,
reads ``failures = 3``.

Model on the transistor run's period step
-----------------------------------------

The loop bench fits the model from the same block runs as the model bench,
beside its calibration, and runs it on the period step at the calibrated code,
started in lock at the vctl its tables give. ``signoff sim signoff/ptap.toml
loop --corner tt`` in a copy of this tree: model K 0.1257 against the
transistors' 0.1628 from the corrections (-22.8%), the change of error over the
eight cycles after the step 6.51 ps against 7.45 ps (-12.6%), so
``model_error_pct`` reads 22.8. Every correction but the first agrees within
0.09 ps, and from the second correction on the two K agree within 2.9%. The
first correction is the converter array's answer to the step (R37). The model
part took 229 CPU s beside the calibration; the whole bench 1750 CPU s and
1391 s of wall time. Model and schematic.

In CI (clean clone of the commit that added the model) the comparison read
22.8% at tt and 30.2% at ss: model K 0.1258 and 0.0693 against 0.1628 and
0.0994, and 2.9% and 5.5% from the second correction on. At ff the transistor
corrections give no single decay, so no figure is printed.

The model started with the drift before the step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With detector 10 on stage 10's node the transistor record still drifts by
+0.084, +0.155 and +0.193 ps a cycle over cycles 8 to 11 at tt, ss and ff, the
loop still settling from its start (R36). That settling decay adds to the
transistors' correction after the step, while the model, started in lock, had
none. At ss this gave a change of error over the eight cycles after the step
of 3.32 ps against the transistors' 4.85 ps (-31.6%), while K differed by only
-12.6%.

The model is now started off its lock vctl by as much as gives its error the
transistor run's drift over the same four cycles. Its vctl is one integrator,
so the drift is linear in the start. A run in lock and a run 1 mV off give the
slope, and a third run at the solved start is compared. The figures below
come from the loop bench's model comparison (``model_comparison`` in
``benches/loop/loop.py``, as committed) rerun on the block fits and transistor
records of the ``signoff sim signoff/ptap.toml loop --corner C`` runs of the
tree with detector 10 on stage 10's node. The transistor part of the bench
does not change, so only the model part was rerun.

.. list-table::
   :header-rows: 1

   * - Corner
     - Start off lock (mV)
     - Drift before the step, model and transistors (ps a cycle)
     - K, model and transistors
     - Change over 8 cycles, model and transistors (ps)
     - ``model_error_pct``
     - Started in lock
   * - tt
     - +0.291
     - +0.084, +0.084
     - 0.0996, 0.1088 (-8.4%)
     - 6.03, 6.23 (-3.1%)
     - 8.4
     - 9.8
   * - ss
     - +0.912
     - +0.157, +0.155
     - 0.0518, 0.0595 (-12.9%)
     - 4.37, 4.85 (-10.0%)
     - 12.9
     - 31.6
   * - ff
     - +0.520
     - +0.190, +0.193
     - 0.1602, 0.1914 (-16.3%)
     - 8.06, 7.91 (+1.9%)
     - 16.3
     - 16.3

The row is now set by K at every corner. From the second correction on the
two K agree within 4.8, 8.4 and 1.6%, so most of the K error is the first
correction's excess (R37), which the model does not carry. The three model
runs take under 0.1 CPU s together. Model and schematic.

CI time
-------

``.ci/run`` on a clean clone of the commit that added the controller, the
model and their benches (empty HOME, ``../shared`` beside it, 8 cores): 33.2
minutes (1989 s), SIGNOFF OPEN with exit 0, faults 3 of 3. Every bench used
about 45% of the CPU of the run before on the same work, with the same
figures (loop at ss 1831 CPU s against 3910), so the machine is about twice as
fast and the times below are not comparable with this one.

``.ci/run`` on a clean clone of the commit that brought the period step, with
an empty HOME, on 8 cores: 66.4 minutes (3986 s), SIGNOFF OPEN.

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

The same CI on the commit after it, which changes no deck and no figure,
took 74.8 minutes (4489 s) and read every figure above unchanged. Every
bench took 12 to 20% more CPU (loop 3707, 4124 and 3520 s; line 947 to 1428
s; noise 763 to 795 s; mismatch 3949 s and 3379 s wall), so the machine, not
the tree, moved the time.

``.ci/run`` on a clean clone of the commit that cut the line, noise and
mismatch benches' CPU, with ``../shared`` beside it and an empty HOME, on 8
cores: 61.7 minutes (3702 s), SIGNOFF OPEN with exit 0.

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
figure at tt and ss read as in the runs above within a few thousandths. At
ff the transistor run's record rings, and with KLU in the whole-IP decks its
fit residual read 0.658 ps (0.601 ps on Sparse 1.3), K -15.4% off the
settling run's (-14.7%) and the spur -31.02 dBc (-31.04 dBc).

The same CI on the commit that records this run took 62.0 minutes (3717 s)
and read the same figures. The line points took 713 to 1028 CPU seconds, the
noise bench 555 to 587 s and the mismatch bench 2715 s of wall time.

Solver and time step on the largest decks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We took the decks of the second CI run above out of its run folders,
shortened their stop time, and ran each variant by hand with ``ngspice -b``
and signoff's start-up file, several at once on an otherwise idle machine.
Matrix load (BSIM-CMG evaluation) was over 95% of every run, and every run
sat at its maximum step.

.. list-table::
   :header-rows: 1

   * - Deck (corner)
     - Variant
     - CPU (s)
     - Against the 2 ps run with Sparse 1.3
   * - loop transistor run, first 8 ns (ss)
     - 2 ps, Sparse 1.3
     - 445
     -
   * -
     - 2 ps, KLU
     - 369
     - no edge of tap0, tap10 or clk_out moved by 0.001 ps
   * -
     - 3 ps, KLU
     - 273
     - clk_out edges moved by up to 0.45 ps
   * - loop settling run, first 12 ns (ss)
     - 2 ps, KLU
     - 145 (147 with Sparse 1.3)
     - unchanged
   * -
     - 3 ps, KLU
     - 102
     - tap10 edges moved by up to 0.22 ps
   * - line stage deck, sweep at 0.27 V, first 20 ns (tt, -40 C)
     - 3 ps, KLU
     - 126 (177 at 2 ps)
     - stage delays within 0.011 ps (rising) and 0.049 ps (falling)
   * -
     - 4, 5, 8 and 10 ps
     - stopped
     - "Timestep too small", trouble with node band0, with trap and with gear, with rshunt 1e12, with itl4 50, and with Sparse 1.3
   * - line whole-line deck, code 63 at 0.27 V (tt, -40 C)
     - 3 ps, KLU
     - stopped
     - "Timestep too small" at 2.37 ns, trouble with node load (265 s for the whole run at 2 ps)

So the loop bench's transistor, calibration and held-state decks now run on
KLU, and no loop deck takes a larger step. The loop bench at ss with KLU
(``signoff sim signoff/ptap.toml loop --corner ss``, beside three other
workers) read the figures of the second CI run within a few thousandths:
locked 1, d -4.105 ps (-4.102 ps in CI), K 0.1000 against the settling run's
0.0840 (+19.00%, against +18.97% in CI), residual 0.0418 ps (0.0417 ps),
spur -36.966 dBc (-36.969 dBc), power 0.332 mW.
Its calibration took 427 s against 501 s, the settling run 1489 s against
1495 s, and the transistor run 1400 s against 1398 s on that busier machine,
so the whole-run gain of the 8 ns test was not seen there; the bench took
4010 s of CPU and 3927 s of wall time.

Corner crossings (``make crossings``)
-------------------------------------

The three corners pair slow transistors with heat, low supply and high
passives, and fast transistors with cold, high supply and low passives. The
specification's ranges (0.7 V +-5%, -40 to 105 C, passives +-15%) also allow
the crossings below, and each leaf block's shortest bench ran once at each of
them. Every figure here is from the schematic. ``make -j2 -k crossings`` runs
target ``crossing-BENCH-CROSSING`` for each bench and crossing, which is
``signoff sim signoff/ptap.toml BENCH`` with these options and ``--out
build/crossings/BENCH-CROSSING``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Options
     - Transistors, supply, temperature, passives
   * - ``ss_cold``
     - ``--corner ss --at temp=-40``
     - ss, 0.665 V, -40 C, 1.15
   * - ``ff_hot_low``
     - ``--corner ff --at temp=105 --at vdd=0.665``
     - ff, 0.665 V, 105 C, 0.85
   * - ``ss_low_passives``
     - ``--corner ss --at rscale=0.85 --at cscale=0.85``
     - ss, 0.665 V, 105 C, 0.85
   * - ``ff_high_passives``
     - ``--corner ff --at rscale=1.15 --at cscale=1.15``
     - ff, 0.735 V, -40 C, 1.15

The shortest bench that holds each block, by its ``minutes`` in
``signoff/ptap.toml``:

* ``ptap_pd``, ``ptap_cp`` and ``ptap_filter`` in ``pdcp`` (20), and
  ``ptap_bias``, ``ptap_cp`` and ``ptap_filter`` in ``preset`` (20).
* ``ptap_refbuf``, ``ptap_sample`` and ``ptap_refdiv`` in ``sample`` (30).
* ``ptap_stage``, ``ptap_edge``, ``ptap_conv``, ``ptap_convbias``,
  ``ptap_comb`` and ``ptap_outbuf`` in ``line`` (40), whose CI form holds the
  converters idle.

The line bench's rows carry both temperature ends, so at the passive
crossings it ran at -40 and 105 C. We also ran the converter array with its
``long_reference`` case alone (``CONVARRAY_CASES=long_reference``, 20 cycles,
against 120 minutes for both default cases) and the edges bench at codes 0
and 63, because the line bench does not work the converters or the edge
pulses. The pulses, loop, noise, mismatch, model and balance benches were not
run at the crossings. The bars below are the blocks' first-cut targets of the
architecture, the design review's and the specification's rows, since these
benches print none of their own. The tt, ss and ff columns are runs of
``signoff sim signoff/ptap.toml BENCH --corner C`` on the same tree.

Phase detector, pump and filter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure (bar)
     - ss_cold
     - ff_hot_low
     - ss_low_passives
     - ff_high_passives
     - tt, ss, ff
   * - reset pulse (15 to 25 ps)
     - 22.91
     - 19.28
     - 26.72
     - 14.95
     - 19.71, 26.72, 14.95
   * - detector and pump gain (fC/ps)
     - 0.02006
     - 0.02077
     - 0.02036
     - 0.02043
     - 0.02041, 0.02037, 0.02041
   * - dead zone (none, ps)
     - 0
     - 0
     - 0
     - 0
     - 0, 0, 0
   * - offset (ps)
     - -0.74
     - -0.23
     - -0.78
     - -0.06
     - -0.41, -0.78, -0.06
   * - pump current (10 to 40 uA)
     - 19.44
     - 20.07
     - 19.55
     - 19.96
     - 19.79, 19.55, 19.96
   * - up/dn mismatch, 0.2 to 0.5 V, at 20 uA and 40 uA (5%)
     - -0.12, -0.36
     - -0.06, -0.57
     - -0.21, -3.33
     - -0.06, -0.18
     - -0.08 and -0.30, -0.21 and -3.33, -0.06 and -0.18
   * - filter leakage as static error (0.3 ps)
     - 0.0003
     - 0.0041
     - 0.0026
     - 0.0005
     - 0.0004, 0.0019, 0.0007

Every crossing meets its bars except the reset pulse, which misses its
target at the two passive crossings exactly as at ss and ff, because the
pulse is set by gates alone (``pd-reset-pulse`` on ``signoff/pending``).

Preset settling and filter leakage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure (bar)
     - ss_cold
     - ff_hot_low
     - ss_low_passives
     - ff_high_passives
     - ss, ff
   * - slowest preset within 5 mV (100 ns)
     - 69.5
     - 36.7
     - 40.3
     - 65.0
     - 69.3, 36.7
   * - presets that did not settle
     - 0
     - 0
     - 0
     - 0
     - 0, 0
   * - vmid (V)
     - 0.3325
     - 0.3325
     - 0.3325
     - 0.3675
     - 0.3325, 0.3675
   * - off leakage as static error (0.3 ps)
     - 0.0026
     - 0.0438
     - 0.0280
     - 0.0050
     - 0.0281, 0.0050

Every crossing meets its bars. The run at tt stopped in case ``mid_from_0``,
where the bench takes ngspice's warning that dynamic gmin stepping failed
for a failure (``preset-tt-gmin`` on ``signoff/pending``).

Reference buffer, samplers and divider
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure (bar)
     - ss_cold
     - ff_hot_low
     - ss_low_passives
     - ff_high_passives
     - tt, ss, ff
   * - refbuf edge, 20 to 80% (30 ps)
     - 18.29
     - 14.87
     - 21.53
     - 11.82
     - 15.79, 21.53, 11.82
   * - refbuf p/n skew (2 ps)
     - 0.36
     - 0.35
     - 0.12
     - 0.28
     - 0.17, 0.12, 0.28
   * - sampling errors
     - 1
     - 0
     - 2
     - 0
     - 0, 2, 0
   * - comparator errors at +-10 mV (0)
     - **2**
     - 0
     - 0
     - 0
     - 0, 0, 0
   * - early and late window (+-20 ps)
     - -23.9, +24.4
     - -19.5, +19.5
     - -26.6, +27.1
     - -15.7, +15.7
     - -20.0 and +20.6, -28.8 and +28.8, -14.6 and +14.6
   * - comparator offset, rms and worst (mV)
     - 2.82, 6.69
     - 3.90, 10.74
     - 3.67, 10.74
     - 3.13, 6.69
     - 3.20 and 8.72, 3.67 and 10.74, 3.13 and 6.69
   * - divider errors, period (ns)
     - 0, 8.00
     - 0, 8.00
     - 0, 8.00
     - 0, 8.00
     - 0 and 8.00 at each

The first ``make crossings`` run stopped at ``ss_cold`` before the sampler
deck, because ngspice found no operating point for ``ptap_sample``. The
bench now runs such a deck again from a supply ramp, with its first tap0
edge at 2.5 ns, and the ``ss_cold`` column comes from that form
(``signoff sim signoff/ptap.toml sample --corner ss --at temp=-40``), which
prints no vctl DC current. The other columns come from the first run, and
the decks at the other points are unchanged, since they find their
operating point. As at ss, the windows widen past +-20 ps at the slow
crossings, so the -25 ps case reads inside (the sampling errors).

The two comparator errors at ``ss_cold`` are vc_lo decisions that come 143
and 146 ps after the tap0 edge, where the bench reads from 150 ps. Two mends
reached the crossing but lost at a corner, so the block is unchanged and
``sample-vc-lo-cold`` stands on ``signoff/pending``
(``doc/failures/sample-vc-lo-late-cold.md``).

.. list-table::
   :header-rows: 1

   * - Figure
     - block as drawn, tt, ss, ff
     - NANDs 3 up and 2 down, tt, ss, ff
     - followers at 8 fF, tt, ss, ff
   * - comparator errors
     - 0, 0, 0
     - 0, 0, 0
     - 0, **1**, 0
   * - comparator offset, rms (mV)
     - 3.20, 3.67, 3.13
     - **3.86, 4.44, 3.59**
     - 3.20, 3.67, 3.13
   * - comparator offset, worst (mV)
     - 8.72, 10.74, 6.69
     - **10.74, 12.77, 8.72**
     - 8.72, 10.74, 6.69
   * - comparator errors at ``ss_cold``
     - 2
     - 0
     - 0

Every other figure of the bench was unchanged at tt, ss and ff by either
mend.

Band coverage (line bench, CI form)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Point
     - fmin (4.0 GHz or less)
     - fmax (5.0 GHz or more)
     - overlap (10% or more)
     - codes measured
     - CPU (s)
   * - ss_cold
     - 0.8981
     - 7.5154
     - 97.21
     - 9
     - 69
   * - ff_hot_low
     - 2.9304
     - 13.294
     - 97.29
     - 13
     - 57
   * - ss_low_passives, -40 C
     - 1.3830
     - 10.017
     - 97.48
     - 9
     - 59
   * - ss_low_passives, 105 C
     - 2.1692
     - 9.8243
     - 95.17
     - 13
     - 61
   * - ff_high_passives, -40 C
     - 1.1676
     - 9.4531
     - 97.03
     - 9
     - 63
   * - ff_high_passives, 105 C
     - 1.8204
     - 10.393
     - 95.76
     - 11
     - 60

Every point meets the three rows.

Converter array, long reference case
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure (bar)
     - ff_hot_low
     - ss_low_passives
     - ff_high_passives
   * - held line delay (ps)
     - 1600.6
     - 1362.2
     - 3003.0
   * - line delay step at release (2 ps)
     - **-3.28**
     - -0.41
     - +0.95
   * - line delay move after that (ps)
     - -9.44
     - +1.57
     - +9.01
   * - converter 1 reading error in hold, at the end (ps)
     - 0.33, -0.19
     - **-38.95**, -0.30
     - 2.63, -0.03
   * - gap from the last tap10 to the next tap0, start and end (ps)
     - +21.3, +33.5
     - +20.1, +19.0
     - +13.2, +3.9
   * - interval spread, start and end (ps)
     - 17.9, 5.8
     - 24.4, 4.7
     - 14.5, 1.8
   * - trim sum change (uA)
     - +2.64
     - +0.11
     - -0.50
   * - converter time constant (cycles)
     - 1.47
     - 3.07
     - 1.76
   * - CPU of the case (min)
     - 8.9
     - 9.8
     - 15.2

At ``ss_cold`` the held-delay run found no operating point (trouble with node
vp), so the case did not run. The bench holds the corner's band code and vctl
(ss code 5 and 0.318 V, ff code 34 and 0.364 V), so the held line is far
from 2000 ps at these crossings. These figures are listed as
``convarray-crossings``; the case has no tt, ss or ff run on this tree.

Edge detectors, combiner and output buffer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure (bar), code 0 and code 63
     - ss_cold
     - ff_hot_low
     - ss_low_passives
     - ff_high_passives
   * - clk_out edges per reference period (10)
     - 10, 10
     - 10, 10
     - 10, 10
     - 10, 10
   * - pulse width, share of the stage delay (40 to 60%)
     - 52.7 to 53.8, 46.8 to 47.4
     - 47.5 to 47.6, 44.7 to 44.8
     - 49.7 to 50.2, 45.7 to 46.1
     - 50.8 to 51.3, 46.1 to 46.4
   * - duty, min and max (%)
     - 51.6 and 52.7, 46.3 and 46.9
     - 46.3 and 47.3, 44.1 and 44.6
     - 49.0 and 50.6, 45.3 and 46.0
     - 49.9 and 50.3, 45.7 and 45.9
   * - shortest low time (ps)
     - 101.3, 395.7
     - 51.3, 164.5
     - 61.5, 207.2
     - 91.0, 344.7
   * - output period spread (ps)
     - 8.59, 16.76
     - 2.47, 6.44
     - 4.92, 9.75
     - 4.70, 10.64
   * - CPU (s)
     - 98, 490
     - 51, 152
     - 58, 244
     - 84, 368

Every crossing meets the edge bars. As at the corners, the period spread
comes from tap0, which the bench drives with a sharper edge than a stage
gives; the periods that do not touch tap0 spread by under 0.05 ps.
