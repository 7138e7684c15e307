ptap loop bias operating point at the start vctl
.include signoff.inc
.param vc=0.35

* SUPPLY AND INPUTS
Vdd vdd 0 {vdd}
Vforce vctl 0 {vc}
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vpreset preset 0 0
Vtaps taps 0 0

* BLOCKS ON VCTL AND VP
Xcp up upb dn dnb vctl ibias vdd 0 ptap_cp
Xfilter vctl vmid vfast preset preset vdd 0 ptap_filter
Xbias vctl vp ibias vmid vfast vlo vhi vdd 0 ptap_bias
Xsample taps taps taps taps taps taps taps taps taps taps taps vctl vhi vlo
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 early late vc_hi vc_lo vdd 0 ptap_sample

.control
set noaskquit
op
print all
echo PTAP_END
.endc
.end
