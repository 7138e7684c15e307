# Band codes stepped the line by up to 28 ps

Cause: the first line bench run (tt, 25 C) measured every code of `ptap_stage` at vctl 0.27 and 0.43 V. The bits did not weigh in binary. At 0.27 V the six bits added 3.5, 9.4, 22.9, 51.3, 109.5 and 227 ps, so the step from code 31 to 32 was 27.8 ps at 0.27 V and 13.0 ps at 0.43 V against an average of 6.7 ps, and the design review allows 10 ps for one stage moved by one code. An open bottom-plate switch leaves its capacitor in series with the plate's own load, about 0.14 fF of wire and junction. That load hides half of the 0.137 fF bit and only a few percent of the 4.4 fF bit.

Fix: the capacitors of bits 0 to 4 were redrawn from that series model so that each bit switches twice the load of the one below (0.223, 0.376, 0.662, 1.21 and 2.27 fF, bit 5 unchanged at 4.384 fF). The switch sizes are unchanged. The total switched load grows by about 5%, so the slowest code is a little slower at every vctl.
