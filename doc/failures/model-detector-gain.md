# model: K under the transistors' because the detector's charge per ps was left out

Cause: the model's detector and pump put the pump's DC current times the lag on vctl. The drawn detector and pump put more. The fit's detector run (`benches/model/fit_pd.sp`, vctl held, tap10 lags of about -4, +6 and +16 ps) reads a charge per ps of lag of 1.090, 1.094 and 1.088 times the DC pump current at the fit's lock vctl at tt, ss and ff. The fit already printed that slope (`fit_pd_slope_fc_per_ps`), but no parameter carried it into the model. At ss the model's K on the loop bench's period step read 0.0518 against the transistors' 0.0677 (23.5%, over the 20% of `model_agreement`).

The loop bench's four K at each corner, from `signoff sim signoff/ptap.toml loop --corner C` on cdc921a (model and schematic; each figure matched the CI of e807636 to the printed digit):

| corner | model | transistors | settling run | calibration (Icp K_DL / C) |
|---|---|---|---|---|
| tt | 0.0996 | 0.1135 | 0.0984 | 0.0994 |
| ss | 0.0518 | 0.0677 | 0.0669 | 0.0575 |
| ff | 0.1601 | 0.1945 | 0.1716 | 0.1556 |

The settling run's record at ss was read cycle by cycle with a script outside the repository: vctl's change each cycle against the error from the balance point (-1.853 ps). Over cycles 20 to 104, the cycles the bench fits, the blocks on vctl put 13.3 uA of charge per ps of error on it, 1.16 times the DC pump current of 11.47 uA, and the behavioural line gave 6.76 ns/V against the calibration's 6.91. At tt the same reading gave 13.9 uA against 13.6 uA (1.02). So at ss most of the K above the calibration's comes from the detector's charge per ps. When the sampler's low-threshold inputs went in, the transistors' K rose from 0.0595 to 0.0677. That brought it to the settling run's K, which did not move (0.0674, then 0.0669). The model stood about 23% under the settling run at ss both before and after.

Fix: the fit writes `pd_gain`, the detector run's slope over the mean of the table's up and down currents at the fit's lock vctl. The model's pump drives `pd_gain` times its table currents, and `ptap.loopgain` carries the factor into K and the bandwidth. On the loop bench with the 1.2 pF capacitor (`signoff sim` on acec077; the transistor runs read as on cdc921a), `model_agreement` read 4.1, 16.4 and 10.2% at tt, ss and ff. From the second correction on, the model's K and the transistors' agreed within 4.5, 1.6 and 2.7%.

Consequence: the model's worst K, with C at cscale 0.85, rose from 0.201 and 0.203 to 0.219 and 0.221 at tt and ff (model bench, `signoff sim` on acec077). With hazel's coupling c of 0.174, K/(1 - 0.9 c) holds 0.25 only for K up to 0.211, and the architecture sizes C from K. The loop capacitor therefore went from 1.2 to 1.3 pF, which puts the worst model K at 0.2022, 0.1882 and 0.2040 at tt, ss and ff (`signoff sim` on cae960f). The mismatch bench takes K = 0.204 and read 0.2419 on hazel at ss (`signoff sim` on f34d022). On the loop bench with 1.3 pF (f34d022), `model_agreement` read 7.3, 18.3 and 10.8%. The first correction's excess (R37) does not scale with C, so the transistors' K fell less than the settling run's. That moved `step_gain_agreement` at tt from 15.3 to 19.1% and `model_agreement` at ss from 16.4 to 18.3%, both still inside 20% (`benches/loop/runs.rst`).

Left as it is: the model's own line gain at ss is 6.36 ns/V at its lock vctl of 0.3365 V, against the calibration's 6.91 ns/V at 0.3405 V (-8%). The three-point stage equation does not follow the curve closely enough there (`fit-line-gain-quadratic.md`). The detector run's slope is a straight line over -4 to +16 ps. The settling run reads a different slope near its own balance point (1.02 times the DC current at tt, 1.16 at ss), so `pd_gain` stays a block figure and not the loop's.
