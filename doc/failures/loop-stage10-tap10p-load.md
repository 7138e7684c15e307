# Stage 10's interval starts 9.4 ps long and sets the spur at ss

Cause: tap10_p drives the phase detector's feedback inverter (4 p-fins, 7 n-fins) and the converter bias block's balance inverter (2 and 1 fins) where every other tap drives the next stage's p-side input (about 3 and 4 gate fins). With every trim equal, stage 10's interval (tap9_p to tap10_p) is therefore long. The converters take about a fifth of its excess off each cycle at ss, and the spur is read 8 cycles after their release, before they are done.

We traced the loop bench's transistor run at ss on 247929e with every tap, every converter window and the detector outputs written out (the record reproduces that tree's rows to the printed digit). Schematic. Intervals less the mean of the ten, stage 1 being the wrap interval from tap10_p of the cycle before:

| Cycle | Stage 1 | Stage 2 | Stages 3 to 9 | Stage 10 |
|---|---|---|---|---|
| 2 (just released) | -3.56 | -2.91 | -1.12 to +0.30 | +9.39 |
| 10 (spur) | +0.02 | -1.71 | -0.93 to +0.39 | +2.59 |
| 11 (spur) | -0.11 | -1.46 | -0.75 to +0.36 | +2.09 |

The windows that converters 2 to 10 read follow these intervals within 0.3 ps, and their openings sit within 0.15 ps of each other, so those converters read the right thing and are still settling. Converter 1 opens 2.25 ps early on the light tap10_n (`line-tap10-n-light.md`), yet the wrap interval is within 0.3 ps of the mean by cycle 10. clk_out's edges follow the taps. With the taps' edges put on an even grid, the detector paths and high times alone read -54.5 dBc. The tap edges with a mean path read -32.7 dBc, where the bench reads -32.85 dBc. Stage 10's excess alone would read -38.2 dBc, and the slope across stages 2 to 9 adds the rest.

The load was checked with three-cycle reruns of the same transistor deck from the same start. Moving detector 10's replica off stage 10's trim node left stage 10's excess at +9.64 ps (+9.36 ps with it), so the replica is not the cause. A 3 and 4 fin inverter on tap9_p lengthened stage 9's interval by 7.5 ps, which is the size of stage 10's excess.

A longer rerun to cycle 11 took the two inverters' extra fins off tap10_p (no balance inverter, the detector's feedback inverter at 2 and 3 fins), from the same settled start. Stage 10 then started at -0.51 ps, but tap10 arrived 10 ps earlier against tap0 and the wrap interval carried that (+5.92 ps at release, +2.73 and +2.15 ps at cycles 10 and 11), so the spur read -31.8 dBc, and -31.5 dBc with tap10_n's dummy as well. The loop was not settled again for the changed detector, so these runs locate the excess and do not give the spur of a fix.

Fix: none yet. The phase detector's feedback input and the balance inverter could hang on a stage-input copy, so that tap10_p carries what every other tap carries, with the same copy on tap0_p to keep the detector's inputs matched. That change is to the detector and the converter bias block, and it must be checked at tt, ss and ff with the held bench and the loop bench.
