ptap fit: pump currents, bias levels and preset source resistance at operating points
* Three pumps, each with its own bias, hold vctl at the three table points. Four
* filters, each beside a bias of its own, have one preset switch closed and vctl held a
* little above or below the tap it presets to, taken from an unloaded ladder.
.include fit_models.inc
.param vc0=0.27 vc1=0.35 vc2=0.43 step=10m

Vdd vdd 0 {vdd}

* PUMP SWITCHES
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}

* PUMPS
Vforce0 vctl0 0 {vc0}
Xcp0 up upb dn dnb vctl0 ibias0 vdd 0 ptap_cp
Xbias0 vctl0 vp0 ibias0 vmid0 vfast0 vlo0 vhi0 vdd 0 ptap_bias
Vforce1 vctl1 0 {vc1}
Xcp1 up upb dn dnb vctl1 ibias1 vdd 0 ptap_cp
Xbias1 vctl1 vp1 ibias1 vmid vfast vlo vhi vdd 0 ptap_bias
Vforce2 vctl2 0 {vc2}
Xcp2 up upb dn dnb vctl2 ibias2 vdd 0 ptap_cp
Xbias2 vctl2 vp2 ibias2 vmid2 vfast2 vlo2 vhi2 vdd 0 ptap_bias

* PRESET PATHS
* The closed switch sees the ladder of its own bias; vctl is forced from the ladder of
* bias 1, which carries no preset current.
Vhigh high 0 {vdd}
Vlow low 0 0
Emid_up mid_up_ref 0 vmid 0 1
Vmid_up mid_up_ref vctl_mid_up {-step}
Xfilter_mid_up vctl_mid_up vmid_mu vfast_mu high low vdd 0 ptap_filter
Xbias_mid_up vctl_mid_up vp_mu ibias_mu vmid_mu vfast_mu vlo_mu vhi_mu vdd 0 ptap_bias
Nibias_mid_up ibias_mu ibias_mu 0 0 nmos_lvt nfin=4
Emid_dn mid_dn_ref 0 vmid 0 1
Vmid_dn mid_dn_ref vctl_mid_dn {step}
Xfilter_mid_dn vctl_mid_dn vmid_md vfast_md high low vdd 0 ptap_filter
Xbias_mid_dn vctl_mid_dn vp_md ibias_md vmid_md vfast_md vlo_md vhi_md vdd 0 ptap_bias
Nibias_mid_dn ibias_md ibias_md 0 0 nmos_lvt nfin=4
Efast_up fast_up_ref 0 vfast 0 1
Vfast_up fast_up_ref vctl_fast_up {-step}
Xfilter_fast_up vctl_fast_up vmid_fu vfast_fu low high vdd 0 ptap_filter
Xbias_fast_up vctl_fast_up vp_fu ibias_fu vmid_fu vfast_fu vlo_fu vhi_fu vdd 0 ptap_bias
Nibias_fast_up ibias_fu ibias_fu 0 0 nmos_lvt nfin=4
Efast_dn fast_dn_ref 0 vfast 0 1
Vfast_dn fast_dn_ref vctl_fast_dn {step}
Xfilter_fast_dn vctl_fast_dn vmid_fd vfast_fd low high vdd 0 ptap_filter
Xbias_fast_dn vctl_fast_dn vp_fd ibias_fd vmid_fd vfast_fd vlo_fd vhi_fd vdd 0 ptap_bias
Nibias_fast_dn ibias_fd ibias_fd 0 0 nmos_lvt nfin=4

.control
set noaskquit
op
let idle0 = i(vforce0)
let idle1 = i(vforce1)
let idle2 = i(vforce2)
let vmid_level = v(vmid)
let vfast_level = v(vfast)
let vlo_level = v(vlo)
let vhi_level = v(vhi)
let mid_up = v(vctl_mid_up)
let mid_dn = v(vctl_mid_dn)
let fast_up = v(vctl_fast_up)
let fast_dn = v(vctl_fast_dn)
let mid_up_current = i(vmid_up)
let mid_dn_current = i(vmid_dn)
let fast_up_current = i(vfast_up)
let fast_dn_current = i(vfast_dn)
print idle0 idle1 idle2 vmid_level vfast_level vlo_level vhi_level
print mid_up mid_dn fast_up fast_dn mid_up_current mid_dn_current fast_up_current fast_dn_current
alter vup dc = $&vdd
alter vupb dc = 0
op
let source0 = i(vforce0)
let source1 = i(vforce1)
let source2 = i(vforce2)
print source0 source1 source2
alter vup dc = 0
alter vupb dc = $&vdd
alter vdn dc = $&vdd
alter vdnb dc = 0
op
let sink0 = i(vforce0)
let sink1 = i(vforce1)
let sink2 = i(vforce2)
print sink0 sink1 sink2
echo PTAP_END
.endc
.end
