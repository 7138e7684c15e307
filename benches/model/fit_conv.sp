ptap fit: converter array on driven taps with one interval long
* Ten converters and their bias, with every tap driven through a source resistance at a
* tenth of a period apart, except tap5, which is late by a set amount in some cycles, so
* interval 5 is long and interval 6 short by the same amount. The trims flow into copies
* of the stage's local bias. The converters leave hold at a refresh and run open loop.
.include fit_models.inc
.param vc=0.35
.param source_ohms=500
.param stop=20n
.param maxstep=2p

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vctl vctl 0 {vc}
Nibias ibias ibias 0 0 nmos_lvt nfin=4   $ the pump's reference diode, ibias's load in the IP
Xbias vctl vp ibias vmid vfast vlo vhi vdd 0 ptap_bias
Cw_vp vp 0 {cwire}

* GENERATED STIMULUS
* Sources tap1_src_p to tap10_src_n, trig (detector 9's pulse) and conv_en_src.
.include fit_conv_edges.inc
Rtap1_p tap1_src_p tap1_p {source_ohms}
Rtap1_n tap1_src_n tap1_n {source_ohms}
Rtap2_p tap2_src_p tap2_p {source_ohms}
Rtap2_n tap2_src_n tap2_n {source_ohms}
Rtap3_p tap3_src_p tap3_p {source_ohms}
Rtap3_n tap3_src_n tap3_n {source_ohms}
Rtap4_p tap4_src_p tap4_p {source_ohms}
Rtap4_n tap4_src_n tap4_n {source_ohms}
Rtap5_p tap5_src_p tap5_p {source_ohms}
Rtap5_n tap5_src_n tap5_n {source_ohms}
Rtap6_p tap6_src_p tap6_p {source_ohms}
Rtap6_n tap6_src_n tap6_n {source_ohms}
Rtap7_p tap7_src_p tap7_p {source_ohms}
Rtap7_n tap7_src_n tap7_n {source_ohms}
Rtap8_p tap8_src_p tap8_p {source_ohms}
Rtap8_n tap8_src_n tap8_n {source_ohms}
Rtap9_p tap9_src_p tap9_p {source_ohms}
Rtap9_n tap9_src_n tap9_n {source_ohms}
Rtap10_p tap10_src_p tap10_p {source_ohms}
Rtap10_n tap10_src_n tap10_n {source_ohms}
Rtrig trig_src trig {source_ohms}
Rconv_en conv_en_src conv_en 1k

* CONVERTERS
Xconvbias vp conv_en tap10_p trig chg ctail ttail vload hold vhold refresh refresh_n vdd 0 ptap_convbias
Xconv1 tap10_n tap1_p cpulse10 cpulse1 chg ctail ttail vload hold vhold refresh refresh_n conv_trim1 vdd 0 ptap_conv
Xconv2 tap1_n tap2_p cpulse1 cpulse2 chg ctail ttail vload hold vhold refresh refresh_n conv_trim2 vdd 0 ptap_conv
Xconv3 tap2_n tap3_p cpulse2 cpulse3 chg ctail ttail vload hold vhold refresh refresh_n conv_trim3 vdd 0 ptap_conv
Xconv4 tap3_n tap4_p cpulse3 cpulse4 chg ctail ttail vload hold vhold refresh refresh_n conv_trim4 vdd 0 ptap_conv
Xconv5 tap4_n tap5_p cpulse4 cpulse5 chg ctail ttail vload hold vhold refresh refresh_n conv_trim5 vdd 0 ptap_conv
Xconv6 tap5_n tap6_p cpulse5 cpulse6 chg ctail ttail vload hold vhold refresh refresh_n conv_trim6 vdd 0 ptap_conv
Xconv7 tap6_n tap7_p cpulse6 cpulse7 chg ctail ttail vload hold vhold refresh refresh_n conv_trim7 vdd 0 ptap_conv
Xconv8 tap7_n tap8_p cpulse7 cpulse8 chg ctail ttail vload hold vhold refresh refresh_n conv_trim8 vdd 0 ptap_conv
Xconv9 tap8_n tap9_p cpulse8 cpulse9 chg ctail ttail vload hold vhold refresh refresh_n conv_trim9 vdd 0 ptap_conv
Xconv10 tap9_n tap10_p cpulse9 cpulse10 chg ctail ttail vload hold vhold refresh refresh_n conv_trim10 vdd 0 ptap_conv

* TRIM CURRENTS
Vtrim1 conv_trim1 trim1 0
Vtrim2 conv_trim2 trim2 0
Vtrim3 conv_trim3 trim3 0
Vtrim4 conv_trim4 trim4 0
Vtrim5 conv_trim5 trim5 0
Vtrim6 conv_trim6 trim6 0
Vtrim7 conv_trim7 trim7 0
Vtrim8 conv_trim8 trim8 0
Vtrim9 conv_trim9 trim9 0
Vtrim10 conv_trim10 trim10 0

* STAGE BIAS NODES
.subckt fit_stage_diode trim vp vdd vss
Nmir_upper mir_mid vp vdd vdd pmos_lvt nfin=4 l=42n    $ as the stage's own mirror
Nmir_lower trim vp mir_mid vdd pmos_lvt nfin=4 l=42n
Ndio_upper trim trim dio_mid vss nmos_lvt nfin=4 l=42n  $ as the stage's own diode
Ndio_lower dio_mid trim vss vss nmos_lvt nfin=4 l=42n
.ends fit_stage_diode
Xdiode1 trim1 vp vdd 0 fit_stage_diode
Xdiode2 trim2 vp vdd 0 fit_stage_diode
Xdiode3 trim3 vp vdd 0 fit_stage_diode
Xdiode4 trim4 vp vdd 0 fit_stage_diode
Xdiode5 trim5 vp vdd 0 fit_stage_diode
Xdiode6 trim6 vp vdd 0 fit_stage_diode
Xdiode7 trim7 vp vdd 0 fit_stage_diode
Xdiode8 trim8 vp vdd 0 fit_stage_diode
Xdiode9 trim9 vp vdd 0 fit_stage_diode
Xdiode10 trim10 vp vdd 0 fit_stage_diode

* WIRE LOAD
Cw_chg chg 0 {cwire}
Cw_ctail ctail 0 {cwire}
Cw_ttail ttail 0 {cwire}
Cw_vload vload 0 {cwire}
Cw_hold hold 0 {cwire}
Cw_vhold vhold 0 {cwire}
Cw_refresh refresh 0 {cwire}
Cw_refresh_n refresh_n 0 {cwire}
Cw_trim1 trim1 0 {cwire}
Cw_trim2 trim2 0 {cwire}
Cw_trim3 trim3 0 {cwire}
Cw_trim4 trim4 0 {cwire}
Cw_trim5 trim5 0 {cwire}
Cw_trim6 trim6 0 {cwire}
Cw_trim7 trim7 0 {cwire}
Cw_trim8 trim8 0 {cwire}
Cw_trim9 trim9 0 {cwire}
Cw_trim10 trim10 0 {cwire}

* At ff the held array found no operating point without a shunt on every node
* (benches/loop/loop_midscale.sp). With the converters' self-biased reference it needs
* 10 Gohm, where 100 Gohm stopped with the time step too small at the operating point.
.option rshunt=1e10
.options method=trap klu minbreak=0.1p
.tran 1p {stop} 0 {maxstep}

.control
set noaskquit
run
wrdata fit_conv.dat i(vtrim1) i(vtrim2) i(vtrim3) i(vtrim4) i(vtrim5) i(vtrim6) i(vtrim7) i(vtrim8) i(vtrim9) i(vtrim10)
+ v(xconv1.integ) v(xconv2.integ) v(xconv3.integ) v(xconv4.integ) v(xconv5.integ)
+ v(xconv6.integ) v(xconv7.integ) v(xconv8.integ) v(xconv9.integ) v(xconv10.integ)
+ v(xconv1.steer) v(xconv2.steer) v(xconv3.steer) v(xconv4.steer) v(xconv5.steer)
+ v(xconv6.steer) v(xconv7.steer) v(xconv8.steer) v(xconv9.steer) v(xconv10.steer)
+ v(refresh) v(hold)
rusage all
echo PTAP_END
.endc
.end
