# Preset switches too weak at mid-supply

Cause: each preset switch was a transmission gate of 1-fin, 42 nm rvt devices. Passing 0.33 to 0.44 V, neither device has much overdrive, and a DC run of single devices at ss and 105 C gave about 37 kohm for the pair at vmid. On 1.38 pF that alone holds a preset to over 200 ns, whatever the ladder.

Fix: 8-fin lvt devices at minimum length, about 1.5 kohm for the pair at vmid and 1.8 kohm at vfast (ss, same DC run). An open switch keeps both devices reverse biased while vctl stays between 0.2 and 0.5 V, so the preset bench reads a worst off leakage of 0.22 nA at ss (105 C) and 0.04 nA at ff, against 5.5 pA for the old switches at ss. With 20 uA of pump current and a 2.5 ns period the pump makes up 0.22 nA with a static error of 0.03 ps.
