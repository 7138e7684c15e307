Model
=====

The real-number model stands in for every analog block of Poplar-Tap in the
runs that transistors cannot afford: lock from reset with band search, the
200 us temperature ramp and the loop bandwidth over every lock point. It is
SystemVerilog under ``model/``, one module a block, built with Verilator
(``--binary --timing --assert``) and closed around ``rtl/ptap_ctrl.sv``. Its
parameters come from block runs on the schematic at the same corner
(``ptap/fit.py``), which the model bench makes before every model run.

Blocks
------

Time is in ps (``timescale 1ps/1fs``), voltages in V, currents in uA and
capacitance in fF. Every module checks its own ranges, and an assertion that
fires stops the run with a non-zero exit.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Module
     - Behaviour
     - Assertions
   * - ``ptap_line``, ``ptap_stage``
     - Ten stages from tap0 (the reference itself) to tap10, each with its
       band-code latch, trim and optional drawn mismatch.
     - delay positive, edges leave in order
   * - ``ptap_pdcp``
     - Tri-state phase-frequency detector on tap0 and tap10, pump current
       into vctl.
     - never up and dn together
   * - ``ptap_filter``
     - Loop capacitor with the preset switches to vmid and vfast.
     - vctl inside the supply
   * - ``ptap_bias``
     - Ladder levels vmid, vfast, vlo and vhi.
     - levels in order
   * - ``ptap_convarray``
     - Ten interval converters with integrating trims on a shared tail.
     - intervals positive; a trim at its rail is clamped and reported, and
       the model bench's ramp fails on it
   * - ``ptap_sample``
     - Tap samplers, early/late window and vctl comparators, clocked by tap0.
     -
   * - ``ptap_refdiv``
     - tap0 over four to ``clk_ctrl``.
     -
   * - ``ptap_model``
     - Top level with the ports of the IP's controller interface, and
       ``error_ps``.
     - tap10 edges in turn
   * - ``ptap_params`` (package)
     - Reads ``+params=FILE`` and holds the table equations.
     - every name present, numbers only, grids ascending, the sampler
       window around the tap0 edge

Line
~~~~

A stage's delay at code c, control voltage v and temperature T is

    t(c, v, T) (1 + m) - trim,

where m is the stage's drawn mismatch (zero unless ``+mismatch=SIGMA`` is
given, drawn from ``+seed``) and trim is its converter's trim in ps. In vctl
each table row follows the starved-stage form t = a + b / (v - v_k) through its
three points, so the fixed part a, the load charge b and the knee v_k come
from the table. A quadratic through the same points read the line gain at the
lock point 30% high at tt and ff (``doc/failures/fit-line-gain-quadratic.md``).
Below the knee the stage carries no current and its delay is held at 100 ns.
Between table codes the delay is linear in code, and between the two table
temperatures linear in temperature.

An edge crosses a stage at the rate 1/t of the moment, so a change of vctl, of
a trim or of the temperature while the edge is inside acts on the rest of its
crossing. This matters at the refresh, which comes while the next edge may
already be inside stage 1 (``doc/failures/model-stage-entry-delay.md``). An
input edge that comes while the one before is still inside cancels it, so a
stopped stage passes nothing. Every rising edge carries the number of the
reference edge that launched it, which pairs the edges for e(n) and the
converters.

Each stage latches its six bits only while its input and output are both
high and ``load`` is high, as the drawn stage does. ``+code_start`` sets the
latched code at power-up.

Detector, pump and filter
~~~~~~~~~~~~~~~~~~~~~~~~~

The detector is the ideal tri-state machine, so harmonic and false lock can
happen as in the circuit. A tap0 edge sets up unless dn is set, a tap10 edge
sets dn unless up is set, and the other edge clears the one that is set. The
measured balance point ``pd_offset_ps`` enters as a delay of the later input,
so the net charge is zero at that tap10 lag. Arming is retimed on a tap0 edge
that is itself no event, so the first event after arming is a tap10 edge.

While up (dn) is set the pump drives ``pd_gain`` times the up (dn) current of
the table at the present vctl into the filter, so a long pulse (a reference
pause) loses its current as vctl nears a rail. ``pd_gain`` is the drawn
detector and pump's charge per ps of lag over the pump's DC current, so the
model's charge per ps of lag is the detector run's; a long pulse takes the
same factor, which the detector run does not measure. Both currents are quadratic in vctl
through the three table points. Past the grid each holds its end value and then
falls linearly to zero at its own rail. The filter solves

    C dv/dt = i + sum over closed presets of (v_preset - v) / R_preset

exactly between changes of the current or the switches, and in 5 ps steps while
a preset or the pump drives it. vctl starts at 0 V (``+vctl_start`` sets it),
and ``+cap_scale`` scales the fitted capacitor.

Converters
~~~~~~~~~~

Just after each tap10 rising edge every converter reads its interval of that
reference edge: converter 1 from the previous tap10 to tap1, converter k from
tap k-1 to tap k. Each compares its interval I_k with the mean of the ten, and
its integrator (mid-scale at zero, in ps of trim) moves as

    x_k <- x_k + g (I_k - mean + o_k) - (g / G) x_k,

with g = ``conv_gain``, G = ``conv_dc_gain`` and o_k the converter's offset
(``+conv_offset_ps``, the same on every converter). The common-mode loop then
removes the mean of the ten integrators, which also makes the ten trims sum to
zero, and the trim is x_k, limited to +-``conv_trim_ps``. Because every reading
is complete at the refresh, each converter acts one cycle later. With
``conv_en`` low every trim is held at mid-scale. A cycle in which the line
swallowed an edge leaves the trims as they are.

Samplers and divider
~~~~~~~~~~~~~~~~~~~~

At each tap0 rising edge ``tap_q[k-1]`` takes the level of tap k, except that
a tap with an edge within 15 ps of the sampling edge reads randomly (from
``+seed``). ``early`` is tap10 already high at ``window_early_ps`` from the
edge (a negative time, so before it) and ``late`` is tap10 still low at
``window_late_ps`` after it. The outputs change once the wider side of that
window has passed after the tap0 edge. ``vc_hi`` and ``vc_lo`` compare vctl
with vhi and vlo at the tap0 edge. ``clk_ctrl`` toggles on every second tap0
rising edge.

The two window edges are fitted per corner, because the drawn sampler's window
is neither symmetric nor the same at every corner. The fit reads them on the
tap0_p and tap10_p edges of its own detector run, where tap10 comes from one
stage with estimated loads (``benches/model/fit_pd.sp``) and not from the whole
IP. The loop bench reads the window on the whole IP's edges itself
(``loop.window_early_ps`` and ``loop.window_late_ps``), and that is the figure
the lock margin is judged on.

Parameters
----------

The parameter file holds one ``name value`` pair a line; ``#`` starts a
comment. A missing name, a line that is not a name and a number, or a repeated
name is fatal. ``ptap/fit.py`` measures each at the corner:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Measured from
   * - ``stage_ps_t*_c*_v*``
     - the line bench's stage deck (a stage between its driver and load) at
       codes 0, 31 and 63 and vctl 0.27, 0.35 and 0.43 V, at -40 and 105 C
   * - ``pump_up_ua_v*``, ``pump_dn_ua_v*``
     - the pump with vctl forced at the three points, idle, up on and dn on
   * - ``cap_ff``
     - the loop capacitor of the cell netlist times the corner's cscale
   * - ``pd_offset_ps``
     - detector and pump with vctl held: charge per cycle against the tap10 lag,
       at the lag of zero charge
   * - ``pd_gain``
     - the same run: the slope of the straight line through charge against lag
       (lags about -4, +6 and +16 ps), over the mean of the table's up and down
       currents at the fit's lock vctl. Between 0.5 and 2.
   * - ``vmid_v``, ``vfast_v``, ``vlo_v``, ``vhi_v``
     - the ladder's operating point
   * - ``preset_ohms``
     - the small-signal source resistance through each preset switch, the
       larger of the two
   * - ``conv_gain``, ``conv_dc_gain``
     - the converter array with tap5 10 ps late for five cycles: per-cycle
       retention and drive of converters 5 and 6, the trim transconductance and
       the stage's delay per unit of trim current
   * - ``conv_trim_ps``
     - the stage delay with no trim current less that with the held share
   * - ``window_early_ps``, ``window_late_ps``
     - ``ptap_sample`` on the detector run's tap0_p and tap10_p edges of the
       second cycle at zero lag, with tap10 moved against tap0 and each flag's
       edge bisected to 0.5 ps (``ptap.window.bisect_edges``), vctl at the
       fit's lock point and vlo and vhi from the ladder. Each must lie within
       60 ps of the tap0 edge, early before it and late after it.

``tests/cases/model_params_tt.txt``, ``_ss.txt`` and ``_ff.txt`` are the files
the model bench wrote at each corner.

The fitted window in those files, from ``signoff sim signoff/ptap.toml model
--corner C`` at each corner (``benches/model/runs.rst``, "Sampler window fitted
at the corner"), read on the schematic with the fit's estimated stage-10 loads:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
   * - ``window_early_ps``
     - -18.05
     - -26.02
     - -12.42
   * - ``window_late_ps``
     - +23.05
     - +31.95
     - +17.42

On the whole IP the loop bench reads both edges 1.9 to 3.3 ps earlier, so the
model bench's window leans late against the drawn one. The loop bench's own
model takes the window it reads on its transistor run.

Testbench
---------

``model/tb/ptap_model_tb.sv`` runs the model in two modes, and
``ptap/model_run.py`` builds it, runs it with plusargs and reads its records
(``@cycle``, ``@bin``, ``@code``, ``@signal``, ``@mark``, ``@trim`` and a
final ``@end``). Any failure message, a garbled record or a missing end
fails the run.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Plusarg
     - Meaning
   * - ``+params=FILE``
     - parameter file (required)
   * - ``+mode=closed`` or ``step``
     - the controller from reset, or the model alone started in lock
   * - ``+period_ps``
     - reference period (2000 by default)
   * - ``+run_ns``
     - closed mode: run length from reset, and the wait for lock before a ramp
   * - ``+ramp_ns``, ``+ramp_low_c``, ``+ramp_high_c``, ``+ramp_after_ns``
     - closed mode: a ramp from low to high and back, ``ramp_ns`` each way,
       starting ``ramp_after_ns`` after the first lock
   * - ``+temp_c``
     - temperature (the corner's, or ``ramp_low_c`` for a ramp)
   * - ``+code_start``, ``+vctl_start``
     - latched code of every stage and vctl at power-up
   * - ``+conv_en``
     - step mode: 1 for correction (default), 0 for fallback
   * - ``+step_ps``, ``+step_edge``
     - every reference period from edge ``step_edge`` on is ``step_ps`` longer
   * - ``+cycles``
     - the run ends after that many e(n)
   * - ``+cap_scale``, ``+conv_offset_ps``, ``+mismatch``, ``+seed``
     - capacitor scale, converter offset, stage mismatch sigma, seed
   * - ``+record_stride``, ``+bin_cycles``
     - one ``@cycle`` record every N cycles, one ``@bin`` (range of e(n)) every
       N cycles

e(n) is the tap10 edge launched by reference edge n less reference edge n+1,
positive when tap10 lags, as in ``ptap.measure.cycle_errors``.

Model bench
-----------

``signoff sim signoff/ptap.toml model --corner CORNER`` (bench
``benches/model/model.py``) runs the fit, builds the testbench with the
controller, and then:

- lock from reset at 500 and 400 MHz at the corner's temperature, 5 us each.
  The lock time runs from the release of reset to the first cycle from which
  \|e(n)\| stays within 15 ps to the end, at least 1 us later.
- the ramp at 500 and 400 MHz: lock from reset at -40 C, then -40 to 105 C in
  200 us and back, with +0.8 ps on every converter. The peak is the largest
  \|e(n)\| of every cycle inside the ramp, code moves included, and the lol
  flags are the rises of ``lol`` inside it.
- the bandwidth: K = pd_gain Icp K_DL / C at every lock point the tables allow (codes 0
  to 63, vctl within 0.27 to 0.43 V or the corner's ladder window if wider,
  400 and 500 MHz, -40 and 105 C), with C at cscale 0.85 and the larger of the
  two pump currents, and the -3 dB frequency of H(z) = K z^-1 / (1 - (1 - K)
  z^-1) at each (``ptap/loopgain.py``). The widest is the figure. The model is
  then run in step mode at that point with C at cscale 0.85 and a 10 ps period
  step, and its K is fitted beside the analytic one.

Every figure below is from the model, run by ``signoff sim`` at each corner on
the tree of this document.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - lock time at 500 and 400 MHz (ns, limit 2000)
     - 739, 996
     - 651, 874
     - 857, 1239
   * - ramp peak \|e\| at 500 and 400 MHz (ps, limit 25)
     - 0.70, 0.72
     - 1.31, 1.34
     - 0.44, 0.45
   * - lol flags in both ramps (limit 0)
     - 0
     - 0
     - 0
   * - code moves in both ramps
     - 0
     - 0
     - 0
   * - vctl over the 500 MHz ramp (V)
     - 0.296 to 0.348
     - 0.286 to 0.339
     - 0.315 to 0.365
   * - largest trim in the ramps, of the rail (ps)
     - 0.64 of 61.6
     - 1.15 of 57.2
     - 0.42 of 65.3
   * - bandwidth (MHz, limit 25)
     - 19.02
     - 16.26
     - 19.06
   * - K at that point (cscale 0.85, design bar 0.25)
     - 0.257
     - 0.224
     - 0.257
   * - that point: reference, temperature, code, vctl
     - 400 MHz, -40 C, 0, 0.270 V
     - 400 MHz, -40 C, 0, 0.303 V
     - 400 MHz, -40 C, 59, 0.384 V
   * - model K on the period step there, d given and from the corrections
     - 0.256, 0.257
     - 0.219, 0.225
     - 0.259, 0.257
   * - fitted K at the fit's lock point (corner's cscale)
     - 0.126
     - 0.066
     - 0.203

The bandwidth row is met at every corner, but K passes the design's 0.25 at
tt and ff, in both cases at 400 MHz and -40 C near an end of the window. The
ramp never takes vctl out of the window at any corner, so drift tracking made
no code move and the ramp does not exercise it.

The bench takes 230 to 239 CPU seconds a corner: the fit 185 to 199 s, the
Verilator build 24 to 30 s, both ramps 15 to 20 s, and the lock and step runs
about a second together.

Period-step comparison
----------------------

A reference phase step passes through the delay line in one cycle, so only K
times the step is left to decay, and the loop bench steps the reference
period by +10 ps instead (``doc/design_review.rst``, R28).
``model_error_pct`` is made on that period step. The model runs in step mode
on the transistor run's stimulus: 500 MHz, at the transistor run's code with
the converters in correction, and every period 10 ps longer from the same
edge:

::

    +mode=step +params=FILE +period_ps=2000 +vctl_start=V +code_start=C
    +conv_en=1 +step_ps=10 +step_edge=M +cycles=N

(``ptap.model_run.period_step`` builds the plusargs and returns e(n).) K is
fitted from the corrections after the step, the first differences
e(n+1) - e(n) with no offset (``ptap.measure.fit_corrections``), for the model
and the transistors alike, because the transistor record before the step is still settling with
the same K and a static error given from it biases a fit of e(n) itself. The
comparison is of the loop's correction (the fitted K and the change of line
delay over the cycles after the step), model against transistors, as a share
of the transistors' correction. A model whose K is twice the transistors' must
fail that comparison. The loop bench runs the model this way beside its
transistor run, near the lock vctl that the model's own tables give for the
calibrated code.

The transistor record is still settling when the step comes (R36), so its
correction over the cycles after the step holds that settling decay too. The
model is therefore started off its lock vctl by as much as gives its error the
transistor run's drift over the four cycles before the step. The model's vctl
is one integrator, so the drift is linear in the start, and two short runs
(one in lock, one 1 mV off) give the offset. The bench logs the run started in
lock beside the row's figure.

Converter offsets
-----------------

The ramp runs put +0.8 ps of offset on every converter, and the model stops
if any integrator reaches its limit. Offsets of one sign only raise the ten
integrators together, and the common-mode loop removes that, so the trims
carry the stage spread and the loop's error in the wrap interval and not the
offsets.

What the model leaves out
-------------------------

- The refresh lands after tap10 in the model, where the drawn converters
  refresh in the second half of stage 10 and act on converters 9 and 10 a
  refresh late (R31).
- The trims sum to zero in the line's delay as well as in current, so the
  coupling of mismatched trim mirrors into the loop (R34) is not modelled.
- The pump current is taken at the corner's temperature only, and leakage,
  noise and supply are not modelled.
- The fit's converter run times its refresh by an ideal pulse half a stage
  after tap9, not by edge detector 9.
- The model's processes miss a reference edge at time zero, so the logic
  testbench starts its reference at 1 ns.
