Departures from the plan
========================

The design started from the plan in the architecture notes. These changes follow from measurements.

- The stage starves only its pull-down. Each output edge comes from a slow fall
  of one of its two halves, and a NAND latch takes the output across, so rising
  and falling delays match and the line passes the reference duty on
  (``make pulses``: 40% and 60% duty survive codes 32 and 63 at ss).
- The stage makes its own starving bias from ``vp`` and a local diode, and that
  diode node (``trim``) is where the converter's steered current enters. There is
  no shared ``vn``.
- The shared converter parts (charging source, tails, common-mode feedback)
  are one leaf of their own, ``ptap_convbias``, rather than part of ``ptap_bias``.
- Controller outputs reach the IP through 1 kohm in the benches. With ideal
  sources on the code latches ngspice stopped with a time step too small.
- The decks start with ``uic`` and initial conditions (code latches, vctl,
  converters at mid-scale, the detector disarmed and quiet, and the bias, pump,
  filter and samplers at their operating point), because the detector's TSPC
  nodes and the kit flops give no operating point. The loop transient uses a
  2 ps maximum step (100 points a stage interval) and reruns at 1 ps where
  ngspice stops on its step, which the ff settling run needs.
- The output edges are taps 1 to 10 and converter 1 times the last tap10 to
  tap1, so the converters equalize exactly the ten output periods. A detector
  with its switches off sits on tap0 as a load, so tap0 and tap10 carry 27 gate
  fins each.
- The trims reach the line once a cycle: each steering gate is held on 5 fF and
  refreshed just after tap10 rises.
- The detector's inputs pass a 4:7 inverter first, whose low threshold cancels
  the later answer to tap10's slow edge (``doc/failures/pd-edge-rate.md``).
- The sampler's tap0 and tap10 inputs pass a 1-fin rvt pmos over a 2-fin slvt
  nmos for the same reason, so the early/late window is centred on the in-lock
  tap10 edge (``doc/failures/sample-window-slope-delay.md``). Its width follows
  the delay chains over the corners: -20.4 to +20.7 ps at tt, -29.3 to +28.7 ps
  at ss and -14.3 to +15.6 ps at ff (loop bench, CI of e807636, schematic),
  where the plan gives +-20 ps.
- The vctl comparators see vctl through followers instead of an RC filter,
  whose stored kick reached vctl as charge
  (``doc/failures/sample-sense-filter-charge.md``).
- The preset ladder is 28 kohm, so vctl presets within 5 mV in 70 ns at ss.
- The band capacitors of bits 0 to 4 are drawn larger than binary, because an
  open bottom-plate switch hides part of a small capacitor
  (``doc/failures/stage-band-weights.md``).
- The stage's mirror, diode and starving devices are each two 4-fin devices
  in series, and the converters' reference current is PTAT
  (``doc/failures/stage-bias-mismatch.md``,
  ``doc/failures/conv-gain-spread-over-corners.md``).
- The pump runs at 1.5 times the stage current, so the loop gain with the
  trims' coupling added stays under 0.25 (``doc/failures/mismatch-trim-coupling.md``).
- Measurements disagree with the plan in four places: the converter time
  constant at ss is 6 to 8 cycles, not near 2; the converters leave 1.5 to
  4.9 ps rms between intervals at ss instead of only their own offsets; the
  mismatch and loop benches take far more CPU than the plan's table; and the
  line bench keeps to its 5 CPU minutes a point only without the whole line.
  In CI it takes fmin and fmax from one stage between its driver and load,
  within 0.11% (fmin) and 1.0% (fmax, lower) of the whole line, and the
  overlap from each code's delay summed from its bits, with the pairs of
  least overlap measured. ``make line`` runs the whole line and every code.
