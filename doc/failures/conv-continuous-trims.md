# Continuous trims moved the line delay inside a cycle

Cause: every steering gate followed its integrator directly. In the transistor loop run an edge in flight met stages 2 to 10 already changed and stage 1 not yet, so converter 1's answer to a phase error moved the line delay by about half of each step. The error record then fitted K = 0.33 at tt against 0.15 in the settling run, a second and faster path beside the main loop.

Fix: each converter holds its steering gate on a 5 fF capacitor behind a 4-fin transmission gate, and ptap_convbias refreshes all ten together with one short pulse just after tap10 rises. Stages 2 to 10 then see one set of trims for each edge. Stage 1 is still reached inside its transition, because the next edge enters it as tap10 rises, so a share of converter 1's step (the refresh delay over the stage delay, about a third at tt when locked) still reaches the line for one edge. Fallback holds the refresh switches on, so every steering gate sits on vhold with its integrator. In the array run at tt the refresh pulse rose 43 ps after tap10 and lasted 53 ps. A standalone check before the release retiming was added gave 49 ps at tt, 74 ps at ss and 33 ps at ff, with the steering gate settled inside each pulse.
