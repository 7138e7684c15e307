# sample: late held at a ratioed level near its threshold

Cause: when tap10 arrived within a fraction of a picosecond of the late threshold, the late output sat at 0.21 V for the whole clock-high phase, in the last step of the window bisection at tt. late was taken from the flop's qn node, and a partly discharged precharge node leaves the output stage driving qn against its own pull-up until the clock falls.

Fix: late is now inverted from the flop's q by an inverter of its own, since the keeper and the q inverter regenerate a clean level within about 300 ps even at the threshold. All outputs of the block now come from q nodes.
