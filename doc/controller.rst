Controller (not built yet)
==========================

``ptap_ctrl`` is planned as synthesisable SystemVerilog clocked by ``clk_ctrl``
(the reference divided by four in ``ptap_refdiv``). None of it exists yet, and
every rule below stands on ``signoff/pending`` until the logic bench exercises it.
The analog side it drives is built: ``ptap_sample`` gives ``q1``..``q10``,
``early``, ``late``, ``vc_hi`` and ``vc_lo``, and the top level takes the band
codes, ``load``, ``preset_mid``, ``preset_fast``, ``arm`` and ``conv_en``.

Start-up
--------

The sequencer runs reset, preset vctl to vmid, band search, preset vctl to the
fast end, arm the phase detector, acquire, enable the converters when the mode
bit asks for correction, then track. Every sampled input passes two flops in
the ``clk_ctrl`` domain. ``arm`` must stay low for at least one reference cycle
after power-up, because the detector's retiming flop holds a random state until
its first reference edge.

Band search
-----------

A very slow line can swallow the reference pulses, and an all-zero ``tap_q``
then looks like a very fast line. Band search therefore steps the common code
upward from 0 in steps of eight, stops at the first reading that is slow, and
refines below it, so it never decides from a code that is past the point
where pulses survive. The probed codes must be checked on the transistor line
at 40% and 60% reference duty.

Code changes
------------

Every stage latches its six band bits together on its own quiet phase (both
its input and its output high) and only while ``load`` is high. The
controller raises ``load`` at least one reference cycle after it changes a
code and drops it before the next change, so a stage can never capture a
half-changed code. Drift tracking moves one stage by one code at a time.

False lock and loss of lock
---------------------------

False lock is judged by structure (one cyclic run of ones in ``tap_q[9:1]``,
with taps whose edges lie within 15 ps of the sampling edge taken as either
value). Loss of lock is ``early`` or ``late`` on 8 of 16 consecutive samples.
Either flag disarms the detector and reruns start-up from the presets. A
reference pause lets the pump empty the filter and the loop can reacquire on
two periods, so this restart is the only way back. The logic bench must pause
the reference for 50 ns while locked and require correct lock afterwards.

The controller's clock comes from the reference, so a missing reference stops
its timeouts, and the datasheet must say so.
