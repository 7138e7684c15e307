ptap loop pump current at the lock point
.include signoff.inc
.param vc=0.35

* SUPPLY AND SWITCHES
Vdd vdd 0 {vdd}
Vforce vctl 0 {vc}
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}

* PUMP AND BIAS
Xcp up upb dn dnb vctl ibias vdd 0 ptap_cp
Xbias vctl vp ibias vmid vfast vlo vhi vdd 0 ptap_bias

.control
set noaskquit
op
let idle = i(vforce)
print idle
alter vup dc = $&vdd
alter vupb dc = 0
op
let source = i(vforce)
print source
alter vup dc = 0
alter vupb dc = $&vdd
alter vdn dc = $&vdd
alter vdnb dc = 0
op
let sink = i(vforce)
print sink
echo PTAP_END
.endc
.end
