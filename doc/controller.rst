Controller
==========

``ptap_ctrl`` (``rtl/ptap_ctrl.sv``) is synthesisable SystemVerilog clocked by
``clk_ctrl``, the reference divided by four (8 to 10 ns), with an asynchronous
active-low reset. It runs the start-up sequence with band search, watches lock,
false lock and loss of lock, moves the band codes as vctl drifts, and holds a
small register block. Every input, the register bus included, passes two flops
in the ``clk_ctrl`` domain before any logic sees it, and every output comes
from a flop. The controller leaves reset enabled and in correction mode, so a
cold start needs no register write. We found no reason to start it disabled:
its clock is the reference, so nothing runs before a reference is there.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 6 6 66

   * - Port
     - Dir
     - Width
     - Meaning
   * - ``clk``, ``rst_n``
     - in
     - 1
     - ``clk_ctrl`` and asynchronous reset, active low
   * - ``tap_q``
     - in
     - 10
     - taps 1 to 10 sampled at the tap0 rising edge (bit k-1 is tap k)
   * - ``early``, ``late``
     - in
     - 1
     - tap10 outside the sampler's window about the tap0 edge it is compared with
       (edges below)
   * - ``vc_hi``, ``vc_lo``
     - in
     - 1
     - vctl above vhi (0.43 V at 0.7 V) or below vlo (0.27 V)
   * - ``reg_sel``, ``reg_we``
     - in
     - 1
     - register access and write enable
   * - ``reg_addr``
     - in
     - 3
     - register address
   * - ``reg_wdata``
     - in
     - 16
     - write data
   * - ``reg_rdata``
     - out
     - 16
     - read data
   * - ``band``
     - out
     - 60
     - stage k (1 to 10) code at ``band[6*(k-1) +: 6]``
   * - ``load``
     - out
     - 1
     - band strobe; a stage latches its code on its quiet phase while it is high
   * - ``preset_mid``, ``preset_fast``
     - out
     - 1
     - presets of vctl to vmid and to vfast
   * - ``pd_arm``
     - out
     - 1
     - arms the phase detector
   * - ``conv_en``
     - out
     - 1
     - converters on; low is fallback (converters held at mid-scale)
   * - ``locked``, ``lol``, ``false_lock``, ``cal_fail``, ``track_limit``
     - out
     - 1
     - status, also in the STATUS register

Start-up
--------

The sequencer starts from reset, from a write of ``enable`` or ``restart``,
and again after a false lock or a loss of lock. Its state is readable in
STATUS. Durations are counted in ``clk_ctrl`` cycles. A preset lasts 13
cycles, at least 104 ns at 500 MHz, and the lock time-out is 200 cycles,
2 us at 400 MHz and 1.6 us at 500 MHz.

.. list-table::
   :header-rows: 1
   :widths: 16 6 26 52

   * - State
     - Code
     - Outputs high
     - Leaves
   * - IDLE
     - 0
     - none
     - when ``enable`` is set
   * - PRESET_MID
     - 1
     - ``preset_mid``
     - after 13 cycles; to SEARCH, or to PRESET_FAST with the band override
   * - SEARCH
     - 2
     - ``preset_mid``
     - when the band search has chosen a code
   * - PRESET_FAST
     - 3
     - ``preset_fast``
     - after 13 cycles
   * - ACQUIRE
     - 4
     - ``pd_arm``
     - on lock, on a false lock (back to PRESET_MID), or to FAIL
   * - TRACK
     - 5
     - ``pd_arm``, ``locked``, ``conv_en`` in correction mode
     - on a loss of lock or a false lock, back to PRESET_MID
   * - FAIL
     - 6
     - ``pd_arm``, ``cal_fail``
     - on ``restart``, or to IDLE when ``enable`` is cleared

Every start-up begins with the detector disarmed and the converters in
fallback. The fast preset before arming puts the line under one period, so the
detector's first event (a tap10 edge, since arming is retimed on tap0) pulls
the line toward one period and never toward two. The converters are enabled
only once lock is declared, and only when the mode bit asks for correction.
The mode bit acts at once while locked.

Band search
-----------

The search runs on the common code (all ten stages alike) with vctl held at
vmid. It probes codes 0, 8, 16 up to 56 and then 63, and stops at the first
slow reading. It then halves the interval between the last fast code and that
one, and keeps the highest code read fast, which puts the locked vctl within
one code's worth below vmid. A code of 0 read slow is kept as it is, and so is
63 read fast; acquisition then decides whether the window can hold them.

A reading is slow when tap10 reads low and at least one of taps 1 to 9 reads
high, which is a line just over one period. A line between half a period and
one period has tap10 high, and one under half a period reads all zero, so both
are fast. A very slow line can swallow the reference pulses and read all zero
as well, but only far above the first slow code, which is why the search
steps upward. Slow readings span line delays from T to 1.4 T at 60% duty, so
eight codes must move the line by less than 0.4 T. In the model they move it
by 400 ps at tt and 25 C, 460 ps at ss and 105 C and 290 ps at ff and -40 C,
against 800 ps at 500 MHz.

Each probe changes the code, strobes it in and takes three samples of
``tap_q`` from the sixth cycle after the change, and a majority of two decides,
because near the decision tap10 sits on the sampling edge. A probe takes 9
cycles and a search at most 12 probes. The first probe, at code 0, is taken
at the end of the mid preset. Because tap10 reads randomly near the decision,
two searches can end one code apart.

Code changes
------------

One writer drives ``band`` and ``load`` for the whole controller. A code
change is applied on one clock edge with ``load`` low, ``load`` rises on the
next edge (four reference cycles later) and falls on the edge after that, and
no code changes again until ``load`` is low. Every stage therefore latches
a settled code on its own quiet phase, and no stage can capture a
half-changed one.

Lock, loss of lock and false lock
---------------------------------

Lock is 16 consecutive samples with ``early`` and ``late`` both low, together
with a tap pattern judged true on the last 4 samples. The window's edges follow
the sampler's delay chains over the corners. The loop bench reads them on the
whole IP's own tap0_p and tap10_p edges in lock (schematic, CI of e807636):

.. list-table::
   :header-rows: 1

   * - Corner
     - early below (ps)
     - late above (ps)
     - error in lock (ps)
     - least margin (ps)
   * - tt
     - -20.39
     - +20.70
     - -2.56 to -1.70
     - 17.83
   * - ss
     - -29.30
     - +28.67
     - -5.77 to -4.18
     - 23.53
   * - ff
     - -14.30
     - +15.55
     - -0.02 to +4.05
     - 11.50

The error is read over the ten cycles after the converters' release, and at
ff it still climbs about 0.2 ps a cycle at the end of them, so the settled ff
error and its margin are not measured. Loss of lock is
``early`` or ``late`` on 8 of the last 16 samples while tracking. Either a loss
of lock or a false lock sets its status flag, disarms the detector, returns
the converters to fallback and reruns start-up from the presets. A reference
pause can leave the loop locked on two periods or more, and this restart is
the only way back from it.

False lock is judged by the pattern of taps 1 to 9 (``tap_q[8:0]``). We count
the taps that read one while the tap before them reads zero, cyclically, with
tap 9 taken as the tap before tap 1. The pattern is true when that count is
exactly one, and a false lock is flagged on 4 consecutive samples with any
other count, once 16 quiet samples have been seen in acquisition or at any
time in tracking.

In a true lock tap k is sampled at 1 - k/10 of a period into its own cycle,
so the ones form one block that ends at tap 9: taps 7 to 9 at 40% duty,
6 to 9 at 50% and 5 to 9 at 60%. The only tap of 1 to 9 whose edge lies within
15 ps of the sampling edge is the one whose falling edge sits there (taps 6,
5 and 4 at 40, 50 and 60%), at the lower end of the block, and whichever way
it reads the count stays one. A line of two periods samples tap k at 1 - k/5
of a period, so the block repeats with taps 1 and 6 low between the copies:
at 50% duty ``0 0 1 1 x 0 0 1 1`` for taps 1 to 9, two runs whatever the
boundary taps read, and likewise at 40% and 60%. A line of four periods shows
four runs. An all-zero or all-one pattern counts zero and is flagged too.

Drift tracking
--------------

While tracking, ``vc_hi`` means vctl is too high and the line too slow, so a
code goes down, and ``vc_lo`` moves a code up. One stage moves by one code
every 16 cycles (64 reference cycles, about six loop time constants at the
lowest loop gain). The stages move in turn, stage 1 first on the way up and
stage 10 first on the way down, so no two stages are ever more than one code
apart and BAND reads the common code and the number of stages one code above
it.

Moves continue while the flag holds and for 16 moves after it drops. In the
drift case below a move shifted vctl by about 1.2 mV near vhi, where the line
gain is low, and 0.4 mV near vlo, so the 16 moves left vctl about 18 mV and
7 mV inside the window. We kept the count low because every move is also a
phase step of up to one stage code (6.4 ps in that case), and the moves only
need to keep a steady drift from pinning vctl at the window's edge. Moves go
in one direction per flag, so the comparators cannot make them dither. A
stage that would pass code 0 or 63 is not moved, and ``track_limit`` is set.

Calibration failure
-------------------

Calibration fails, and the controller holds FAIL with the converters in
fallback and ``cal_fail`` raised, in three cases:

- lock is declared at code 0 with ``vc_hi`` high, so code 0 is still too slow
  at the top of the window,
- lock is declared at code 63 with ``vc_lo`` high, so code 63 is still too
  fast at the bottom of the window,
- lock is not reached 200 cycles after start-up began (2 us at 400 MHz).

A false lock before the first lock reruns start-up but keeps the time-out
running, so a reference that keeps pulling the line onto two periods ends in
``cal_fail``. In FAIL the detector stays armed on the chosen code so that the
output keeps a clock. A write of ``restart`` or a new ``enable`` starts again.

The controller's clock is derived from the reference, so a missing reference
stops the controller and its time-out, and a reference far above the range
shortens the time-out in proportion. The datasheet must say so.

Registers
---------

A write takes place on the synchronized rising edge of ``reg_sel`` while
``reg_we`` is high. Address, data and ``reg_we`` must be steady from two
``clk_ctrl`` cycles before ``reg_sel`` rises until it falls, because each bit
passes its own synchronizer, and ``reg_sel`` must stay high for at least three
cycles and low for at least three between accesses. Read data is valid four
cycles after the address settles. Unused addresses (4 to 7) read zero and
ignore writes.

.. list-table::
   :header-rows: 1
   :widths: 8 10 10 10 62

   * - Address
     - Register
     - Bits
     - Reset
     - Field
   * - 0
     - CTRL
     - 0
     - 1
     - ``enable``; clearing it stops the sequencer in IDLE with every control low
   * -
     -
     - 1
     - 1
     - ``mode``: 1 correction, 0 fallback
   * -
     -
     - 2
     - 0
     - ``restart``: writing 1 clears the status flags and reruns start-up; reads 0
   * -
     -
     - 3
     - 0
     - ``override``: start-up skips the band search and uses the BAND override code
   * - 1
     - BAND
     - 5:0
     - 0
     - write: override code, used from the next start-up; read: present common code
   * -
     -
     - 11:8
     - 0
     - read: number of stages one code above the common code (stages 1 upward)
   * - 2
     - STATUS
     - 0
     - 0
     - ``locked``
   * -
     -
     - 1
     - 0
     - ``lol``; held until a write of 1 here or a restart
   * -
     -
     - 2
     - 0
     - ``false_lock``; held until a write of 1 here or a restart
   * -
     -
     - 3
     - 0
     - ``cal_fail``; held until start-up begins again
   * -
     -
     - 4
     - 0
     - ``track_limit``; held until a write of 1 here or a restart
   * -
     -
     - 10:8
     - 0
     - sequencer state (table above)
   * - 3
     - TRACK
     - 15:0
     - 0
     - code moves made by drift tracking, saturating; any write clears it

Verification
------------

``verilator --lint-only -Wall rtl/ptap_ctrl.sv`` is clean, with one inline
waiver for the bits of ``reg_wdata`` above bit 5, which no register uses.
``yosys -p "read_slang rtl/ptap_ctrl.sv; synth -top ptap_ctrl; stat"`` maps it
to 1373 generic cells, 238 of them flops. Icarus 13 reads the file as written
once part-selects are kept out of ``always_comb`` blocks.

The logic bench (``make logic``, ``benches/logic/logic.py``) runs the reset
test in Icarus and the self-checking bench ``rtl/tb/ptap_logic_tb.sv`` in
Verilator, closed around the real-number model with the parameter sets in
``tests/cases``. It prints ``failures`` (cases missed) and
``unknown_outputs`` (output bits seen as x or z during or after reset). The
reset test checks all 86 output bits during two resets and over 420 cycles
that run start-up through to tracking. Every bench case starts from reset and
checks the strobe rule on every code change (``load`` low during the change,
its rise at least one reference cycle later, no second change before it, and
one stage by one code while locked). The whole bench takes about 40 s of CPU,
most of it the Verilator build.

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - Case
     - Conditions and checks
     - Result
   * - ``start_400_correction``, ``start_400_fallback``, ``start_500_correction``, ``start_500_fallback``
     - tt, 25 C, 3% stage mismatch; lock within 2 us of reset, then for 2 us
       error_ps and the line delay within 15 ps of one period, no flag
     - pass; lock at 1174 ns (400 MHz) and 813 to 885 ns (500 MHz), error
       0.62 ps
   * - ``search_ss_105c_500``, ``search_ff_m40c_400``
     - as above with the ss and ff parameter sets
     - pass; code 6 in 789 ns (ss), code 51 in 1424 ns (ff), error 1.32 ps
   * - ``cal_fail_125mhz``, ``cal_fail_1200mhz``
     - reference below and above the range; ``cal_fail`` within 10 us, then
       3 us with it held, the converters off and no lock
     - pass; at code 63 with vctl under vlo after 3.9 us, and at 874 ns
       after a false lock
   * - ``pause_50ns``
     - 50 ns reference pause while locked; start-up rerun, then lock within
       15 ps of one period
     - pass; vctl falls to 0.072 V, false lock flagged, relock on one
       period 936 ns after the pause
   * - ``false_lock_two_periods``
     - override code 63 at 500 MHz, which the loop settles on two periods;
       ``false_lock`` raised at two periods and start-up rerun, then lock on
       the searched code once the override is cleared
     - pass; flagged at 2.00 periods
   * - ``lol_reference_step``
     - reference from 500 to 800 MHz while locked, beyond the present code;
       ``lol`` raised, start-up rerun, lock within 15 ps of one period, the
       flag held in STATUS until a write of 1 clears it
     - pass; ``lol`` 56 ns after the step, code 16 to 0
   * - ``duty_40``, ``duty_50``, ``duty_60``
     - 10\ :sup:`4` samples in lock at 40, 50 and 60% duty with the model's
       random boundary taps; no flag, ``tap_q`` changing in at least a tenth
       of the samples
     - pass; ``tap_q`` changed in 7458 to 7494 samples
   * - ``drift_across_bands``
     - 400 MHz, 105 to -40 C with the period shortened to 2000 ps, then back
       to 105 C with 3500 ps, 40 us each; no flag, lock held, at least ten
       moves each way, TRACK equal to the moves seen
     - pass; common code 36 to 32 to 35, 34 moves down and 33 up, error
       under 5.0 ps
   * - ``registers``
     - reset values, mode changes in lock (tap10 step under 20 ps), restart,
       band override, enable cleared and set
     - pass; tap10 step under 0.01 ps to fallback and back

The results are those of ``signoff sim signoff/ptap.toml logic`` on this tree
with the parameter sets generated by the model bench. The model's converter
array stops the run once the line is longer than one period, so
``cal_fail_1200mhz``, ``pause_50ns``, ``false_lock_two_periods`` and
``lol_reference_step`` run in fallback mode.

The planted fault ``tests/faults/ctrl_false_lock_two_runs.patch`` makes the
pattern test accept two runs. In a patched copy of the tree it raised
``failures`` from 0 to 3, and CI's ``faults`` item catches it.

The routed block, its constraints and its timing on the kit's slow and fast
libraries are in ``doc/flow.rst``.
