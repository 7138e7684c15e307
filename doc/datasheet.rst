Poplar-Tap clock generator
==========================

Poplar-Tap is a 4.0 to 5.0 GHz multiplying delay-locked clock generator for
ASAP7 at 0.7 V. A 400 to 500 MHz reference enters a 10-stage current-starved
differential delay line, and a first-order loop locks the line's delay to one
reference period. Ten edge detectors and a balanced combiner turn the rising
edges of taps 1 to 10 into an output clock at ten times the reference. Each
stage has its own phase-variation-to-voltage converter, which compares the
stage's interval with the mean of all ten and trims the stage's starving
current once a reference cycle, so stage mismatch does not reach the output
periods. A small controller, clocked at the reference over four, starts the
loop, chooses the band, watches lock and moves the band codes as the
temperature drifts.

Every figure here says where it comes from: the schematic (ngspice on the
hand-written netlists, with junction areas and 0.15 fF on every local net), the
real-number model fitted to those netlists at the same corner, or an estimate.
No block is drawn on this kit, so no figure comes from an extracted layout.

- Output 4.0 to 5.0 GHz from a 400 to 500 MHz reference, ten output edges a
  reference cycle
- 64 band codes a stage, moved one stage and one code at a time
- correction mode (converters trimming) and fallback mode (converters held)
- start-up with band search, lock, loss-of-lock and false-lock detection, and
  drift tracking, all on chip
- about 0.4 mW at 5 GHz, typical corner (schematic)

Block diagram
-------------

::

    ref_in -> refbuf -> tap0 -> stage1 -> tap1 -> ... -> stage10 -> tap10
                         |                                            |
                         +--------------> pd (TSPC, NOR reset) <------+
                                             up/dn -> cp -> vctl (filter C) -> bias -> vn, vp
    last tap10 to tap1 -> conv 1, taps k-1, k -> conv k -> trim k -> stage k
    taps 1..10 -> edge x10 -> comb -> outbuf -> clk_out
    tap0 -> refdiv /4 -> clk_ctrl
    taps, vctl -> sample -> tap_q, early, late, vc_hi, vc_lo -> ptap_ctrl
    ptap_ctrl -> band codes, load, preset_mid, preset_fast, pd_arm, conv_en

The phase detector compares each tap0 edge with the tap10 edge of the cycle
before. The ten output periods are the intervals from the last tap10 to tap1,
and from each tap to the next up to tap10. They sum to one reference period
whatever the loop's static error, and they are exactly the ten intervals that
the converters equalize.

Ports
-----

The IP is the analog top ``ptap_top`` (``spice/ptap_top.sp``) with the
controller ``ptap_ctrl`` (``rtl/ptap_ctrl.sv``) beside it. A user connects the
ports below. Every other port of the two joins them to each other.

.. list-table::
   :header-rows: 1
   :widths: 18 6 8 68

   * - Port
     - Dir
     - Width
     - Meaning
   * - ``ref_in``
     - in
     - 1
     - reference clock, 400 to 500 MHz, 40 to 60% duty
   * - ``clk_out``
     - out
     - 1
     - output clock, ten times ``ref_in``; drives a kit BUFx12f input and 20 fF
   * - ``rst_n``
     - in
     - 1
     - asynchronous reset of the controller, active low
   * - ``reg_sel``, ``reg_we``, ``reg_addr``, ``reg_wdata``, ``reg_rdata``
     - in, out
     - 1, 1, 3, 16, 16
     - register bus, synchronized into the controller's clock
   * - ``locked``, ``lol``, ``false_lock``, ``cal_fail``, ``track_limit``
     - out
     - 1
     - status, also in the STATUS register
   * - ``vdd``, ``vss``
     - supply
     - 1
     - 0.7 V supply and ground

The controller's own port table, with the connections to ``ptap_top`` (taps,
window and vctl comparators, band codes, strobe, presets, detector arm and
converter enable), is in ``doc/controller.rst``.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - supply (V)
     - 0.665
     - 0.70
     - 0.735
   * - junction temperature (C)
     - -40
     - 25
     - 105
   * - reference frequency (MHz)
     - 400
     -
     - 500
   * - reference duty (%)
     - 40
     - 50
     - 60
   * - resistor and capacitor spread
     - -15%
     -
     - +15%

Sign-off runs three corners: tt (typical process, 0.70 V, 25 C, passives
nominal), ss (slow, 0.665 V, 105 C, passives +15%) and ff (fast, 0.735 V,
-40 C, passives -15%). The crossings of these ranges (slow and cold, fast and
hot at low supply, passives against transistors) were run on each block's
shortest bench (``benches/*/runs.rst``, corner crossings). There the vc_lo
comparator decides late at ss and -40 C, the converter array's long reference
case misses its bars at three of the four crossings, and the detector's reset
pulse leaves 15 to 25 ps as it does at ss and ff. These are open on
``signoff/pending``.

Operating modes
---------------

In correction mode (CTRL ``mode`` = 1, the reset value) the converters are
enabled once lock is declared and trim every stage toward the mean interval
once a cycle. In fallback mode (``mode`` = 0, or after ``cal_fail``) the
converters are held at mid-scale and the output periods carry the stages' own
mismatch. The mode bit acts at once while locked.

Static phase error stays in the loop. In correction mode converter 1 moves
stage 1 until the wrap interval, which holds the static error, equals the
others, so the output's rising edges do not carry it. In fallback mode it lands
on one output period.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure at ss, seed hazel (schematic)
     - Correction
     - Fallback
     - Limit
   * - peak-to-peak period jitter at 5 GHz (ps)
     - 19.40
     - 24.95
     - 14, correction
   * - rms difference between the ten output periods (ps)
     - 4.97
     - 7.00
     - 0.8 budget, correction
   * - first reference spur from both edges (dBc)
     - -30.0
     - -24.8
     -
   * - line delay error after the vctl correction (ps)
     - 0.07
     - 3.14
     - 3

These come from the mismatch bench in CI of 2d44f90: the line, converters, detectors, combiner and buffer with fixed-seed
threshold offsets (12 mV on one fin, over the root of the fin count) on every
device and on the converters, seed hazel, the worst of the five seeds that
``make mismatch`` runs. Over the five seeds the jitter in correction mode was
4.91 to 19.48 ps on the tree before detector 10 moved (``benches/mismatch/runs.rst``). The
jitter row is not met, because the converters leave 4.9 ps rms between
intervals where the budget is 0.8 ps (their integrators' DC gain is about 30 at
ss, against the 100 the design needs). The fallback over correction ratio, a
stretch row of at least 2, is 1.29.

With nominal matching the loop bench's reference spur is -50.4, -36.4 and
-56.6 dBc at tt, ss and ff. With mismatch the spur follows the rms difference
between the output periods. For ten intervals with independent errors of rms
sigma, the expected power of the first sideband is

    20 log10( 2 pi f_out sigma / (2 sin(pi/10) sqrt(10)) ) dBc,

which is -41.9, -37.8, -35.9, -29.9 and -22.0 dBc at 0.5, 0.8, 1.0, 2.0 and
4.92 ps and 5 GHz. It was checked once against ``ptap.measure.spur_dbc`` on
400 synthetic edge trains at 2 ps (mean -29.9 dBc). Hazel's -29.8 dBc in
correction lies under the expectation for its 4.92 ps, as a single draw may.
The converters' budget of 0.8 ps would keep the expected spur under -35 dBc.

Start-up
--------

The controller leaves reset enabled and in correction mode, so a cold start
needs no register write. The sequence is: preset vctl to vmid, band search on
the common code (upward from code 0 in steps of eight, then refined below the
first slow reading), preset vctl to the fast end so that the line starts under
one period, arm the detector, acquire, enable the converters on lock, then
track. A false lock or a loss of lock disarms the detector and reruns the
sequence from the presets. Calibration fails, and the controller holds
fallback with ``cal_fail`` high, when code 0 at 0.43 V is still too slow,
code 63 at 0.27 V is still too fast, or lock is not reached in 2 us.

The model's lock from reset at tt gives the timing below (``signoff sim
signoff/ptap.toml model --corner tt`` on an earlier tree, model; the CI of
c7cf9ce reads the lock times at 757 and 1013.5 ns, and its other events were
not read again). Times run from the
release of reset. The preset lasts 13 controller cycles and the lock time-out
is 200, so both scale with the reference period.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Event (ns after reset, model, tt)
     - 500 MHz
     - 400 MHz
   * - preset to vmid and band search begin
     - 7
     - 4
   * - band search done, preset to vfast begins
     - 567
     - 794
   * - detector armed
     - 671
     - 924
   * - phase error within 15 ps from here on (``lock_time``)
     - 759
     - 1014
   * - ``locked`` raised, converters enabled
     - 903
     - 1194

The longer of the two lock times is the row: 1014, 994 and 1251 ns at tt, ss
and ff against 2000 ns (model bench in CI).

.. image:: lock.png
   :alt: lock transient from reset, model, with the sequencer's states marked

The controller's clock is the reference divided by four. A missing reference
therefore stops the controller, its presets and its time-outs with it. Lock
and status hold their last values until the reference returns, and the logic
bench's 50 ns pause shows a false lock flagged and a correct relock after
it. A system that must detect a lost reference needs a monitor clocked from
elsewhere.

Registers
---------

The register bus is synchronized into the controller's clock. The access
rules and the full map are in ``doc/controller.rst`` (registers). In short:

.. list-table::
   :header-rows: 1
   :widths: 10 12 78

   * - Address
     - Register
     - Contents
   * - 0
     - CTRL
     - ``enable`` (reset 1), ``mode`` (1 correction, reset 1), ``restart``,
       ``override`` (skip band search, use the BAND override code)
   * - 1
     - BAND
     - override code on write; present common code and the number of stages
       one code above it on read
   * - 2
     - STATUS
     - ``locked``, ``lol``, ``false_lock``, ``cal_fail``, ``track_limit``,
       sequencer state
   * - 3
     - TRACK
     - code moves made by drift tracking, saturating; a write clears it

Performance
-----------

Every row of the specification and the project's own rows, at each corner
they apply to. "CI" is ``.ci/run`` on a clean clone of c7cf9ce
(``doc/ci_runs.rst``), and every figure below without another run named is
from it. That tree carries the model's detector gain (``pd_gain``) and the
1.3 pF loop capacitor, which moved the loop bench's figures from those of the
CI of e807636 (``benches/loop/runs.rst``). The ripple figures come from ``make ripple``, outside CI. The flow's setup and
hold slack are the worse of its slow and fast library corners.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 18 12

   * - Row (limit)
     - tt
     - ss
     - ff
     - Run
     - Source
   * - freq_min: lowest frequency, slowest code at 0.27 V, worse of -40 and 105 C (GHz, at most 4.0)
     - 2.013
     - 1.439
     - 2.833
     - line bench, CI
     - schematic
   * - freq_max: highest frequency, fastest code at 0.43 V, worse of -40 and 105 C (GHz, at least 5.0)
     - 10.08
     - 7.52
     - 13.33
     - line bench, CI
     - schematic
   * - band_overlap: least overlap of neighbouring codes, 4 to 5 GHz (%, at least 10)
     - 95.86
     - 93.86
     - 97.52
     - line bench, CI
     - schematic
   * - lock_tt, lock: closed loop on transistors locks (at least 1)
     - 1
     - 1
     - 1
     - loop bench, CI
     - schematic
   * - step_gain_agreement: K on the period step off the settling run's (%, at most 20)
     - 19.1
     - 3.5
     - 14.0
     - loop bench, CI
     - schematic
   * - step_residual: rms residual of one exponential (ps, at most 0.1)
     - 0.036
     - 0.025
     - 0.082
     - loop bench, CI
     - schematic
   * - static_phase_error (ps, at most 15)
     - 1.84
     - 4.39
     - 4.14
     - loop bench, CI
     - schematic
   * - ref_spur, nominal matching (dBc, at most -35)
     - -51.6
     - -35.4
     - -52.5
     - loop bench, CI
     - schematic
   * - window_flags: early or late high in lock after release (share of cycles, at most 0)
     - 0
     - 0
     - 0
     - loop bench, CI
     - schematic
   * - window_margin: error in lock inside the sampler's early/late window, least margin (ps, at least 5)
     - 17.77
     - 23.45
     - 11.29
     - loop bench, CI
     - schematic
   * - power at 5 GHz (mW, at most 20, tt)
     - 0.41
     - 0.35
     - 0.51
     - loop bench, CI
     - schematic
   * - model_agreement: model against transistors on the period step (%, at most 20)
     - 7.3
     - 18.3
     - 10.8
     - loop bench, CI, model part on its transistor records
     - model and schematic
   * - jitter_pp: period jitter with mismatch after trim (ps, at most 14, ss)
     -
     - 19.42, not met
     -
     - mismatch bench, seed hazel, CI
     - schematic
   * - converter_residual: rms of the tap intervals about their mean in correction (ps, at most 0.8, ss)
     -
     - 4.98, not met
     -
     - mismatch bench, seed hazel, CI
     - schematic
   * - random_jitter, 10 kHz to 100 MHz (ps rms, at most 4)
     - 3.64
     - 3.60
     - 3.39
     - noise bench, CI
     - estimate
   * - lock_time from reset with band search, 400 and 500 MHz, longer (ns, at most 2000)
     - 1014
     - 994
     - 1251
     - model bench, CI
     - model
   * - drift_phase_error through -40 to 105 C in 200 us and back (ps, at most 25)
     - 0.33
     - 1.13
     - 0.79
     - model bench, CI
     - model
   * - drift_lock_loss: loss-of-lock flags in the ramp (at most 0)
     - 0
     - 0
     - 0
     - model bench, CI
     - model
   * - loop_bandwidth at the worst K, C at cscale 0.85 (MHz, at most 25)
     - 14.44
     - 13.32
     - 14.58
     - model bench, CI
     - model
   * - logic_bench failures, logic_reset unknown outputs (at most 0 each)
     - 0, 0
     -
     -
     - logic bench, CI
     - model and RTL
   * - flow_violations, flow_setup_slack, flow_hold_slack (0, ns at least 0)
     - 0, 5.913, 0.024
     -
     -
     - flow bench, CI
     - routed controller
   * - mismatch_settle: converter time constants before the vctl correction (at least 8, ss)
     -
     - 8.85
     -
     - mismatch bench, CI
     - schematic
   * - mismatch_correction: line delay error after the vctl correction (ps, at most 3, ss)
     -
     - 3.14, not met
     -
     - mismatch bench, seed hazel, fallback, CI
     - schematic
   * - mismatch_coupling: K/(1 - 0.9 c) (at most 0.25, ss)
     -
     - 0.242
     -
     - mismatch bench, CI
     - schematic
   * - fallback_ratio, stretch (at least 2, ss)
     -
     - 1.28
     -
     - mismatch bench, CI
     - schematic
   * - ripple_jitter, stretch: 10 mV at 50 MHz on vdd, loop open (ps, at most 3)
     - 7.76
     - 11.95
     - no figure
     - ripple_study bench, outside CI
     - schematic

Three rows are not met, all with mismatch at ss: ``jitter_pp``,
``mismatch_correction`` and ``converter_residual``. The ripple bench runs outside CI, because its ff run
fails on the held line's drift.

Doubled wire loads
------------------

Every local net carries an estimated 0.15 fF. With all of them doubled to
0.3 fF (``make wires``, ``doc/wire_loads.rst``) every row keeps its status.
The rows that lose the most margin are below. Every other row keeps most of
its margin, and ``mismatch_correction`` at ss moves inside its limit (1.14 ps).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Row, corner (limit)
     - 0.15 fF
     - 0.3 fF
     - Margin left
   * - ref_spur, ss (-35 dBc)
     - -36.44
     - -35.42
     - 0.42 dB
   * - model_agreement, ss (20%)
     - 12.9
     - 18.6
     - 1.4 points
   * - step_gain_agreement, ff (20%)
     - 6.3
     - 16.9
     - 3.1 points
   * - step_residual, ff (0.1 ps)
     - 0.085
     - 0.092
     - 0.008 ps
   * - freq_max, ss (5.0 GHz)
     - 7.52
     - 6.44
     - 1.44 GHz

The spur at ss follows the static phase error (-4.08 to -5.42 ps), whose move
starts in the phase detector's reset pulse and switch skew.
The wire-load study ran before the sampler's inputs took one fin more on tap0_p
and tap10_p, which moved the spur at ss from -36.43 to -35.51 dBc at 0.15 fF,
so its 0.3 fF figures are not those of this tree (``wire-load-study`` on the
pending list).

Area
----

No block is drawn on this kit, so the analog area is an estimate from the
netlists. A device takes its fins plus two of cut at the kit's 27 nm fin
pitch, and its fingers plus one at the 54 nm poly pitch (the standard-cell
site is one poly pitch wide and ten fin pitches high). Wells, guard rings,
contacts and local routing are an allowance of three times the devices.
ASAP7 has no capacitor or resistor device, so capacitors are taken at an
assumed 2 fF/um2 of stacked-metal fingers and resistors at 0.04 um2 a kohm
of narrow poly; resistors over 1 Mohm stand for leakage and start-up paths
and are left out. ``doc/area.py`` writes the table below from the netlists.

.. include:: area.rst

The loop capacitor (1.3 pF) and the ten converters' integrating capacitors
(0.52 pF each) are most of the area.

The controller goes through the kit's stock OpenROAD flow
(``doc/flow.rst``): 2334 standard cells of 268.2 um2 in a 554.3 um2 core,
on a block 27.7 um square, routed with no violation, with setup slack 5.913 ns
and hold slack 0.024 ns at 8 ns (the worse of the slow and fast libraries, 5%
derate).

.. image:: ctrl_layout.png
   :alt: the routed controller
   :width: 320

Plots
-----

- ``tuning.png``: line frequency against vctl at the end codes, every corner
  and both temperature ends (``make line``, schematic)
- ``lock.png``: lock from reset with band search at tt (model)
- ``ramp.png``: the -40 to 105 C ramp and back at tt (model)
- ``phase_noise.png``: the random-jitter estimate's phase noise by source at
  tt (estimate)
- ``ctrl_layout.png``: the routed controller

Open items
----------

A release needs a last line of SIGNOFF PASS from ``signoff run
signoff/ptap.toml``. ``signoff/pending`` lists every row and part that stands
between this tree and it. The peak-to-peak period jitter with mismatch
(``jitter_pp``), the line delay error after the mismatch bench's vctl
correction (``mismatch_correction``) and the converters' interval residual
(``converter_residual``) are not met. The converters' new operating point,
which meets the first two on seed hazel, is on a branch until the loop's rows
hold with it (``converter-operating-point`` on the pending list).
