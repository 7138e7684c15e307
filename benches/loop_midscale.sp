ptap loop converter mid-scale reference
.include signoff.inc

* SUPPLY AND INPUTS
Vdd vdd 0 {vdd}
Vctl vctl 0 {0.5*vdd}
Vibias ibias 0 {0.5*vdd}
Vce conv_en 0 0

* BIAS
Xbias vctl vp ibias vmid vfast vlo vhi vdd 0 ptap_bias
Xconvbias vp conv_en 0 chg ctail ttail vload hold vhold refresh refresh_n vdd 0 ptap_convbias

.control
set noaskquit
op
print v(vhold)
let vhold = v(vhold)
print vhold
echo PTAP_END
.endc
.end
