# Noise bench kick run stopped at a 3 ps step at ff

Cause: to save CPU the kick run was tried at a 3 ps maximum step. At tt it moved rj_rms_ps by +0.029 ps, and at ff ngspice stopped with a time step too small on ref_in 10 ps after the first falling reference edge, also with the reference edges off the step grid, on Sparse 1.3 and with itl4 40. A 2.5 ps step stopped about 50 ps after the second rising edge, and gear at 3 ps ran but moved rj_rms_ps by +0.147 ps and left two kicks unread.

Fix: the kick run keeps its 2 ps step. The bench saves its time in the held state and chain (3 ps), in three small .noise decks, and in behavioural kick sources, which set no breakpoints.
