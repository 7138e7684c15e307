# Line edges lost or reordered in Verilator

Cause: three separate faults of the stage model, all met while vctl rose from 0 V at power-up, where a stage is slower than a reference period.
- Two copies of one task forked from the same `always` block shared their local variables in Verilator 5.046: in a small test, two 100 ps crossings started 20 ps apart both ended at 72 to 75 ps. The ss ramp run stopped with "falling edge out of order" in stage 1 at 27 ns.
- An edge's exit timer waits `#(exit - now)`, which rounds to the 1 fs step, and the check that the timer is still current allowed only 0.1 fs. An edge whose wait rounded down never left, and stage 1 reported more than eight edges inside at 468 ns at tt.
- With the starved-stage delay held at 100 ns below the knee, edges queued inside the stopped stages without limit.

Fix: each stage has two slot processes with static state, and an edge's timer compares the time with its slot's current exit to within 1 fs. An input edge that comes while the one before is still inside cancels it, so a stopped stage passes nothing and at most one edge is inside a stage. Every rising edge carries the number of the reference edge that launched it, so e(n) and the converters' intervals pair edges by that number and not by counting.
