* Poplar-Tap held deck, mid-scale hold level of the converters

.include netlist.spice

Vdd vdd 0 {vdd}
Vctl vctl 0 {0.5*vdd}
Vibias ibias 0 {0.5*vdd}
Ven conv_en 0 0
Xbias vctl vp ibias vmid vfast vlo vhi vdd 0 ptap_bias
Vtap10 tap10 0 0
Xconvbias vp conv_en tap10 tap10 chg ctail ttail vload hold vhold refresh refresh_n vdd 0 ptap_convbias

* The operating point stops on vp at ff without shunts, as the loop bench's held-state deck did.
.option rshunt=1e11

.control
op
print v(vhold)
echo PTAP_END
.endc
.end
