# Converter 1 counts the gap between tap10 and the next tap0

Cause: in the six-cycle array run at tt, the reference period was 50 ps longer than the line delay. The shared charging source keeps charging node chg while no converter's pulse is on, and that charge goes to converter 1 when its pulse starts, so converter 1 read its interval 50 ps long and pushed stage 1 from 196 ps to 179 ps in two cycles.

Fix: the bench sets each case's reference period near its line delay and reports the gap. The block is unchanged, so in the closed loop converter 1 also reads the static phase error between tap10 and tap0 and moves it into stage 1.
