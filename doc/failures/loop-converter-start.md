# Converter 1 read the power-up gap as a long interval

Cause: in the transistor loop run at tt the converters were switched to correction before the first reference edge. No converter's pulse is on while the line is idle, so the shared charging source charged its node for 0.5 ns and converter 1 took that charge at the first edge. Its trim fell by 50 mV in one cycle, stage 1 sped up and the line ran 25 ps fast, which the loop then had to work off across the whole run.

Fix: the bench holds the converters at mid-scale through the first reference cycle, so every sampling capacitor holds a real interval before correction starts, as the start-up sequence does. The block itself still reads the gap between tap10 and the next tap0 into converter 1 (see `conv-wrap-gap.md`).
