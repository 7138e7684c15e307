ptap loop converters' held state: the converter array in hold on an even tap pattern
* Ten converters and their bias in hold, with taps that rise a tenth of a period apart,
* run until the common-mode loop has settled with the refresh running. The integrators,
* steering gates and the bias's analog nodes at the end start the whole-IP runs, so the
* calibration and the transistor run begin at the held trims that the IP keeps.
.include signoff.inc
.param vc=0.35
.param period=2n
.param t0=0.2n
.param edge=30p
.param cycles=12
.param stop={t0+cycles*period-0.05n}

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vctl vctl 0 {vc}
Nibias ibias ibias 0 0 nmos_lvt nfin=4   $ the pump's reference diode, ibias's load in the IP
Vce conv_en 0 0
Xbias vctl vp ibias vmid vfast vlo vhi vdd 0 ptap_bias

* OPERATING-POINT GUIDE
* .nodeset values of vp and ibias from the bias's own operating point at this vctl
* (benches/loop/loop_bias.sp), and 100 Gohm from every node to ground: at ff ngspice found no
* operating point for some vctl without the shunts, with or without the nodesets. At tt
* and vctl 0.3539 V the shunts moved the printed held state by +0.8 mV on the hold bus and
* the integrators, +1.0 mV on the steering gates and up to 5 mV on the inner nodes of the
* common-mode loop.
.include stimulus.inc
.option rshunt=1e11

* TAPS
Vtap0_p tap0_p 0 pulse(0 {vdd} {t0+0*period/10} {edge} {edge} {period/2-edge} {period})
Vtap0_n tap0_n 0 pulse({vdd} 0 {t0+0*period/10} {edge} {edge} {period/2-edge} {period})
Vtap1_p tap1_p 0 pulse(0 {vdd} {t0+1*period/10} {edge} {edge} {period/2-edge} {period})
Vtap1_n tap1_n 0 pulse({vdd} 0 {t0+1*period/10} {edge} {edge} {period/2-edge} {period})
Vtap2_p tap2_p 0 pulse(0 {vdd} {t0+2*period/10} {edge} {edge} {period/2-edge} {period})
Vtap2_n tap2_n 0 pulse({vdd} 0 {t0+2*period/10} {edge} {edge} {period/2-edge} {period})
Vtap3_p tap3_p 0 pulse(0 {vdd} {t0+3*period/10} {edge} {edge} {period/2-edge} {period})
Vtap3_n tap3_n 0 pulse({vdd} 0 {t0+3*period/10} {edge} {edge} {period/2-edge} {period})
Vtap4_p tap4_p 0 pulse(0 {vdd} {t0+4*period/10} {edge} {edge} {period/2-edge} {period})
Vtap4_n tap4_n 0 pulse({vdd} 0 {t0+4*period/10} {edge} {edge} {period/2-edge} {period})
Vtap5_p tap5_p 0 pulse(0 {vdd} {t0+5*period/10} {edge} {edge} {period/2-edge} {period})
Vtap5_n tap5_n 0 pulse({vdd} 0 {t0+5*period/10} {edge} {edge} {period/2-edge} {period})
Vtap6_p tap6_p 0 pulse(0 {vdd} {t0+6*period/10} {edge} {edge} {period/2-edge} {period})
Vtap6_n tap6_n 0 pulse({vdd} 0 {t0+6*period/10} {edge} {edge} {period/2-edge} {period})
Vtap7_p tap7_p 0 pulse(0 {vdd} {t0+7*period/10} {edge} {edge} {period/2-edge} {period})
Vtap7_n tap7_n 0 pulse({vdd} 0 {t0+7*period/10} {edge} {edge} {period/2-edge} {period})
Vtap8_p tap8_p 0 pulse(0 {vdd} {t0+8*period/10} {edge} {edge} {period/2-edge} {period})
Vtap8_n tap8_n 0 pulse({vdd} 0 {t0+8*period/10} {edge} {edge} {period/2-edge} {period})
Vtap9_p tap9_p 0 pulse(0 {vdd} {t0+9*period/10} {edge} {edge} {period/2-edge} {period})
Vtap9_n tap9_n 0 pulse({vdd} 0 {t0+9*period/10} {edge} {edge} {period/2-edge} {period})
Vtap10_p tap10_p 0 pulse(0 {vdd} {t0+10*period/10} {edge} {edge} {period/2-edge} {period})
Vtap10_n tap10_n 0 pulse({vdd} 0 {t0+10*period/10} {edge} {edge} {period/2-edge} {period})

* REFRESH TRIGGER
* Detector 9's pulse, falling half a stage after tap9 as in the line
Vtrig trig 0 pulse(0 {vdd} {t0+9*period/10+10p} {edge} {edge} {period/20-edge} {period})

* CONVERTERS
Xconvbias vp conv_en tap10_p trig chg ctail ttail vload hold vhold refresh refresh_n vdd 0 ptap_convbias
Xconv1 tap10_n tap1_p cpulse10 cpulse1 chg ctail ttail vload hold vhold refresh refresh_n trim1 vdd 0 ptap_conv
Xconv2 tap1_n tap2_p cpulse1 cpulse2 chg ctail ttail vload hold vhold refresh refresh_n trim2 vdd 0 ptap_conv
Xconv3 tap2_n tap3_p cpulse2 cpulse3 chg ctail ttail vload hold vhold refresh refresh_n trim3 vdd 0 ptap_conv
Xconv4 tap3_n tap4_p cpulse3 cpulse4 chg ctail ttail vload hold vhold refresh refresh_n trim4 vdd 0 ptap_conv
Xconv5 tap4_n tap5_p cpulse4 cpulse5 chg ctail ttail vload hold vhold refresh refresh_n trim5 vdd 0 ptap_conv
Xconv6 tap5_n tap6_p cpulse5 cpulse6 chg ctail ttail vload hold vhold refresh refresh_n trim6 vdd 0 ptap_conv
Xconv7 tap6_n tap7_p cpulse6 cpulse7 chg ctail ttail vload hold vhold refresh refresh_n trim7 vdd 0 ptap_conv
Xconv8 tap7_n tap8_p cpulse7 cpulse8 chg ctail ttail vload hold vhold refresh refresh_n trim8 vdd 0 ptap_conv
Xconv9 tap8_n tap9_p cpulse8 cpulse9 chg ctail ttail vload hold vhold refresh refresh_n trim9 vdd 0 ptap_conv
Xconv10 tap9_n tap10_p cpulse9 cpulse10 chg ctail ttail vload hold vhold refresh refresh_n trim10 vdd 0 ptap_conv

* STAGE BIAS NODES
* Each trim flows into a copy of the stage's local bias, as in ptap_stage.
.subckt held_stage_diode trim vp vdd vss
Nmir_upper mir_mid vp vdd vdd pmos_lvt nfin=4 l=42n
Nmir_lower trim vp mir_mid vdd pmos_lvt nfin=4 l=42n
Ndio_upper trim trim dio_mid vss nmos_lvt nfin=4 l=42n
Ndio_lower dio_mid trim vss vss nmos_lvt nfin=4 l=42n
.ends held_stage_diode
Xdiode1 trim1 vp vdd 0 held_stage_diode
Xdiode2 trim2 vp vdd 0 held_stage_diode
Xdiode3 trim3 vp vdd 0 held_stage_diode
Xdiode4 trim4 vp vdd 0 held_stage_diode
Xdiode5 trim5 vp vdd 0 held_stage_diode
Xdiode6 trim6 vp vdd 0 held_stage_diode
Xdiode7 trim7 vp vdd 0 held_stage_diode
Xdiode8 trim8 vp vdd 0 held_stage_diode
Xdiode9 trim9 vp vdd 0 held_stage_diode
Xdiode10 trim10 vp vdd 0 held_stage_diode

* At 2 ps the integrators and steering gates end within 0.07 mV of a 1 ps run at tt, ss
* and ff, against about 1 mV that they still move in the last cycle at ff, for half the CPU.
.options klu
.tran 2p {stop}
.control
set noaskquit
run
let last = length(time) - 1
let k = 0
echo PTAP_NODES
print vhold[last] ttail[last] vload[last] ctail[last] chg[last] hold[last]
print xconvbias.vcm[last] xconvbias.replica[last] xconvbias.replica_drain[last] xconvbias.cm_tail[last]
print xconvbias.master_source[last] xconvbias.dummy[last] xconvbias.dummy_source[last] xconvbias.ref[last] xconvbias.nbias[last]
print xconv1.integ[last] xconv2.integ[last] xconv3.integ[last] xconv4.integ[last] xconv5.integ[last] xconv6.integ[last] xconv7.integ[last] xconv8.integ[last] xconv9.integ[last] xconv10.integ[last]
print xconv1.steer[last] xconv2.steer[last] xconv3.steer[last] xconv4.steer[last] xconv5.steer[last] xconv6.steer[last] xconv7.steer[last] xconv8.steer[last] xconv9.steer[last] xconv10.steer[last]
print xconv1.source[last] xconv2.source[last] xconv3.source[last] xconv4.source[last] xconv5.source[last] xconv6.source[last] xconv7.source[last] xconv8.source[last] xconv9.source[last] xconv10.source[last]
echo PTAP_END
.endc
.end
