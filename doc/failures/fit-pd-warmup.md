# The fit's detector run read its balance 10 ps off

Cause: the first form of `benches/model/fit_pd.sp` measured the charge into vctl from the second cycle after its uic start, at lags of 0, +10 and -10 ps. The pump's replica amplifier and the bias start from zero there, and the first measured cycle took -0.48 fC at a 6.6 ps lag where the settled run takes +0.14 fC, so the fit put the balance at +10.3 ps at tt (the balance bench reads -0.07 ps).

Fix: three cycles at zero lag come first, and each lag is held for two cycles with the second one measured. The two cycles at a lag now differ by at most 0.004 fC (0.2 ps), and the run with no trim current into stage 10 at code 20, the balance bench's case, reads -0.08 ps against its -0.07 ps.
