# Two-fin hold switches let start-up currents shift single trims

Cause: in the four-cycle array run at tt, single converters carried up to the whole pair tail while the line left its start-up state, and 2-fin hold switches let their integrators fall 15 to 30 mV below vhold. Stages 1 and 8 started correction with 1.2 uA of extra trim, about 20 ps fast.

Fix: the hold switches are now 16-fin slvt devices, about 250 ohm. The bench starts the sampling capacitors at their held value and holds for four cycles, and the next run showed the ten intervals within 0.5 ps in hold.
