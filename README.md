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
correction mode, the loop bench at tt, ss and ff with a step of the reference
period, the line, noise and mismatch benches, and the repairs from the review
of the first loop. The loop locks on transistors at all three corners. The
controller (`rtl/ptap_ctrl.sv`) starts, calibrates and tracks the loop, and a
real-number SystemVerilog model (`model/`), fitted from block runs at each
corner, shows cold start, band search, the temperature ramp and the loop
bandwidth. The controller goes through the kit's stock OpenROAD flow with no
violation and positive slack at its slow and fast libraries
(`doc/flow.rst`), every corner bench has been rerun with each local net's
wire load doubled (`doc/wire_loads.rst`), and each block's shortest bench has
run at the crossings of the specification's ranges (`doc/runs.rst`).
`signoff/pending` lists every row that is still open.

A release needs SIGNOFF PASS. Between this tree and it stand two rows with
mismatch at ss, `jitter_pp` (19.20 ps against 14) and `mismatch_correction`
(3.14 ps against 3), both set by the converters' residual of 4.9 ps rms
against the 0.8 ps budget, whose integrators reach a DC gain of about 30 where
100 is needed. The parts and faults that are not finished are listed on
`signoff/pending` too: the supply ripple bench fails at ff and runs outside
CI, the first correction after the period step is 13 to 21% over the loop's
own, and the crossings left misses in the sampler, the converter array and the
detector's reset pulse.

`doc/datasheet.rst` is the datasheet: ports, modes, start-up, registers,
every row at each corner with its run, the doubled wire-load margins and the
estimated area.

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
`signoff run signoff/ptap.toml` on a clean clone (`.ci/run`) of the commit
that moved detector 10 onto stage 10's diode node (the line and model rows
read the same as in CI of the commit that repaired the converters); the loop
figures are from `signoff sim signoff/ptap.toml loop` on the netlists with
detector 10 on stage 10's diode node (the mismatch row for hazel too),
and the block and design-review runs are in `doc/runs.rst` with their
commands.

| Figure | tt | ss | ff | Run | Kind |
|---|---|---|---|---|---|
| band code, lock vctl | 18, 0.3523 V | 8, 0.3403 V | 36, 0.3701 V | loop bench, calibration on the whole IP | schematic |
| line gain (ns/V), pump (uA) | -8.76, 13.6 | -6.95, 11.5 | -9.21, 17.2 | loop bench, calibration | schematic |
| loop gain K calibrated, and at cscale 0.85 (bar 0.25) | 0.099, 0.117 | 0.058, 0.078 | 0.156, 0.156 | loop bench, calibration | schematic |
| settling run: cycles, start error, static error, K | 61, -36.6 ps, -0.51 ps, 0.096 | 104, -35.3 ps, -1.78 ps, 0.067 | 40, -38.1 ps, -0.29 ps, 0.180 | loop bench, settling run | behavioural line, transistors elsewhere |
| locked (limit 1) | 1 | 1 | 1 | loop bench | schematic |
| static phase error d, signed (ps, limit 15 as a magnitude) | -1.69 | -4.08 | +3.82 | loop bench, transistor run, cycles 10 and 11 | schematic |
| first correction after the 10 ps period step over the settling run's K times the step (R37 aim 10%) | +20.5% | +14.4% | +12.8% | loop bench, transistor run | schematic |
| K from the corrections after the step, off the settling run's (limit 20%), and the fit's residual (ps, limit 0.1), one decay at every corner | +13.2%, 0.028 | -11.8%, 0.014 | +6.3%, 0.085 | loop bench, transistor run | schematic |
| reference spur, both edges (dBc, limit -35) | -50.4 | -36.4 | -56.6 | loop bench, transistor run, cycles 10 and 11 | schematic |
| power at 5 GHz (mW, limit 20, tt row) | 0.41 | 0.35 | 0.52 | loop bench, transistor run, cycles 8 to 11 | schematic |
| lowest output frequency, slowest code at 0.27 V (GHz, limit 4.0), -40 and 105 C | 1.285, 2.013 | 0.898, 1.439 | 1.849, 2.833 | line bench, one stage, CI | schematic |
| highest output frequency, fastest code at 0.43 V (GHz, limit 5.0), -40 and 105 C | 10.084, 10.494 | 7.515, 7.668 | 13.331, 14.045 | line bench, one stage, CI | schematic |
| least band overlap, 4 to 5 GHz (%, limit 10), -40 and 105 C | 97.33, 95.86 | 97.21, 93.86 | 97.54, 97.52 | line bench, summed bit weights with the least pairs measured, CI | schematic |
| code step where a stage sits at 200 to 250 ps (ps, bar 10), -40 and 105 C | 9.42, 6.21 | 5.13, 8.98 | 7.55, 4.76 | line bench, full sweep (`make line`), stacked stage | schematic |
| random jitter, 10 kHz to 100 MHz (ps rms, limit 4) | 3.63 | 3.59 | 3.38 | noise bench, CI of the commit that moved detector 10 | estimate |
| peak-to-peak period jitter with mismatch, worst of five seeds (ps, limit 14) | | 19.20 (hazel, `signoff sim` after the detector-10 change; before it hazel 19.48, alder 8.55, birch 4.91, cedar 8.11, rowan 17.68) | | `make mismatch`, `signoff sim mismatch` | schematic |
| fallback over correction jitter, least of five seeds (stretch, at least 2) | | 1.30 (hazel) | | `make mismatch` | schematic |
| trim coupling c, worst of five seeds, and K/(1 - 0.9 c) with the model's worst K (bar 0.25) | | 0.149, 0.237 | | `make mismatch` | schematic |
| lock from reset with band search, 400 MHz (ns, limit 2000) | 1014 | 996 | 1251 | model bench, CI | model |
| peak phase error through -40 to 105 C in 200 us and back (ps, limit 25), loss-of-lock flags | 0.55, 0 | 1.09, 0 | 0.66, 0 | model bench, CI | model |
| sampled-loop bandwidth at the worst K with C at cscale 0.85 (MHz, limit 25) | 14.46 | 13.17 | 14.56 | model bench, CI | model |
| model against transistors on the period step, model started with the transistor run's drift before the step (%, limit 20) | 8.4 | 12.9 | 16.3 | model part of the loop bench on the transistor records of `signoff sim loop` (`doc/runs.rst`) | model and schematic |
| logic bench failures, unknown outputs after reset (limit 0 each) | 0, 0 | | | logic bench, CI | model and RTL |
| preset settling within 5 mV from either rail (ns, bar 100) | 51.5 | 69.3 | 36.7 | `make preset`, tree before the stacked stage | schematic |
| detector and pump balance with vctl held (ps) | -0.07 | -0.64 | +0.63 | `benches/balance/balance.py`, tree before the stacked stage and the lower pump | schematic |

The random-jitter bench is an estimate from kick sensitivities and `.noise`
with BSIM-CMG's default flicker parameters, never a noiseless transient. It
meets 4 ps at every corner, but the line stages and the bias, pump and filter
are over their own shares of the budget.

The mismatch bench runs seed hazel, the worst of the five seeds of `make
mismatch`, in CI to its end in both modes. The converters settle for 66
cycles, 8.4 time constants at the stated 7.78 cycles, and vctl is then
corrected twice, because with no pump in the bench the trims' common mode
walks the line delay. The stage's mirror, diode and starving devices are two
4-fin devices in series each, which halves the spread of starving current and
brings fallback jitter from 59.5 ps to 18.9 to 39.5 ps over the five seeds.
In correction three seeds meet 14 ps (4.91 to 8.55 ps), but hazel reads
19.48 ps and rowan 17.68 ps, and the converters leave 1.54 to 4.89 ps rms
between intervals against the 0.8 ps budget, because the integrator's DC
gain is about 30 at ss, not 100. rowan's converters do not settle within the
run, and in CI hazel's fallback run leaves 3.79 ps of line delay error after
its vctl correction, over the bench's 3 ps (`mismatch_correction`). A zero-sum move of converter 1's trim reaches the line delay by up to
0.149 of stage 1's move (hazel), which raises the worst model K of 0.205 to
0.237 (`mismatch_coupling`, at most 0.25).

The loop bench uses the two-run form. The settling run puts the transistor
refbuf, detector, pump, filter, bias, samplers and converters' bias around a
behavioural line fitted to the transistor line at the corner, from a preset
error of at least 30 ps, for at least 6/K cycles at the calibrated K. The
transistor run is the whole IP for 21 reference cycles, started from the
settling run's state on vctl and from a held state of the converter array at
the lock vctl, with every started node held through the uic start
(`doc/failures/loop-follower-start-kick.md`). The converters leave hold at
the refresh of cycle 1. The static error d is the mean error over cycles 10
and 11, and the spur is read from both edges of clk_out over the same two
cycles, eight cycles after the release. From edge 12 on, every reference
period is 10 ps longer, so the line holds the step as a phase error until the
loop has moved its delay. Because the record before the step is still settling with the loop's
own K, the bench fits K on the corrections e(n+1) - e(n) from the step cycle
on, as one exponential with no offset, and logs the fit with d given beside
it. The same block fits as the model bench's give the model, which runs on
the same step and prints `model_error_pct`. `locked` is 1 when every cycle from cycle 1 carries
ten output edges, every correction after the step moves the error toward d,
every error stays inside 20 ps, and the settling run settled. The transistor
K against the settling run's and the fit residual are rows of their own
(`step_gain_agreement`, `step_residual`).

The converters take their charging source and comparator tail from a PTAT
reference, so the per-cycle gain g spreads about 2.4 times from ss to ff,
where it spread five to seven times, and the converters that act a refresh
late (9 and 10) no longer ring: in the converter array every converter
settles with no overshoot at tt, ss and ff, and at ff the loop bench's spur
now meets -35 dBc. g at ff (0.31 to 0.55) is still over the 0.25 aim. The
first correction after the period step was about twice the loop's own at tt
and ss, and most of that excess was not the converters: with every tap and
trim node saved at tt, stage 1 alone slowed by 0.81 ps in the cycle after the
step (0.11 ps for each of the others) with the converters held, because edge
detector 10 hung its replica of stage 1 on stage 1's diode node and fires on
tap10, a phase error away from tap0. Detector 10 now copies stage 10 on stage
10's node, where its kick comes after the stage has switched. The corrections
then follow one decay at every corner and the step rows are met; the first
correction is still 13 to 21% over the loop's own, against R37's 10%
(`doc/failures/loop-stage1-trim-kick.md`, `doc/runs.rst`,
`signoff/pending`). The transistor record still drifts by 0.08 to 0.19 ps a
cycle before the step, so the model is started off its lock vctl by as much
as gives it the same drift, and `model_agreement` then reads 8.4, 12.9 and
16.3% (31.6% at ss with the model started in lock). Where the corrections give no single decay the bench
prints the best single exponential of them with `single_decay = 0`.

With every local net's wire load doubled to 0.3 fF (`make wires`), every row
keeps its status, but the reference spur at ss keeps only 0.42 dB, through the
detector's offset. The figures at both loads and the proposed mend are in
`doc/wire_loads.rst`.

## Commands

Two commands do all set-up (a Python virtual environment in `build/venv`):

```
make loop     # the loop bench at tt; shows its progress and prints its figures and the row table
make test     # pytest on the measurement code, then signoff run signoff/ptap.toml, whole
```

`make loop` follows the bench's progress (calibration, settling run,
transistor run, each with its CPU time) from `build/loop-progress.log`, prints
the row table whatever rows are still open, and keeps signoff's exit status.
`make corners`, `make noise` and `make model` run those benches at every
corner, `make logic` runs the controller's reset test and its testbench around
the model, `make flow` takes the controller through the stock OpenROAD flow
and judges the routed block (`doc/flow.rst`), and `make fit` prints the
model's parameters at tt. `make
line` runs the full sweep of the line bench (every code at both ends of the
vctl window, the carry and stage-bias cases; bench `line_sweep`), and `make
mismatch` the five seeds in both modes at ss (bench `mismatch_seeds`, about
2.3 CPU hours on five workers). `make pdcp`, `make sample`, `make edges`, `make convarray`,
`make pulses`, `make preset` and `make balance` rerun the block and
design-review runs recorded in `doc/runs.rst`. `make plots` redraws
`doc/tuning.png` and `doc/phase_noise.png` from the records of `make line` and
`make noise` (it installs matplotlib from `requirements-plots.txt`), and `make
ctrl-layout` redraws `doc/ctrl_layout.png` from a flow run of its own.
`make wires` reruns every corner bench of CI at 0.3 fF of wire load.
`make pending` prints what is not met or not built.

Each bench has a folder under `benches/` with its decks and the script that
sets their parameters, runs them and measures. The project needs `signoff`,
the sign-off tool installed on this machine (`signoff help`), and ngspice with
the ASAP7 BSIM-CMG OSDI model under `$PDK_ROOT/asap7`. Only a last line of
SIGNOFF PASS from `signoff run signoff/ptap.toml` is signed off.

CI (`.ci/run` on a clean clone of the commit that names the crossings'
misses in the datasheet, `../shared` beside it, empty HOME, 8 cores) took
about 39 minutes and ended SIGNOFF OPEN with exit 0: spec 23 of 25 items
passed, the two failures (`jitter_pp` 19.20 ps and `mismatch_correction`
3.14 ps at ss) are on `signoff/pending`, and faults 4 of 4 passed (363 s).
`model_agreement` read 8.6, 12.8 and 16.3% at tt, ss and ff, and the three
flow rows were met. The commits after it add this text and failure notes,
and move the deck parameter setter of the mismatch and ripple benches into
`ptap.spice.set_params` (pytest passes, no CI run of their own).

The earlier CI (`.ci/run` on a clean clone of the commit that moved detector 10 onto
stage 10's diode node, `../shared` beside it, empty HOME, 8 cores) took 43.6
minutes (2614 s) and ended SIGNOFF OPEN with exit 0: every row that failed is
on `signoff/pending` (`model_agreement` at ss, `jitter_pp`,
`mismatch_correction` and the three flow rows), and faults 3 of 3. The
specification's benches took 2288 s of wall time, set by the loop at ff
(2185 s, its transistor run again at 1 ps after ngspice stopped on its step
at 2 ps) and at ss (2009 s); the faults 317 s. The run before it, of the
commit that first printed the step rows from the best single exponential,
took 38.3 minutes and ended SIGNOFF OPEN too. The run before that, on the
commit that repaired the converters, ended SIGNOFF FAIL (37.9 minutes), on
`mismatch_correction` before it was put on `signoff/pending` and on the three
step rows, which printed no figure while the corrections gave no single
decay; the run on record for the commit after it (42.8 minutes, exit 2) also
failed the pending row of the stretch row `fallback_ratio`, which has none
now because a missed stretch row does not fail. The table below
is the earlier run, on the commit that added the controller, the model and
their benches (33.2 minutes, SIGNOFF OPEN):

| Bench | Runs | CPU a run (s) | Wall a run (s) |
|---|---|---|---|
| loop | tt, ss, ff | 1626, 1831, 1606 (model fits, build and step run 214, 210, and none at ff) | 1459, 1681, 1403 |
| line (CI form, one worker) | tt, ss, ff at -40 and 105 C | 76, 68, 90, 71, 71, 71 | |
| noise | tt, ss, ff | 258, 249, 256 | |
| mismatch (seed alder, two workers) | ss | 1434 (correction 1064, fallback 199) | 1319 |
| model | tt, ss, ff | 212, 203, 229 | |
| logic | one run | 40 | |
| faults (band bits, pump mirror, false lock, in patched copies) | | | 300 for the `faults` item |

Every bench took about 45% of the CPU of the CI run before it on the same
work (the loop at ss 1831 s against 3910 s), with the same figures, so this
machine runs ngspice about twice as fast as the one of the earlier runs; the
times are not comparable with them. The loop at ss and then the faults set the
wall time.

## Blocks

One block a file under `spice/`. `ptap_line` (stages, converters and edge
detectors) and `ptap_top` only instantiate. `spice/ptap_behline.sp` is the
behavioural line of the settling run and is never part of the IP.

| Block | Devices | Function |
|---|---|---|
| ptap_refbuf | 16 | reference receiver and split to tap0_p/tap0_n |
| ptap_stage | 76 | pull-down-starved differential stage with a NAND output latch, 6-bit band capacitors, code latches with a load strobe |
| ptap_conv | 14 | interval pulse, shared-source ramp, ten-way mean comparison, integrating trim, steering gate held on 5 fF and refreshed once a cycle, hold |
| ptap_convbias | 52 | PTAT reference, shared charging source, comparator tail, trim tail, mid-scale reference, common-mode feedback, refresh pulse after tap10, retimed release from hold |
| ptap_edge | 18 | rising-edge pulse timed by a half-scale replica of the next stage |
| ptap_comb | 13 | balanced 10-input combiner |
| ptap_outbuf | 8 | tapered output buffer |
| ptap_pd | 72 | input inverters that cancel the edge-rate delay, TSPC phase detector with NOR reset and arming on tap0 |
| ptap_cp | 21 | charge pump balanced at mid-supply |
| ptap_filter | 8 | 1.2 pF loop capacitor and preset switches |
| ptap_bias | 5 + ladder | vctl to current, stage mirror master and pump reference (1.5 times the stage current), 28 kohm preset and window ladder |
| ptap_sample | 238 | tap samplers, early/late window, two vctl comparators behind followers |
| ptap_refdiv | 2 kit flops | tap0 divided by four for the controller |

The controller, `ptap_ctrl`, is synthesisable SystemVerilog clocked by the
reference over four (`doc/controller.rst`). The model has one module a block
under `model/`, with the equations and the fitted parameters in
`doc/model.rst`; `doc/lock.png` and `doc/ramp.png` come from
`doc/model_plots.py`.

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
- The stage's mirror, diode and starving devices are each two 4-fin devices
  in series, and the converters' reference current is PTAT
  (`doc/failures/stage-bias-mismatch.md`,
  `doc/failures/conv-gain-spread-over-corners.md`).
- The pump runs at 1.5 times the stage current, so the loop gain with the
  trims' coupling added stays under 0.25 (`doc/failures/mismatch-trim-coupling.md`).
- Measurements disagree with the plan in four places: the converter time
  constant at ss is 6 to 8 cycles, not near 2; the converters leave 1.5 to
  4.9 ps rms between intervals at ss instead of only their own offsets; the
  mismatch and loop benches take far more CPU than the plan's table; and the
  line bench keeps to its 5 CPU minutes a point only without the whole line.
  In CI it takes fmin and fmax from one stage between its driver and load,
  within 0.11% (fmin) and 1.0% (fmax, lower) of the whole line, and the
  overlap from each code's delay summed from its bits, with the pairs of
  least overlap measured. `make line` runs the whole line and every code.

Design failures met on the way are under `doc/failures/`, and the review of
the plan with the test or run that covers each finding is in
`doc/design_review.rst`.
