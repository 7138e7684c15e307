# Edge paths mismatched through the detector's tap_p input

Cause: the delay from tap_k_p to the clk_out edge that it makes differed between the ten paths by more than the 0.7 ps rms budget. The drawn-offset form of the edges bench (`PTAP_EDGES_FORM=drawn`, ss, code 0, vctl 0.35 V, offsets on the detectors, the combiner and the buffer, with the bench of 91ad0ab) read 0.67 to 1.00 ps rms a path over seeds alder, birch, cedar, hazel and rowan, and 3.69 to 5.18 ps peak-to-peak of clk_out's periods on equal tap intervals. Alder was the worst.

Four times the fins on the whole rising path (the NAND, the inverter and the combiner's pull-downs) gave 0.38 to 0.57 ps rms, and alder still missed 0.5 ps. Drawing offsets on one group of devices at a time on alder showed where it came from:

| Devices drawn on alder | rms a path (ps) |
|---|---|
| all | 0.566 |
| NAND (Nan, Nap, Nbn, Nbp) | 0.566 |
| Nan alone | 0.556 |
| Nap alone | 0.084 |
| inverter (Nop, Non) | 0.063 |
| combiner | 0.048 |
| replica, trigger, balance and buffer | 0.010 |

Nan's threshold is read against the slope of tap_p, which rises in about 49 ps from 10 to 50% of the supply at ss and is slowest at its foot. A wider Nan pulled pb down earlier on that foot and gained little (16 fins: 0.544 ps on alder), since its own gates also slow tap_p.

Tried: Nap at 16 fins, so pb holds until tap_p is near mid-swing, and Nan, Nbn, Nbp, Nop and Non at 8 fins and the combiner's pull-downs at 12 (Cfix 1.5 fF, the combiner's pull-up 4 fins, the balance inverter 17 and 10 fins). Nap is off while xr trips, so the replica's trip level still copies the stage latch. On the five seeds this read 0.34 to 0.46 ps rms a path (alder worst) and 1.59 to 2.74 ps peak-to-peak on equal tap intervals.

The wider gates on tap_p, and the balance inverter that copies them on tap_n, lengthen every stage (the line delay at code 0 and vctl 0.35 V went from 1749 to 1999 ps at ss) and the stage latch's p-to-n delay, which sets the gap between one converter window and the next. The taps form of the edges bench (code 0, stages 2 to 9) read:

| Corner | 907e633 (ps) | four times, Nap at 4 fins (ps) | Nap at 16 fins (ps) |
|---|---|---|---|
| tt | 12.70 | 18.34 | 23.92 |
| ss | 16.12 | 23.07 | 31.53 |
| ff | 10.11 | not run | 18.67 |

Fix: none in this tree yet. The wider rising path waits until the converters' windows are timed so that a longer p-to-n delay does not widen their gap (R40); until then the paths stay as drawn (`edge-path-mismatch` on the pending list).
