# edges: drawn line lost a clk_out edge at the wrap

Cause: the first drawn-offset form of the edges bench drew offsets on the stages as well as on the detectors, combiner and buffer. Without the loop the drawn line does not sit on the reference period. On seed cedar at ss and code 0 the line ran 51 ps slow, the wrap interval (tap10 to the next tap1) closed to 122 ps, pulse10 and pulse1 left comb low for 11 ps, and clk_out lost tap1's edge, so the form stopped on "no clk_out edge within 164 ps of tap1".

Fix: the form draws offsets on the detectors, the combiner and the buffer only. The nominal stages keep equal tap intervals on the reference period, which is the condition that the path budget is stated for.
