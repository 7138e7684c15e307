ptap loop settling run: transistor loop blocks around the behavioural line fitted at the corner
.include signoff.inc
.include stimulus.inc
.param a0=200p a1=-1n a2=0
.param stop=82.6n
.param maxstep=2p

* SUPPLY
Vdd vdd 0 {vdd}

* REFERENCE AND LINE
Xrefbuf ref_in tap0_p tap0_n vdd 0 ptap_refbuf
Xline tap0_p tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10_p vctl vdd 0 ptap_behline_tapped
+ a0={a0} a1={a1} a2={a2}

* LOOP
Xpd tap0_p tap10_p arm up upb dn dnb vdd 0 ptap_pd
Xcp up upb dn dnb vctl ibias vdd 0 ptap_cp
Xfilter vctl vmid vfast preset_mid preset_fast vdd 0 ptap_filter
Xbias vctl vp ibias vmid vfast vlo vhi vdd 0 ptap_bias

* EVERYTHING ELSE ON VCTL AND VP
Xsample tap0_p tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10_p vctl vhi vlo
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 early late vc_hi vc_lo vdd 0 ptap_sample
Xconvbias vp conv_en tap10_p 0 chg ctail ttail vload hold vhold refresh refresh_n vdd 0 ptap_convbias
Vconv_en conv_en 0 0

* START CLAMPS
* The stimulus ties every node that it starts from a state (vctl and the blocks on it,
* and the converters' held nodes, where the deck has them) to its initial value through
* these switches until {clamp}, 0.1 ns before the first reference edge. The uic start sets
* the node voltages but not the charges inside the transistor models, and its first time
* step moves every high-impedance node (doc/failures/loop-follower-start-kick.md).
.param clamp=0.4n
Vstartclamp startclamp 0 PWL(0 {vdd} {clamp} {vdd} {clamp+10p} 0)
.model swclamp sw vt={vdd/2} vh={vdd/4} ron=10 roff=1e15

* KLU took 6% less CPU than Sparse 1.3 at tt and moved no cycle's error by 0.0001 ps
.options klu
.tran {maxstep} {stop} uic
.control
set noaskquit
run
wrdata settle.dat v(tap0_p) v(tap10_p) v(vctl)
* state prints
echo PTAP_END
.endc
.end
