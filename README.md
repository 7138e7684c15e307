# Poplar-Tap

Poplar-Tap is a 4.0 to 5.0 GHz multiplying delay-locked clock generator for
ASAP7 at 0.7 V. A 400 to 500 MHz reference drives a 10-stage current-starved
differential line that a first-order loop locks to one reference period. Ten
edge detectors and a balanced combiner turn the ten tap edges of each period
into the output clock. Every stage has a phase-variation-to-voltage converter
that measures the stage's interval, compares it with the mean of all ten and
trims the stage's starving current once a cycle. The ten trims are steered
from one shared tail, so they sum to zero and never fight the main loop. A
SystemVerilog controller clocked at the reference over four runs start-up,
band search, lock detection and drift tracking.

Every analog block is a hand-written SPICE subcircuit on the kit's BSIM-CMG
devices. No block is drawn on ASAP7, so every figure comes from the schematic
(with junction areas and 0.15 fF on every local net), from the real-number
model fitted to it at the same corner, or from an estimate. The datasheet is
`doc/datasheet.rst`.

## Block diagram

```
ref_in -> refbuf -> tap0 -> stage1 -> tap1 -> ... -> stage10 -> tap10
                     |                                           |
                     +-------------> pd (TSPC, NOR reset) <------+
                                      up/dn -> cp -> vctl (filter) -> bias -> vp
last tap10 to tap1 -> conv 1, taps k-1, k -> conv k -> trim k -> stage k
                     (shared source, tails, CMFB, hold bus; refresh timed by detector 9)
taps 1..10 -> edge x10 -> comb -> outbuf -> clk_out
tap0 -> refdiv /4 -> clk_ctrl;  taps, vctl -> sample -> tap_q, early, late, vc_hi, vc_lo -> ptap_ctrl
```

## Results

Each figure names its run and whether it comes from the schematic, the model
or an estimate. "CI" is `.ci/run` on a clean clone of c7cf9ce (see CI cost
below), which carries the model's detector gain (`pd_gain`) and the 1.3 pF
loop capacitor. Limits are the specification's, and a row marked pending is
on `signoff/pending`.

| Figure (limit) | tt | ss | ff | Run | Kind |
|---|---|---|---|---|---|
| lowest output frequency, slowest code at 0.27 V, worse of -40 and 105 C (GHz, at most 4.0) | 2.013 | 1.439 | 2.833 | line bench, CI | schematic |
| highest output frequency, fastest code at 0.43 V, worse of -40 and 105 C (GHz, at least 5.0) | 10.08 | 7.52 | 13.33 | line bench, CI | schematic |
| least band overlap, 4 to 5 GHz (%, at least 10) | 95.86 | 93.86 | 97.52 | line bench, CI | schematic |
| closed loop on transistors locks (1) | 1 | 1 | 1 | loop bench, CI | schematic |
| static phase error (ps, at most 15) | 1.84 | 4.39 | 4.14 | loop bench, CI | schematic |
| early or late high in lock after release (share of cycles, at most 0) | 0 | 0 | 0 | loop bench, CI | schematic |
| error in lock inside the sampler's early/late window, least margin (ps, at least 5) | 17.77 | 23.45 | 11.29 | loop bench, CI | schematic |
| reference spur, nominal matching (dBc, at most -35) | -51.6 | -35.4 | -52.5 | loop bench, CI | schematic |
| power at 5 GHz (mW, at most 20 at tt) | 0.41 | 0.35 | 0.51 | loop bench, CI | schematic |
| K on the period step off the settling run's (%, at most 20) | 19.1 | 3.5 | 14.0 | loop bench, CI | schematic |
| model against transistors on the period step (%, at most 20) | 7.3 | 18.3 | 10.8 | loop bench, CI | model and schematic |
| random jitter, 10 kHz to 100 MHz (ps rms, at most 4) | 3.64 | 3.60 | 3.39 | noise bench, CI | estimate |
| period jitter with mismatch after trim, seed hazel (ps, at most 14) | | 19.42, pending | | mismatch bench, CI | schematic |
| fallback over correction jitter (stretch, at least 2) | | 1.28 | | mismatch bench, CI | schematic |
| line delay error after the mismatch bench's vctl correction (ps, at most 3) | | 3.14, pending | | mismatch bench, CI | schematic |
| lock from reset with band search (ns, at most 2000) | 1014 | 994 | 1251 | model bench, CI | model |
| peak phase error through -40 to 105 C and back (ps, at most 25), loss-of-lock flags | 0.33, 0 | 1.13, 0 | 0.79, 0 | model bench, CI | model |
| sampled-loop bandwidth at the worst K, C at cscale 0.85 (MHz, at most 25) | 14.44 | 13.32 | 14.58 | model bench, CI | model |
| supply ripple jitter, 10 mV at 50 MHz (stretch, ps, at most 3) | 7.76 | 11.95 | no figure | `make ripple`, outside CI | schematic |
| logic bench failures, unknown outputs after reset (0 each) | 0, 0 | | | logic bench, CI | model and RTL |
| routed controller: violations, setup and hold slack (0, ns at least 0) | 0, 5.913, 0.024 | | | flow bench, CI | routed RTL |

The model takes the drawn detector and pump's charge per ps of lag, 1.090,
1.094 and 1.088 times the DC pump current at tt, ss and ff (`pd_gain`,
fitted from the detector's block run on the schematic, `signoff sim` of the
model bench on cae960f, whose parameter files are `tests/cases`), and the loop
capacitor is 1.3 pF so that the model's worst K with it stays at 0.204 (ff,
400 MHz, -40 C; model, same run, whose bandwidth rows the CI of c7cf9ce read
to the printed digit). CI prints the loop gain K at each corner
beside `model_agreement`: the model's, the transistors', the settling
run's and the calibration's (`make loop-gains`, from the loop bench's own
output). In the CI of c7cf9ce these read 0.1005, 0.1083, 0.0910 and 0.0917 at tt,
0.0524, 0.0641, 0.0620 and 0.0531 at ss, and 0.1613, 0.1808, 0.1587 and
0.1436 at ff. `step_gain_agreement` at tt (19.1%) and `model_agreement` at
ss (18.3%) keep under 2 points of margin, because the first correction's
excess (R37) does not scale with the capacitor (`benches/loop/runs.rst`,
`doc/failures/model-detector-gain.md`).

The datasheet (`doc/datasheet.rst`) gives every row with its notes, the
doubled wire-load margins (`doc/wire_loads.rst`) and the estimated area.

## Commands

```
make loop     # the loop bench at tt, with its progress and its row table
make test     # pytest on the measurement code, then signoff run signoff/ptap.toml, whole
make loop-gains  # K at each corner from the loop bench's output of the last signoff run
```

Both set up a Python virtual environment in `build/venv` first. The project
needs `signoff`, the sign-off tool installed on this machine (`signoff help`),
ngspice with the ASAP7 BSIM-CMG OSDI model under `$PDK_ROOT/asap7`, Verilator,
Icarus, Yosys and OpenROAD-flow-scripts at `$FLOW_HOME`. Only a last line of
SIGNOFF PASS from `signoff run signoff/ptap.toml` is signed off.

Each bench has a folder under `benches/` with its decks, the script that sets
their parameters, runs them and measures, and its record (`runs.rst`, newest
first). Runs outside CI are make targets: `make corners`, `noise`, `model`,
`logic`, `flow` and `fit` run single CI benches; `make line` and `make
mismatch` the full sweep and the five seeds; `make pdcp`, `sample`, `edges`,
`convarray`, `held`, `pulses`, `preset`, `balance` and `ripple` the block runs; `make
crossings` and `make wires` the corner crossings and the doubled wire loads;
`make plots` and `make ctrl-layout` the pictures under `doc/`; `make pending`
what is not met or not built.

## CI cost

CI is `.ci/run` on a clean clone: it installs what it needs, runs pytest on
the measurement code, then `signoff run signoff/ptap.toml`, whose benches run
eight at a time, and prints the loop gain table and `signoff/pending`.
On c7cf9ce (empty HOME, 8 cores, nothing else running) it ended SIGNOFF
OPEN with exit 0 in 60.2 minutes of wall time and 251.9 CPU minutes (248.7
user, 3.2 system, from `time bash .ci/run`): spec 25 of 28 items, the three
misses on the pending list (`jitter_pp`, `mismatch_correction` and
`converter_residual`, all with mismatch at ss), and faults 4 of 4 (505 s).
The loop benches took 2199, 2516 and 3169 CPU s at tt, ss and ff, the
largest share; the 1.3 pF capacitor lengthens the settling runs from 61 and
105 to 66 and 114 cycles at tt and ss (`doc/ci_runs.rst`). Every bench took 5 to
22% less CPU than in the CI of 34bb5c1 (293.3 CPU minutes), also on decks
that did not change, so the machine's speed moves between days; the CI of
6a70ccd took 181.2 CPU minutes. A machine of two cores needs about 126 minutes for the
same work (the CPU over two), over the 120 minutes at which a landing is
refused, and the CPU is 1.7 times the 150 minutes that CI aims at (`ci-time`
on `signoff/pending`).

| Bench | Runs | CPU (s) |
|---|---|---|
| loop | tt, ss, ff | 2199, 2516, 3169 (transistor run 938, 886, 1731; settling run 521, 933, 584; calibration 286, 265, 300; model 195, 223, 234; sampler window 62, 51, 85) |
| mismatch | ss, seed hazel, both modes | 1556 |
| noise | tt, ss, ff | 349, 330, 353 |
| model | tt, ss, ff | 304, 281, 284 |
| line | tt, ss, ff at -40 and 105 C | 88, 93, 102, 96, 89, 79 |
| flow | one run | 473 |
| logic | one run | 47 |
| faults | band bits (line, six points), pump mirror (model, three corners), SDC period (flow), false lock (logic) | 839, 998, 752, 58 |

Each figure is the bench's own print of its CPU and its children's. Three
attempts at the 150 minutes are recorded in `doc/ci_runs.rst` and the benches'
`runs.rst` (ce38dd0, 907e633 and 2d44f90, which runs the loop's ff transistor
run at 1 ps from the start). What remains is work that every row, corner,
seed and fault needs at the step its own accuracy check allows: the loop's
transistor and settling runs, the model's fits and the faults alone take about
123 CPU minutes. The CPU of one deck moves by up to 10% between hours on this
machine, and more runs than cores raise it: the CI of 8ab1828, with up to four
other ngspice runs beside it, took 231.5 CPU minutes on the same decks
(`doc/ci_runs.rst`).

## Blocks

One block a file under `spice/`. `ptap_line` (stages, converters and edge
detectors) and `ptap_top` only instantiate. `spice/ptap_behline.sp` is the
behavioural line of the loop bench's settling run and is never part of the IP.

| Block | Devices | Function |
|---|---|---|
| ptap_refbuf | 16 | reference receiver and split to tap0_p/tap0_n |
| ptap_stage | 76 | pull-down-starved differential stage with a NAND output latch, 6-bit band capacitors, code latches with a load strobe |
| ptap_conv | 14 | interval pulse, shared-source ramp, ten-way mean comparison, integrating trim, steering gate held on 5 fF and refreshed once a cycle, hold |
| ptap_convbias | 52 | PTAT reference, shared charging source, comparator and trim tails, mid-scale reference, common-mode feedback, refresh pulse, retimed release from hold |
| ptap_edge | 18 | rising-edge pulse timed by a half-scale replica of the next stage |
| ptap_comb | 13 | balanced 10-input combiner |
| ptap_outbuf | 8 | tapered output buffer |
| ptap_pd | 72 | edge-rate-cancelling input inverters, TSPC phase detector with NOR reset, arming on tap0 |
| ptap_cp | 21 | charge pump balanced at mid-supply |
| ptap_filter | 8 | 1.3 pF loop capacitor and preset switches |
| ptap_bias | 5 + ladder | vctl to current, stage mirror master, pump reference, 28 kohm preset and window ladder |
| ptap_sample | 238 | low-threshold tap0 and tap10 inputs, tap samplers, early/late window, two vctl comparators behind followers |
| ptap_refdiv | 2 kit flops | tap0 divided by four for the controller |
| ptap_ctrl | RTL | controller (`rtl/ptap_ctrl.sv`, `doc/controller.rst`), routed by the stock OpenROAD flow (`doc/flow.rst`) |

The model has one module a block under `model/`, with its equations and
fitted parameters in `doc/model.rst`. The plan's review and the run that covers
each finding are in `doc/design_review.rst`, the design's departures from the
plan in `doc/departures.rst`, and each design failure met on the way has a
note under `doc/failures/`.

## Between this tree and SIGNOFF PASS

Three rows miss, all with mismatch at ss and all on `signoff/pending`:
`jitter_pp` (19.40 ps against 14 on seed hazel), `mismatch_correction`
(3.14 ps against 3) and `converter_residual` (4.97 ps rms between intervals
against 0.8). All three are set by the converters, whose operating point (the
ramp level, the input pair's headroom, the ramp reset and the wrap interval's
load) keeps their loop gain far under the 100 it needs.

The converters' new operating point is built on the branch `converter-bias`
and not landed (`converter-operating-point` on the pending list). There a
slow loop sets the ramps' held level, the input is cascoded and the reset is
complete. The mismatch bench on hazel at ss (`signoff sim` on that branch's
718dd8d, settled on hazel's new 6.49-cycle time constant, schematic) then
reads 8.16 ps of period jitter, 0.295 ps of delay error after correction and
1.63 ps rms between intervals. But the loop bench (`signoff sim` on f9ec4e5,
schematic) misses `ref_spur` at ss (-32.85 dBc, from stage 10's interval on
tap10_p's heavier load), `step_gain_agreement` at tt (35.2%) and
`model_agreement` at every corner (21.3 to 26.8%), because release from hold
moves the line's total delay at tt and ff. A later circuit on the branch
(7c11311) stopped the model's converter fit on a second pole; its successor
(f3d7a2d) removes the pole and is not yet run in the loop. The branch lands
when the loop rows hold on it.

`signoff/pending` also lists every part not yet built or not yet met: the
misses at the corner crossings (the sampler at cold ss, the converter array,
the detector's reset pulse, the preset bench at tt), the spur's margin with
doubled wire loads, the ripple bench at ff, the drift case that moves band
codes, the step size of the loop's ff run, and CI's own cost.
