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
                     (shared source, tails, CMFB and refresh after tap10 in convbias)
taps 1..10 -> edge x10 -> comb -> outbuf -> clk_out
tap0 -> refdiv /4 -> clk_ctrl;  taps, vctl -> sample -> q1..q10, early, late, vc_hi, vc_lo
```

## Results

All figures come from the loop bench at the typical corner (tt, 0.70 V, 25 C),
`make loop`, on the schematic. The loop bench uses the two-run form: a settling
run of the transistor refbuf, pd, cp, filter and bias around a behavioural line
fitted to the transistor line, then 12 reference cycles of the whole IP on
transistors started from that run's lock state, with a 10 ps reference step at
the third cycle.

| Figure | Value | Run | Kind |
|---|---|---|---|
| locked (lock_tt row) | 1 | transistor and settling runs | schematic |
| static phase error | -9.4 ps (fitted from cycle 5; the last cycle reads -9.6 ps) | transistor run, fit after the step cycle | schematic |
| reference spur | -35.6 dBc | transistor run, last cycle, decay removed | schematic |
| power at 5 GHz | 0.41 mW | transistor run, last four cycles | schematic |
| loop gain K | 0.33 (fit from cycle 5), 0.15 in the settling run | transistor run, fit | schematic |
| band code, vctl at lock | code 17 in every stage, 0.3513 V | calibration, whole IP on transistors | schematic |
| line gain | -8.44 ns/V | calibration | schematic |
| settling from the preset error | -35.7 ps to -1.5 ps in 40 cycles | settling run, behavioural line | model |
| loop bench CPU time | 1618 s (transistor run 888 s, settling run 182 s) | whole loop bench at tt, in the CI run with ss and ff beside it | CPU seconds |
| trims, move and distance to the rail | -3.8 to +6.4 mV, at least 315 mV from a rail | transistor run | schematic |

The transistor run's error record is not a single exponential. Converter 1
also reads the gap between tap10 and the next tap0, so it answers the phase
error (and the step cycle) by moving stage 1, which the main loop then works
off (`doc/failures/conv-wrap-gap.md`). The fit therefore starts two cycles
after the step cycle, and its K (0.33) is not the main loop's K (about 0.15 in
the settling run and from the calibrated gain). The static error and the spur
lean on that fit; the spur meets its limit by 0.6 dB only. Removing the gap
from converter 1 is the next change to the converters.

The same bench runs at ss and ff in CI. Both corners calibrate (code 6 at
0.3253 V and code 35 at 0.3697 V) and keep ten output edges a cycle, but
neither reports lock yet: at ss the settling run had not settled in 40 cycles
(K 0.086), and at ff converter 1's answer to the step pushed the error out of
the 20 ps window. Those rows stay on `signoff/pending`.

Block figures and the design-review runs are in `doc/runs.rst`. Random jitter,
mismatch jitter, range over corners and every model row are not measured yet.

## Commands

Two commands do all set-up (a Python virtual environment in `build/venv`):

```
make loop     # the loop bench at tt; prints its figures and the row table
make test     # pytest on the measurement code, then signoff run signoff/ptap.toml, whole
```

`make pdcp`, `make sample`, `make edges`, `make convarray` and `make pulses`
rerun the block and design-review runs recorded in `doc/runs.rst`.
`make pending` prints what is not met or not built.

The project needs `signoff`, the sign-off tool installed on this machine
(`signoff help`), and ngspice with the ASAP7 BSIM-CMG OSDI model under
`$PDK_ROOT/asap7`. Only a last line of SIGNOFF PASS from
`signoff run signoff/ptap.toml` is signed off. Today the run ends SIGNOFF OPEN,
with every failing item on `signoff/pending`.

## Blocks

One block a file under `spice/`. `ptap_line` (stages, converters and edge
detectors) and `ptap_top` only instantiate. `spice/ptap_behline.sp` is the
behavioural line of the settling run and is never part of the IP.

| Block | Devices | Function |
|---|---|---|
| ptap_refbuf | 16 | reference receiver and split to tap0_p/tap0_n |
| ptap_stage | 72 | pull-down-starved differential stage with a NAND output latch, 6-bit band capacitors, code latches with a load strobe |
| ptap_conv | 12 | interval pulse, shared-source ramp, ten-way mean comparison, integrating trim, hold |
| ptap_convbias | 18 | shared charging source, comparator tail, trim tail, mid-scale reference, common-mode feedback |
| ptap_edge | 17 | rising-edge pulse timed by a half-scale replica of the next stage |
| ptap_comb | 13 | balanced 10-input combiner |
| ptap_outbuf | 8 | tapered output buffer |
| ptap_pd | 64 | TSPC phase detector with NOR reset and arming on tap0 |
| ptap_cp | 21 | charge pump balanced at mid-supply |
| ptap_filter | 8 | 1.2 pF loop capacitor and preset switches |
| ptap_bias | 3 + ladder | vctl to current, pump reference, preset and window ladder |
| ptap_sample | 217 | tap samplers, early/late window and two vctl comparators |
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
  converters at mid-scale, detector disarmed), because the detector's TSPC
  nodes and the kit flops give no operating point. The loop transient uses a
  2 ps maximum step (100 points a stage interval); at 1 ps the transistor run
  alone would take about 35 minutes.

Design failures met on the way are under `doc/failures/`, and the review of
the plan with the test or run that covers each finding is in
`doc/design_review.rst`.
