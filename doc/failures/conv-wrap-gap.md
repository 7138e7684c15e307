# Converter 1 counts the gap between tap10 and the next tap0

Cause: in the six-cycle array run at tt, the reference period was 50 ps longer than the line delay. The shared charging source keeps charging node chg while no converter's pulse is on, and that charge goes to converter 1 when its pulse starts, so converter 1 read its interval 50 ps long and pushed stage 1 from 196 ps to 179 ps in two cycles. In the closed loop the same path made converter 1 answer the loop's phase error, and when tap10 lagged, pulses 10 and 1 overlapped while ramp 1 was still held in reset.

Fix: converter 1's pulse now starts on tap10 of the last cycle instead of tap0 (its tin_n input is tap10_n), and pulse 10 still resets it. The ten pulses then tile the reference period and share every boundary, so chg is never idle and converter 1 times exactly the output period from the last tap10 to tap1. The edge detectors moved to taps 1 to 10 in the same change, so the ten intervals that the converters equalize are the ten output periods.
