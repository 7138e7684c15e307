# Preset ladder too soft to preset vctl in 100 ns

Cause: the 700 kohm ladder left vmid behind 175 kohm (201 kohm at ss) and vfast behind 158 kohm, on a loop capacitor of 1.38 pF at ss. The preset bench (`benches/preset/preset.sp`) at ss, run by hand with a 4 us preset window, took 1449 ns to bring vctl from 0 V to within 5 mV of vmid and 1450 ns to bring it to vfast.

Fix: the same tap ratios on a 28 kohm ladder that draws 25 uA at 0.7 V, so vmid and vfast sit behind about 7 kohm. Together with the wider preset switches of `ptap_filter`, the preset bench settles in 69.3 ns at ss (worst of both presets from both rails), 51.5 ns at tt and 36.7 ns at ff.
