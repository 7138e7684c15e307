* ptap_conv

.subckt ptap_conv tin_n tout_p rst pulse chg ctail ttail vload hold vhold refresh refresh_n trim vdd vss

* INTERVAL PULSE
* pulse = nor(tin_n, tout_p) starts on the late half of the input edge and ends on the
* early half of the output edge, so the charging switches of neighbours never overlap.
Npu_in  nor_mid tin_n vdd vdd pmos_lvt nfin=2      $ series pair, the rise is not timed
Npu_out pulse tout_p nor_mid vdd pmos_lvt nfin=2     $ as Npu_in
Npd_in  pulse tin_n vss vss nmos_lvt nfin=4         $ loads tin_n as Npd_out loads tout_p
Npd_out pulse tout_p vss vss nmos_lvt nfin=4       $ ends the pulse, sized for matching
Ninv_p pulse_n pulse vdd vdd pmos_lvt nfin=4        $ fast turn-off of the charging switch
Ninv_n pulse_n pulse vss vss nmos_lvt nfin=4        $ as Ninv_p
Cw_nor_mid nor_mid vss {cwire}
Cw_pulse_n pulse_n vss {cwire}

* INTERVAL TO VOLTAGE
Ncharge ramp pulse_n chg vdd pmos_slvt nfin=8      $ its threshold moves the turn-off, 8 fins for matching
Nreset ramp rst vss vss nmos_rvt nfin=2             $ rvt for low leakage while holding
Cs ramp vss {2.6f*cscale}                          $ with the input gate, 1.5 mV/ps
Cw_ramp ramp vss {cwire}

* MEAN COMPARISON AND INTEGRATOR
Ninput integ ramp ctail vss nmos_rvt nfin=300 l=168n  $ 0.7 mV offset, long for output resistance; its gate adds little below threshold
Nload integ vload source vdd pmos_slvt nfin=32      $ degenerated, so its mismatch adds about 0.2 mV
Rload vdd source {100k*rscale}
Cint integ vss {0.52p*cscale}                      $ g near 0.16 at ss and 0.3 at ff, 500 MHz
Cw_integ integ vss {cwire}
Cw_source source vss {cwire}

* HOLD
* vhold is the hold bus shared by all ten: held integrators sit at one level, which the
* common-mode loop in ptap_convbias sets, as it sets their mean in correction.
Nhold integ hold vhold vss nmos_slvt nfin=16       $ about 250 ohm against the branch current

* TRIM REFRESH
* The steering gate follows integ only while refresh is high, once a cycle as tap10
* tap10 rises, in hold and in correction, so every edge crosses one set of trims.
* Injection and droop are alike in all ten converters and in both modes, and the
* common-mode loop takes them out of the trim sum.
Nrefresh_n integ refresh steer vss nmos_slvt nfin=4       $ with Nrefresh_p, about 10 ps on Csteer
Nrefresh_p integ refresh_n steer vdd pmos_slvt nfin=4     $ conducts at mid-scale, where the nmos is weak
Csteer steer vss {5f*cscale}                             $ keeps injection near 10 mV, common to all ten
Rsteer integ steer {1g*rscale}                          $ DC path for the operating point, as the switches' leakage; 5 us with Csteer
Cw_steer steer vss {cwire}

* TRIM STEERING
Nsteer trim steer ttail vdd pmos_slvt nfin=4        $ slvt leaves the tail source its headroom
.ends ptap_conv
