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

Converter array with offsets of one sign (``make convarray``)
--------------------------------------------------------------

Ten ``ptap_stage`` instances at code 20 with vctl at 0.35 V, driven through
500 ohm with 20 ps edges, and ten converters closed around them, held for four
cycles and then in correction for the rest of 30 cycles at tt. The reference
period is matched to the line delay under correction (2.0248 ns and
2.0116 ns), because converter 1 also reads the gap between tap10 and the next
tap0. Each case took about 40 minutes of CPU; the two ran side by side.

.. list-table::
   :header-rows: 1

   * - Figure
     - +5 mV on every comparator input
     - Fixed-seed mismatch on every converter device, codes 18 to 22
   * - sum of the ten trim currents (uA), start and end
     - 30.383, 30.459
     - change +0.13
   * - mean integrator voltage (V), start and end
     - 0.3271, 0.3255
     - held
   * - nearest trim to a rail (uA)
     - 3.02
     - 2.56
   * - interval spread, start and end (ps)
     - 0.79, 0.27
     - 20.2, 2.42 (rms 6.27, 0.82)
   * - line delay step at release (ps)
     - -14.2
     - about -15
   * - line delay move after release (ps)
     - -1.06
     - not taken
   * - converter time constant (cycles)
     - about 2.7
     - 2.65

The one-sign case keeps the trim sum and the mean integrator voltage where
they were, so the common mode does not walk. Its line delay still moved by
1.06 ps after release, over the 1 ps the design review asks for; most of it
is the release transient, and over the last 20 cycles it moved 0.28 ps. The
mixed case's residual of 0.82 ps rms is just over the 0.8 ps budget. Both
misses are listed on ``signoff/pending``. The array was run at tt only; a
one-converter unit check at ss and ff gave the right sign with gains of 1.24
and 1.40 mV/ps.
