* balance: detector, pump and bias with tap0 and tap10 from equal buffers

.include balance_models.inc
.param vcontrol=0.35 step=2p source_ohms=500 arm_time=0.3n

Vdd vdd 0 {vdd}
Vctl vctl 0 {vcontrol}
Vctl_sample vctl_sample 0 {vcontrol}

* EDGES
* balance_edges.inc holds the PWL sources ref_source and fb_source and the stop time.
.include balance_edges.inc
Rref ref_source ref_in {source_ohms}
Rfb fb_source fb_in {source_ohms}
Cref ref_in 0 2f
Cfb fb_in 0 2f
Xref0 ref_in tap0_p tap0_n vdd 0 ptap_refbuf
Xref10 fb_in tap10_p tap10_n vdd 0 ptap_refbuf

* LOOP BLOCKS
Varm arm_source 0 PWL(0 0 {arm_time} 0 {arm_time+20p} {vdd})
Rarm arm_source arm 1k
Vpreset preset 0 0
Xpd tap0_p tap10_p arm up upb dn dnb vdd 0 ptap_pd
Xcp up upb dn dnb vctl ibias vdd 0 ptap_cp
Xfilter vctl vmid vfast preset preset vdd 0 ptap_filter
Xbias vctl vp ibias vmid vfast vlo vhi vdd 0 ptap_bias

* SAMPLER
* Its vctl pin has a source of its own, so its charge is read apart from the pump's.
Vtap_low tap_low_source 0 0
Vtap_high tap_high_source 0 {vdd}
Rtap_low tap_low_source tap_low {source_ohms}
Rtap_high tap_high_source tap_high {source_ohms}
Xsample tap0_p tap_high tap_high tap_high tap_high tap_low tap_low tap_low tap_low tap_low tap10_p
+ vctl_sample vhi vlo q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 early late vc_hi vc_lo vdd 0 ptap_sample
Cvc_hi vc_hi 0 1f
Cvc_lo vc_lo 0 1f

* WIRE
Cw_tap0_p tap0_p 0 {cwire}
Cw_tap0_n tap0_n 0 {cwire}
Cw_tap10_p tap10_p 0 {cwire}
Cw_tap10_n tap10_n 0 {cwire}
Cw_up up 0 {cwire}
Cw_upb upb 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dnb dnb 0 {cwire}
Cw_ibias ibias 0 {cwire}

* The retiming flop starts disarmed, as in the whole IP.
.ic v(xpd.xretime.n3)={vdd}
.include balance_start.inc
.options method=trap
.tran {step} {stop} uic

.control
run
wrdata balance_equal.dat v(tap0_p) v(tap10_p) i(vctl) i(vctl_sample) v(tap0_n)
echo PTAP_END
.endc
.end
