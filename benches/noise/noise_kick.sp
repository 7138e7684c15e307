ptap noise: charge kicks into the line and output path with vctl forced
* header.sp and netlist.sp are the corner header and the cell netlist with ptap_line, and
* kicks.inc holds the band code, the initial conditions and the kicks. benches/noise/noise.py
* writes all three beside this deck in the run folder.
.include header.sp
.include netlist.sp

.param vc=0.35
.param period=2n
.param edge_at=0.3n
.param stop=10.55n

* SUPPLIES, CONTROLS AND LOAD
* Controller outputs come through 1 kohm. The detector stays disarmed and the
* converters in hold, so cycles differ only by the kicks and the slow settling of vhold.
Vdd vdd 0 {vdd}
Vddload vddload 0 {vdd}
Vforce vctl 0 {vc}
Vref refsrc 0 PULSE(0 {vdd} {edge_at} 30p 30p {period/2-30p} {period})
Rref refsrc ref_in 500
Cref ref_in 0 2f
Vload sload 0 {vdd}
Rload sload load 1k
Varm sarm 0 0
Rarm sarm arm 1k
Vce sce 0 0
Rce sce conv_en 1k
Xload 0 vddload clk_out clk_load BUFx12f_ASAP7_75t_R
Cload clk_out 0 20f

* IP WITH VCTL FORCED
* As ptap_top, less the pump, the filter and the divider. vctl is forced, so the pump
* and filter only load a source. The divider's clock pin on tap0 is left out.
Xrefbuf ref_in tap0_p tap0_n vdd 0 ptap_refbuf
Xline tap0_p tap0_n vp load conv_en
+ b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 b2_0 b2_1 b2_2 b2_3 b2_4 b2_5
+ b3_0 b3_1 b3_2 b3_3 b3_4 b3_5 b4_0 b4_1 b4_2 b4_3 b4_4 b4_5
+ b5_0 b5_1 b5_2 b5_3 b5_4 b5_5 b6_0 b6_1 b6_2 b6_3 b6_4 b6_5
+ b7_0 b7_1 b7_2 b7_3 b7_4 b7_5 b8_0 b8_1 b8_2 b8_3 b8_4 b8_5
+ b9_0 b9_1 b9_2 b9_3 b9_4 b9_5 b10_0 b10_1 b10_2 b10_3 b10_4 b10_5
+ tap1_p tap2_p tap3_p tap4_p tap5_p tap6_p tap7_p tap8_p tap9_p tap10_p
+ epulse1 epulse2 epulse3 epulse4 epulse5 epulse6 epulse7 epulse8 epulse9 epulse10 vdd 0 ptap_line
Xpd tap0_p tap10_p arm up upb dn dnb vdd 0 ptap_pd
Xbias vctl vp ibias vmid vfast vlo vhi vdd 0 ptap_bias
Xcomb epulse1 epulse2 epulse3 epulse4 epulse5 epulse6 epulse7 epulse8 epulse9 epulse10 comb vdd 0 ptap_comb
Xoutbuf comb clk_out vdd 0 ptap_outbuf
Xsample tap0_p tap1_p tap2_p tap3_p tap4_p tap5_p tap6_p tap7_p tap8_p tap9_p tap10_p vctl vhi vlo
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 early late vc_hi vc_lo vdd 0 ptap_sample

* WIRE LOAD
Cw_tap0_p tap0_p 0 {cwire}
Cw_tap1_p tap1_p 0 {cwire}
Cw_tap2_p tap2_p 0 {cwire}
Cw_tap3_p tap3_p 0 {cwire}
Cw_tap4_p tap4_p 0 {cwire}
Cw_tap5_p tap5_p 0 {cwire}
Cw_tap6_p tap6_p 0 {cwire}
Cw_tap7_p tap7_p 0 {cwire}
Cw_tap8_p tap8_p 0 {cwire}
Cw_tap9_p tap9_p 0 {cwire}
Cw_tap10_p tap10_p 0 {cwire}
Cw_tap0_n tap0_n 0 {cwire}
Cw_epulse1 epulse1 0 {cwire}
Cw_epulse2 epulse2 0 {cwire}
Cw_epulse3 epulse3 0 {cwire}
Cw_epulse4 epulse4 0 {cwire}
Cw_epulse5 epulse5 0 {cwire}
Cw_epulse6 epulse6 0 {cwire}
Cw_epulse7 epulse7 0 {cwire}
Cw_epulse8 epulse8 0 {cwire}
Cw_epulse9 epulse9 0 {cwire}
Cw_epulse10 epulse10 0 {cwire}
Cw_vp vp 0 {cwire}
Cw_comb comb 0 {cwire}

* BAND CODE, INITIAL CONDITIONS AND KICKS
.include kicks.inc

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
* The step stays at 2 ps. At 3 ps rj_rms_ps moved by +0.029 ps at tt, and at ff ngspice
* stopped with a time step too small on ref_in at 3 and 2.5 ps.
.options method=trap klu
.tran 2p {stop} uic
.control
set noaskquit
save v(tap0_p) v(tap1_p) v(tap2_p) v(tap3_p) v(tap4_p) v(tap5_p) v(tap6_p) v(tap7_p) v(tap8_p) v(tap9_p) v(tap10_p) v(clk_out) v(xline.vhold)
run
wrdata kick.dat v(tap0_p) v(tap1_p) v(tap2_p) v(tap3_p) v(tap4_p) v(tap5_p) v(tap6_p) v(tap7_p) v(tap8_p) v(tap9_p) v(tap10_p) v(clk_out) v(xline.vhold)
rusage all
echo PTAP_END
.endc
.end
