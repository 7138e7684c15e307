# Logic bench: two searches at the same conditions ended one code apart

Cause: the register case restarted the controller and compared the code found with the first search's, and read 15 against 14 at tt and 500 MHz. Near the decision the line is within a few ps of one period, so tap10's edge lies within 15 ps of the sampling edge and reads randomly, and a majority of three samples can fall either way at the last refinement step.

Fix: none in the controller, since either code locks with vctl within one code's worth of vmid. The bench accepts the searched code one either side, and the controller document says that two searches can end one code apart.
