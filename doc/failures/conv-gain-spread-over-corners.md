# The converter gain spread five times over corners and rang at ff

Cause: the per-cycle gain g goes as the ramp's slope, the pair's gm over Cint and the steering pair's relative gm. The charging source and the pair's tail both came from a resistor, (vdd - Vsg) / Rref, which gave 12.9 uA of charge current at ss and 18.9 uA at ff. The pair and the steering both run below threshold, so each adds a factor of 1/UT, 1.6 times larger at -40 C than at 105 C. In the stage-step case of the converter array (vctl held, code and vctl for 2000 ps) converters 5, 9 and 10 all acted a refresh late, with g of 0.15 at ss, 0.35 to 0.39 at tt and 0.70 to 1.02 at ff. At ff the late answer rang with overshoots of 22, 115 and 43 percent, and the line's total delay swung by 1.5 ps with a five-cycle period. With the reading integrated up to the refresh, x(n+1) = x(n) - g x(n-1) keeps its overshoot under 10% only for g up to about 0.37.

Fix: the reference current is now a PTAT source, n UT ln(8) over Rptat (four-fin pmos mirror, one and eight units of 16 lvt fins at l=42n, 15 kohm, a 20 Mohm start-up resistor), and it feeds both the charging source and the pair's tail. The ramp's slope then goes as UT, which cancels the steering's 1/UT, and the pair's gm goes as 1/Rptat. What is left goes roughly as 1/(R C)^2. The charging current is 15.5, 16.4 and 14.5 uA at tt, ss and ff. A unit transient of the ten converters on ideal taps, with interval 5 lengthened by 10 ps, predicted the array's g at ss within 4% from the trim's rate per cycle. It showed the PTAT reference raising g by 1.41 times at ss and lowering it by 0.83 times at tt and 0.40 times at ff. Cint went from 0.4 to 0.52 pF to bring the corners into the window. The array then gave g of 0.13 to 0.14 at ss, 0.22 to 0.23 at tt and 0.31 to 0.34 at ff for converters 5, 9 and 10, with no overshoot at any corner. Converter 1 gave 0.37 and 0.20 at tt in the two reference-offset cases. The ff aim of 0.25 is still missed, because passive spread alone gives about 1.8 times between ss and ff. The change also left a slow common-mode drift at ff (see conv-zero-sum-total-delay.md).
