# Poplar-Tap

Poplar-Tap is a 4.0 to 5.0 GHz multiplying delay-locked clock generator for ASAP7
at 0.7 V. A 400 to 500 MHz reference drives a 10-stage current-starved
differential line that a first-order loop locks to one reference period. Ten
edge detectors and a balanced combiner turn the ten tap edges of each period
into the output clock. Every stage has a phase-variation-to-voltage converter
that measures the stage's input-to-output interval, compares it with the mean
of all ten and trims the stage's starving current. The ten trims are steered
from one shared tail, so they sum to zero and never fight the main loop.

This tree holds every analog block on transistors with the converters in
correction mode, the loop bench at tt, ss and ff, the line, noise and mismatch
benches, and the repairs from the review of the first loop. The controller
and the model are not built yet; `signoff/pending` lists them and every row
that is still open.

## Block diagram

```
ref_in -> refbuf -> tap0 -> stage1 -> tap1 -> ... -> stage10 -> tap10
                     |                                           |
                     +-------------> pd (TSPC, NOR reset) <------+
                                      up/dn -> cp -> vctl (filter) -> bias -> vp
last tap10 to tap1 -> conv 1, taps k-1, k -> conv k -> trim k -> stage k
                     (shared source, tails, CMFB, hold bus; refresh timed by detector 9)
taps 1..10 -> edge x10 -> comb -> outbuf -> clk_out
tap0 -> refdiv /4 -> clk_ctrl;  taps, vctl -> sample -> q1..q10, early, late, vc_hi, vc_lo
```

## Results

Every figure below is from the schematic unless it says otherwise. "CI" is
`signoff run signoff/ptap.toml` on a clean clone (`.ci/run`); the block and
design-review runs are in `doc/runs.rst` with their commands.

| Figure | tt | ss | ff | Run | Kind |
|---|---|---|---|---|---|
| band code, lock vctl | 16, 0.3540 V | 5, 0.3321 V | 33, 0.3689 V | loop bench, calibration on the whole IP, CI | schematic |
| line gain (ns/V), pump (uA) | -8.22, 18.0 | -6.99, 14.3 | -8.97, 22.5 | loop bench, calibration, CI | schematic |
| loop gain K calibrated, and at cscale 0.85 (bar 0.25) | 0.123, 0.145 | 0.072, 0.098 | 0.198, 0.198 | loop bench, calibration, CI | schematic |
| settling run: cycles, start error, static error, K | 49, -36.5 ps, -0.94 ps, 0.124 | 84, -35.1 ps, -1.96 ps, 0.084 | 40, -38.0 ps, -0.50 ps, 0.221 | loop bench, settling run (behavioural line), CI | model of the line, transistors elsewhere |
| locked (limit 1) | 0 | 0 | 0 | loop bench, CI | schematic |
| static phase error (ps, limit 15) | no fit (record flat at -1.89 to -2.13) | no fit (flat at -3.49 to -4.11) | 1.19 (ringing record) | loop bench, transistor run, CI | schematic |
| transistor run: correction in the cycle after the step, K and fit residual | +1.32 ps, no fit | +0.77 ps, no fit | +5.73 ps, 0.315, 2.09 ps | loop bench, transistor run, CI | schematic |
| reference spur, both edges (dBc, limit -35) | -46.0 | -42.1 | -30.5 | loop bench, transistor run, last two cycles, CI | schematic |
| power at 5 GHz (mW, limit 20, tt row) | 0.42 | 0.33 | 0.54 | loop bench, transistor run, last four cycles, CI | schematic |
| loop bench CPU (s) | 3089 | 3562 | 2740 | CI | CPU seconds |
| lowest output frequency, slowest code at 0.27 V (GHz, limit 4.0), -40 and 105 C | 1.264, 1.989 | 0.878, 1.413 | 1.829, 2.809 | line bench, CI | schematic |
| highest output frequency, fastest code at 0.43 V (GHz, limit 5.0), -40 and 105 C | 9.588, 10.119 | 7.127, 7.409 | 12.688, 13.576 | line bench, CI | schematic |
| least band overlap, 4 to 5 GHz (%, limit 10), -40 and 105 C | 97.36, 96.02 | 97.16, 93.99 | 97.63, 97.25 | line bench, CI | schematic |
| code step where a stage sits at 200 to 250 ps (ps, bar 10), -40 and 105 C | 9.16, 5.61 | 4.98, 8.34 | 6.90, 4.74 | line bench, CI | schematic |
| random jitter, 10 kHz to 100 MHz (ps rms, limit 4) | 3.53 | 3.59 | 2.98 | noise bench, CI | estimate |
| peak-to-peak period jitter with mismatch (ps, limit 14) | | 14.46, seed alder only | | mismatch bench script (not measured in CI) | schematic |
| fallback over correction jitter (stretch, at least 2) | | 4.3, seed alder only | | mismatch bench script | schematic |
| preset settling within 5 mV from either rail (ns, bar 100) | 51.5 | 69.3 | 36.7 | `make preset` | schematic |
| detector and pump balance with vctl held (ps) | -0.07 | -0.64 | +0.63 | `benches/balance/balance.py` | schematic |

The random-jitter bench is an estimate from kick sensitivities and `.noise`
with BSIM-CMG's default flicker parameters, never a noiseless transient. Its
kick run now holds the converters' stored nodes through the uic start and
reads its baseline two cycles later than before, and it meets 4 ps at every
corner; the line stages and the bias, pump and filter are over their own
shares of the budget. The mismatch bench needs about 4.5 CPU hours, so CI runs
it on two workers and stops it at its 20-minute limit, and the jitter row is
not measured there.

The loop bench uses the two-run form. The settling run puts the transistor
refbuf, detector, pump, filter, bias, samplers and converters' bias around a
behavioural line fitted to the transistor line at the corner, from a preset
error of at least 30 ps, for at least 6/K cycles at the calibrated K. The
transistor run is the whole IP for 14 reference cycles. The blocks on vctl
start from the settling run's state 0.5 ns before its last reference edge,
the converters from a held-state run of the converter array at the lock vctl
(`benches/loop/loop_midscale.sp`), and conv_en rises three cycles in, so the
converters leave hold at the refresh one cycle before a 10 ps reference step
at edge 5. Its verdict is its fit of e(n) = d + A (1 - K)^n from the cycle
after the step (residual under 0.1 ps, K within 20% of the settling run's).

Two repairs of the converters are in this tree. In hold the integrators
share a bus that only the common-mode loop drives, and the refresh runs in
both modes, so release moves the line by +0.26 and -0.52 ps in the converter
array (it stepped -4.3 and -8.2 ps before). And the refresh is timed by edge
detector 9's pulse, in the second half of stage 10, where a trim change that
reaches the stage in flight costs a ninth of what it cost in stage 1
(`doc/failures/conv-refresh-stage-straddle.md`).

The start of every transient was the other fault. ngspice's uic start sets
the node voltages but not the charges inside the transistor models, so its
first time step kicked vctl by about 3 mV, the hold bus by tens of millivolts,
and the pump's replica amplifier off its level for several cycles; the
transistor runs drifted by 12 to 16 ps before their step. The loop and noise
decks now hold every node they start from a state through switches that open
before the first reference edge (`doc/failures/loop-follower-start-kick.md`).
On that start the transistor runs at tt and ss hold lock through the
converters' release and the 10 ps reference step (CI: -1.89 to -2.13 ps and
-3.49 to -4.11 ps in the nine cycles after it, ten output edges every cycle),
and the step cycle corrects with the right sign (+1.32 and +0.77 ps). The
bench's verdict still fails: after the step the record moves by under 0.5 ps,
so no decay fits and its K cannot be compared with the settling run's, and so
the static error has no figure at tt and ss. At ff the cycle after the step
corrects 5.7 ps where the loop alone gives about 2, and the record rings
between +5.4 and -3.3 ps, which sets the -30.5 dBc spur. A charge step on
vctl, tried at tt outside the bench, decays on transistors but fits K 0.073
against 0.112. The converters' answer to the phase error that converter 1
reads, a second path around the loop, is the suspected cause of both and is
not isolated.

## Commands

Two commands do all set-up (a Python virtual environment in `build/venv`):

```
make loop     # the loop bench at tt; shows its progress and prints its figures and the row table
make test     # pytest on the measurement code, then signoff run signoff/ptap.toml, whole
```

`make loop` follows the bench's progress (calibration, settling run,
transistor run, each with its CPU time) from `build/loop-progress.log`, prints
the row table whatever rows are still open, and keeps signoff's exit status.
`make corners`, `make line` and `make noise` run those benches at every
corner. `make pdcp`, `make sample`, `make edges`, `make convarray`,
`make pulses`, `make preset` and `make balance` rerun the block and
design-review runs recorded in `doc/runs.rst`. `make plots` redraws
`doc/tuning.png` and `doc/phase_noise.png` from the records of `make line` and
`make noise` (it installs matplotlib from `requirements-plots.txt`).
`make pending` prints what is not met or not built.

The project needs `signoff`, the sign-off tool installed on this machine
(`signoff help`), and ngspice with the ASAP7 BSIM-CMG OSDI model under
`$PDK_ROOT/asap7`. Only a last line of SIGNOFF PASS from
`signoff run signoff/ptap.toml` is signed off. Every item that failed in the
last CI run is now on `signoff/pending`, so the run should end SIGNOFF OPEN;
the last CI run itself ended SIGNOFF FAIL, as the next paragraph says.

CI (`.ci/run` on a clean clone, 8 cores) took 81.8 minutes on the commit that
brought the start clamps, against an aim of 30 and a limit of 120, and ended
SIGNOFF FAIL: two rows that were taken off `signoff/pending` before that run,
static_phase_error and ref_spur, failed in it (no decay to fit at tt and ss,
and -30.5 dBc at ff). The commits after it put both rows back with those
figures, add notes, and move the held-state nodeset into one helper (the noise
bench at tt reads the same 3.52982 ps after that change); CI was not run again
on them. Every other failing
item of that run is on `signoff/pending`. The loop bench sets the time: 46 to
59 CPU minutes a corner.

## Blocks

One block a file under `spice/`. `ptap_line` (stages, converters and edge
detectors) and `ptap_top` only instantiate. `spice/ptap_behline.sp` is the
behavioural line of the settling run and is never part of the IP.

| Block | Devices | Function |
|---|---|---|
| ptap_refbuf | 16 | reference receiver and split to tap0_p/tap0_n |
| ptap_stage | 72 | pull-down-starved differential stage with a NAND output latch, 6-bit band capacitors, code latches with a load strobe |
| ptap_conv | 14 | interval pulse, shared-source ramp, ten-way mean comparison, integrating trim, steering gate held on 5 fF and refreshed once a cycle, hold |
| ptap_convbias | 49 | shared charging source, comparator tail, trim tail, mid-scale reference, common-mode feedback, refresh pulse after tap10, retimed release from hold |
| ptap_edge | 17 | rising-edge pulse timed by a half-scale replica of the next stage |
| ptap_comb | 13 | balanced 10-input combiner |
| ptap_outbuf | 8 | tapered output buffer |
| ptap_pd | 72 | input inverters that cancel the edge-rate delay, TSPC phase detector with NOR reset and arming on tap0 |
| ptap_cp | 21 | charge pump balanced at mid-supply |
| ptap_filter | 8 | 1.2 pF loop capacitor and preset switches |
| ptap_bias | 3 + ladder | vctl to current, pump reference, 28 kohm preset and window ladder |
| ptap_sample | 238 | tap samplers, early/late window, two vctl comparators behind followers |
| ptap_refdiv | 2 kit flops | tap0 divided by four for the controller |

## Where the design departs from the plan

The plan is the starting point; these changes follow from measurements.

- The stage starves only its pull-down. Each output edge comes from a slow fall
  of one of its two halves, and a NAND latch takes the output across, so rising
  and falling delays match and the line passes the reference duty on
  (`make pulses`: 40% and 60% duty survive codes 32 and 63 at ss).
- The stage makes its own starving bias from `vp` and a local diode, and that
  diode node (`trim`) is where the converter's steered current enters. There is
  no shared `vn`.
- The shared converter parts (charging source, tails, common-mode feedback)
  are one leaf of their own, `ptap_convbias`, rather than part of `ptap_bias`.
- Controller outputs reach the IP through 1 kohm in the benches. With ideal
  sources on the code latches ngspice stopped with a time step too small.
- The decks start with `uic` and initial conditions (code latches, vctl,
  converters at mid-scale, the detector disarmed and quiet, and the bias, pump,
  filter and samplers at their operating point), because the detector's TSPC
  nodes and the kit flops give no operating point. The loop transient uses a
  2 ps maximum step (100 points a stage interval) and reruns at 1 ps where
  ngspice stops on its step, which the ff settling run needs.
- The output edges are taps 1 to 10 and converter 1 times the last tap10 to
  tap1, so the converters equalize exactly the ten output periods. A detector
  with its switches off sits on tap0 as a load, so tap0 and tap10 carry 26 gate
  fins each.
- The trims reach the line once a cycle: each steering gate is held on 5 fF and
  refreshed just after tap10 rises.
- The detector's inputs pass a 4:7 inverter first, whose low threshold cancels
  the later answer to tap10's slow edge (`doc/failures/pd-edge-rate.md`).
- The vctl comparators see vctl through followers instead of an RC filter,
  whose stored kick reached vctl as charge
  (`doc/failures/sample-sense-filter-charge.md`).
- The preset ladder is 28 kohm, so vctl presets within 5 mV in 70 ns at ss.
- The band capacitors of bits 0 to 4 are drawn larger than binary, because an
  open bottom-plate switch hides part of a small capacitor
  (`doc/failures/stage-band-weights.md`).
- Measurements disagree with the plan in three places: the converter time
  constant at ss is 6 to 7 cycles, not near 2; the converters leave about a
  tenth of the stage mismatch at ss instead of only their own offsets; and the
  line, mismatch and loop benches take far more CPU than the plan's table.

Design failures met on the way are under `doc/failures/`, and the review of
the plan with the test or run that covers each finding is in
`doc/design_review.rst`.
