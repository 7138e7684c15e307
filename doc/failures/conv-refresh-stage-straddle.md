# The refresh reached a stage mid-transition and moved the line's total delay

Cause: a starved stage's delay is the time its precharged node takes to discharge, so a trim change part-way through that ramp reaches the stage in proportion to what is left of it, and the ramps of the ten stages tile the period with no idle moment. After a phase error d, converter 1 moves stage 1 by most of d while converters 2 to 10 move their stages back by a ninth of it each, so the ten changes cancel in the line's total delay only if one cycle's edge meets all of them or none. The refresh opened about 43 ps after tap10 rose and lasted 53 ps (array run at tt), when stage 1 was 40 to 90 ps into its ramp: about a third of converter 1's step moved the total delay for one cycle, a fast second path around the loop, and the transistor runs could not fit one exponential.

First attempt: the refresh opened as tap10 fell, half a period later. In the array run at tt with the reference 20 ps long, the line delay stepped by +12.0 ps two edges after release and came back by 7.5 ps: a cycle then runs stages 1 to 5 on one set of trims and stages 6 to 10 on the next, so converter 1's move and four of the ninths miss that cycle, about five ninths of the step.

Fix: edge detector 9 carries a second copy of its pulse (every detector does, for equal loads), and the refresh window opens as that pulse falls, about half a stage after tap9 rises, so the trims change in the second half of stage 10's ramp, before tap10 rises and stage 1 starts. The stage that takes part of a change is then stage 10, whose converter answers d with a ninth of converter 1's move, and the detector's half-scale replica of stage 10 keeps the timing a fixed share of the stage delay at every corner, code and reference frequency. A refresh late in stage 10 costs at most a ninth of the straddled share; one late into stage 1 costs all of it, so the window sits early rather than late.
