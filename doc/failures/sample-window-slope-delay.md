# sample: early/late window early by tap10's slope delay in the IP

Cause: the sampler's tap0 and tap10 input inverters were mid-supply copies of each other, and the window was centred in `benches/sample/sample.py` with identical 20 ps edges on both inputs. In the IP, tap0_p comes from `ptap_refbuf` with 5 to 8 ps edges (20 to 80%) and tap10_p from stage 10 with 48 to 64 ps. A lightly sized inverter into twelve fins of load answers the slow edge much later, so tap10 reached the window flops 11 to 14 ps late and the whole window moved early by as much. On the IP's own edges (tap0_p and tap10_p of the calibration run at 0.36 V of `signoff sim signoff/ptap.toml loop` on 693a2f6, replayed into the block with `ptap.window` in a script outside the repository; schematic) the old sampler read an early edge of -33.8 ps, a q10 threshold of -12.5 ps and a late edge of +7.7 ps at tt. On the loop bench's own ff record the late edge read +4.78 ps, and the error in lock had reached +3.92 ps ten cycles after release, still climbing about 0.2 ps a cycle. Once it passes the edge, `late` is high on every sample and the controller, which wants 16 clean samples in a row, never declares lock at the fast corner (`benches/loop/runs.rst`).

Fix: both input inverters are now a 1-fin pmos_rvt over a 2-fin nmos_slvt. The low threshold cancels the inverter's own slope delay, as the detector's 4:7 input inverters do (`pd-edge-rate.md`), and on the fast tap0 edge it changes little. On the same replayed edges (schematic) the window reads -20.6 / +20.6 ps at tt, -29.4 / +28.5 ps at ss and -14.1 / +15.9 ps at ff, with q10 at +0.3, +0.1 and +1.4 ps. The loop bench, on its transistor run's own edges in lock, reads -20.4 / +20.7, -29.3 / +28.7 and -14.3 / +15.6 ps (CI of e807636). Each of tap0_p and tap10_p carries one fin more than before. Threshold shifts by flavour alone moved q10 by 5.2 ps (lvt over slvt, 1:1) and 6.8 ps (rvt over slvt, 1:1) at tt, short of the 12.5 ps needed.

The loop bench now reads `early` and `late` in its transistor run and the window on that run's own edges (rows `window_flags` and `window_margin`).
