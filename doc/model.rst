Model (not built yet)
=====================

The real-number SystemVerilog model, its fits and the model bench are not
built yet, and its rows stand on ``signoff/pending``. Two rules are fixed
already.

Period-step comparison
----------------------

A reference phase step passes through the delay line in one cycle, so only K
times the step is left to decay, and the loop bench steps the reference
period by +10 ps instead (``doc/design_review.rst``, R28).
``model_error_pct`` is made on that period step. The model and the
transistors each give the static error d over the two cycles in lock before
the step and the fit of e(n) = d + A (1 - K)^n with d given
(``ptap.measure.fit_step``), and the comparison is of the loop's correction
(the fitted K and the change of line delay over the cycles after the step),
model against transistors, as a share of the transistors' correction. A
model whose K is twice the transistors' must fail that comparison.

Converter offsets
-----------------

The long model runs (lock from preset, the temperature ramp) include converter
offsets of one sign, and check that no integrator reaches its limit.
