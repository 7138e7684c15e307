ptap noise: stage delay of a short line with vctl forced
* header.sp and netlist.sp are the corner header and cell netlist of a signoff run.
* benches/noise/noise.py places them beside this deck in the run folder, with chain_code.inc
* (code latches and converter mid-scale) and chain_refresh.inc (converter 2's refresh).
.include header.sp
.include netlist.sp

.param code=0
.param vc=0.35
.param edge_at=0.3n
.param stop=1.6n

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vref refsrc 0 PULSE(0 {vdd} {edge_at} 30p 30p 1n 2n)
Rref refsrc ref_in 500
Cref ref_in 0 2f

* BAND CODE AND CONTROLS
* Every stage takes the same code through 1 kohm, as from a small controller gate.
Vb0 sb0 0 {vdd*(code-2*floor(code/2))}
Vb1 sb1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb2 sb2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vb3 sb3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vb4 sb4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vb5 sb5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Rb0 sb0 b0 1k
Rb1 sb1 b1 1k
Rb2 sb2 b2 1k
Rb3 sb3 b3 1k
Rb4 sb4 b4 1k
Rb5 sb5 b5 1k
Vload sload 0 {vdd}
Rload sload load 1k
Vce sce 0 0
Rce sce conv_en 1k
Vforce vctl 0 {vc}

* LINE
Xrefbuf ref_in tap0_p tap0_n vdd 0 ptap_refbuf
Xbias vctl vp ibias vmid vfast vlo vhi vdd 0 ptap_bias
Xs1 tap0_p tap0_n tap1_p tap1_n vp trim1 load b0 b1 b2 b3 b4 b5 q1_0 q1_1 q1_2 q1_3 q1_4 q1_5 vdd 0 ptap_stage
Xs2 tap1_p tap1_n tap2_p tap2_n vp trim2 load b0 b1 b2 b3 b4 b5 q2_0 q2_1 q2_2 q2_3 q2_4 q2_5 vdd 0 ptap_stage
Xs3 tap2_p tap2_n tap3_p tap3_n vp trim3 load b0 b1 b2 b3 b4 b5 q3_0 q3_1 q3_2 q3_3 q3_4 q3_5 vdd 0 ptap_stage
Xs4 tap3_p tap3_n tap4_p tap4_n vp trim4 load b0 b1 b2 b3 b4 b5 q4_0 q4_1 q4_2 q4_3 q4_4 q4_5 vdd 0 ptap_stage

* TAP LOADS
* An edge detector on every tap as in ptap_line
Xe1 tap1_p tap1_n trim2 q2_0 q2_1 q2_2 q2_3 q2_4 q2_5 pulse1 trig1 vdd 0 ptap_edge
Xe2 tap2_p tap2_n trim3 q3_0 q3_1 q3_2 q3_3 q3_4 q3_5 pulse2 trig2 vdd 0 ptap_edge
Xe3 tap3_p tap3_n trim4 q4_0 q4_1 q4_2 q4_3 q4_4 q4_5 pulse3 trig3 vdd 0 ptap_edge
Xe4 tap4_p tap4_n trim4 q4_0 q4_1 q4_2 q4_3 q4_4 q4_5 pulse4 trig4 vdd 0 ptap_edge
Cw_tap1 tap1_p 0 {cwire}
Cw_tap2 tap2_p 0 {cwire}
Cw_tap3 tap3_p 0 {cwire}
Cw_tap4 tap4_p 0 {cwire}

* CONVERTERS IN HOLD
* All ten share the trim tail as in the IP, so each stage gets its tenth of it.
* Converters 5 to 10 steer into copies of a stage's diode node.
Xcb vp conv_en tap4_p trig3 chg ctail ttail vload hold vhold refresh refresh_n vdd 0 ptap_convbias
Xc1 0 tap1_p cp10 cp1 chg ctail ttail vload hold vhold refresh refresh_n trim1 vdd 0 ptap_conv
Xc2 tap1_n tap2_p cp1 cp2 chg ctail ttail vload hold vhold refresh2 refresh2_n trim2 vdd 0 ptap_conv
Xc3 tap2_n tap3_p cp2 cp3 chg ctail ttail vload hold vhold refresh refresh_n trim3 vdd 0 ptap_conv
Xc4 tap3_n tap4_p cp3 cp4 chg ctail ttail vload hold vhold refresh refresh_n trim4 vdd 0 ptap_conv
Xc5 tap4_n 0 cp4 cp5 chg ctail ttail vload hold vhold refresh refresh_n spare5 vdd 0 ptap_conv
Xc6 0 0 cp5 cp6 chg ctail ttail vload hold vhold refresh refresh_n spare6 vdd 0 ptap_conv
Xc7 0 0 cp6 cp7 chg ctail ttail vload hold vhold refresh refresh_n spare7 vdd 0 ptap_conv
Xc8 0 0 cp7 cp8 chg ctail ttail vload hold vhold refresh refresh_n spare8 vdd 0 ptap_conv
Xc9 0 0 cp8 cp9 chg ctail ttail vload hold vhold refresh refresh_n spare9 vdd 0 ptap_conv
Xc10 0 0 cp9 cp10 chg ctail ttail vload hold vhold refresh refresh_n spare10 vdd 0 ptap_conv
Nm5 spare5 vp vdd vdd pmos_lvt nfin=2 l=42n     $ copy of a stage's mirror and diode
Nd5 spare5 spare5 0 0 nmos_lvt nfin=2 l=42n
Nm6 spare6 vp vdd vdd pmos_lvt nfin=2 l=42n
Nd6 spare6 spare6 0 0 nmos_lvt nfin=2 l=42n
Nm7 spare7 vp vdd vdd pmos_lvt nfin=2 l=42n
Nd7 spare7 spare7 0 0 nmos_lvt nfin=2 l=42n
Nm8 spare8 vp vdd vdd pmos_lvt nfin=2 l=42n
Nd8 spare8 spare8 0 0 nmos_lvt nfin=2 l=42n
Nm9 spare9 vp vdd vdd pmos_lvt nfin=2 l=42n
Nd9 spare9 spare9 0 0 nmos_lvt nfin=2 l=42n
Nm10 spare10 vp vdd vdd pmos_lvt nfin=2 l=42n
Nd10 spare10 spare10 0 0 nmos_lvt nfin=2 l=42n

* CODE LATCHES, MID-SCALE AND CONVERTER 2 REFRESH
.include chain_code.inc
.include chain_refresh.inc

* START CLAMPS
* The include file ties the stored nodes (the hold bus and the converters' integrators and
* steering gates) to their initial values through these switches until {clamp}, before
* the first reference edge. The uic start sets the node voltages but not the charges inside
* the transistor models, and its first time step moves every high-impedance node
* (doc/failures/loop-follower-start-kick.md).
.param clamp=0.25n
Vstartclamp startclamp 0 PWL(0 {vdd} {clamp} {vdd} {clamp+10p} 0)
.model swclamp sw vt={vdd/2} vh={vdd/4} ron=10 roff=1e15

* KLU here takes about 11% less CPU than Sparse 1.3 and moves the tap edges by
* under 0.1 fs (the steering run of the chain at tt). Only .noise needs Sparse.
* A 3 ps maximum step moved the stage delays by at most 0.01 ps against 2 ps at tt,
* and left the steering gain unchanged to 0.1 ps/V.
.options method=trap klu
.tran 3p {stop} uic
.csparam edge_at={edge_at}
.csparam half={vdd/2}

* STOP AT TAP3'S EDGE
* stop is only a bound for the slowest code. The run pauses once tap3 is low after the
* reference edge (it can still be high from the uic start), and ends at the first point
* past its rising edge. The pause keeps the time points of a run to stop, and the tap
* edges of the steering run at tt moved by under 0.0001 ps.
.control
set noaskquit
save v(tap1_p) v(tap2_p) v(tap3_p)
stop when time > $&edge_at when v(tap3_p) < $&half
run
delete all
stop when v(tap3_p) > $&half
resume
wrdata chain.dat v(tap1_p) v(tap2_p) v(tap3_p)
rusage all
echo PTAP_END
.endc
.end
