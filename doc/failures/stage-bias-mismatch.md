# Stage starving current spread by 15 to 24% between stages

Cause: the mirror, diode and starving devices of `ptap_stage` were single 2-fin devices at 42 nm, each drawing sigvt1/sqrt(2) of threshold offset. With DELVTRAND drawn on those devices for 60 fixed seeds and xp held at 0.35 V (vctl 0.35 V, ideal inputs), the starving current spread by 19.3% at tt, 15.3% at ss and 24.1% at ff. The untrimmed intervals at ss spread by 13.5 to 22 ps rms, and the converters leave about a tenth of that in place.

Fix: each of the four devices is now two 4-fin devices at 42 nm in series. The pair keeps the W/L of one 2-fin device and has four times its gate area. The same seeds give 10.5%, 8.5% and 12.8% (0.54, 0.55 and 0.53 of the old spread). The diode, both starving devices and the edge detector's replica starving device share the stacked structure, and so does the bias master `Nbp`. With the old master, the stacked mirror copied it up to 6% low (DC, tt, ss and ff).

Three side effects were measured. The stacked devices have less drain-induced barrier lowering, so at the starving device's low drain voltage the copy comes closer to 1:1. The stage is 3 to 6% faster at 0.43 V and 0.6 to 2.4% faster at 0.27 V (tt). A device that still copies `vp` as one short device no longer copies the master's ratio. The pump reference `Nicp` in `ptap_bias` now gives 2 to 7% more current than with the 2-fin master (DC, vctl 0.27 to 0.43 V, most at ff). `Ntrim` and `Nreplica_tail` in `ptap_convbias` are copies of the same kind and were not measured. The random-jitter estimate did not fall, because white noise sets the line's share over 10 kHz to 100 MHz. The flicker density at xp falls to 0.54 of the old at 10 kHz, but the white floor above 1 MHz is unchanged.
