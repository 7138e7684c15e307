Model (not built yet)
=====================

The real-number SystemVerilog model, its fits and the model bench are not
built yet, and its rows stand on ``signoff/pending``. Two rules are fixed
already.

Phase-step comparison
---------------------

A reference phase step also enters the delay line, so the cycle on which the
step lands is never fitted: ``fit_decay`` starts after it. The loop bench
starts two cycles after it, because converter 1 still answers the step
cycle's gap on the next cycle. ``model_error_pct`` compares the loop's
correction (the change of line delay that the step causes, and the fitted
K), model against transistors, as a share of the transistors' correction, not
of the applied step. A model whose K is twice the transistors' must fail
that comparison.

Converter offsets
-----------------

The long model runs (lock from preset, the temperature ramp) include converter
offsets of one sign, and check that no integrator reaches its limit.
