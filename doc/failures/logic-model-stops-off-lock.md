# Logic bench: the model stopped the run on lines of two or more periods

Cause: with the planted false-lock fault the controller declared lock on a line of two periods and enabled the converters, and the model's converter array stopped the run on "interval 1 ... is -666.602 ps", so the bench ended with an error instead of counting a miss. The array pairs tap edges as if the line were one period long. A 50 ns reference pause stops the run with the correct controller too. The pump's sink current is set once per detector event, so through the pause it drives vctl under 0 V, which the filter's check refuses. With vctl held at 0 V in a scratch copy, the converters then read the pause as an interval of 11340 ps and stopped the run on trim 1 at its rail.

Fix: the cases that put the line on two or more periods (the 1.2 GHz calibration failure, the pause and the forced false lock) run in fallback mode, where the converters stay off, and the false-lock logic they check does not depend on the mode. The pause case still stops in the filter, so the bench exits with an error until the model holds vctl at the rail. With the clamp at 0 V in a scratch copy the pause case passed.

Later fix in the model: the pump's current now follows vctl while a pulse lasts, so the sink loses its current as vctl nears 0 V, and a trim that reaches its rail is clamped there and reported instead of stopping the run (the model bench's ramp fails on any trim at its rail). The pause case now runs to its end and passes: vctl falls to 0.072 V through the pause, the controller flags false lock and relocks on one period 936 ns after the pause.
