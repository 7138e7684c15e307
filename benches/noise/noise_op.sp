ptap noise: bias levels at the lock point
.include header.sp
.include netlist.sp

.param vc=0.35

Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Vctl vctl 0 {vc}
Xbias vctl vp ibias vmid vfast vlo vhi vdd 0 ptap_bias
Xstage hi 0 op on vp trim 0 0 0 0 0 0 0 q0 q1 q2 q3 q4 q5 vdd 0 ptap_stage
Xconvbias vp 0 0 0 chg ctail ttail vload hold vhold refresh refresh_n vdd 0 ptap_convbias

* 100 Gohm from every node to ground: ptap_convbias has no converters to feed here, so its
* trim tail and hold bus have no DC path, and at ff ngspice found no operating point for
* some vctl (0.36 and 0.3696 V) without the shunts. vp and trim are low-impedance nodes.
.option rshunt=1e11
.control
set noaskquit
op
print v(vp) v(trim) v(vhold)
echo PTAP_END
.endc
.end
