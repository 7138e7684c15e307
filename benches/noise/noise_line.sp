ptap noise: device noise of the refbuf and line stage at the cycle's bias points
* Every node is measured as a Norton current. The node is held at a fraction of vdd
* (level) through a noiseless 1 ohm sense resistor, with the block's inputs at the
* levels of that instant, and the input-referred noise of a 1 A source into the node is
* its noise current. The trim node sits at DC and is not held.
.include header.sp
.include netlist.sp

.param vc=0.35
.param vpop=0.45
.param level=0.5

* BENCH LEVELS
Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Vvp vpsrc 0 {vpop}
Vhold held 0 {level*vdd}

* REFERENCE BUFFER, REF_IN JUST RISEN
Xra hi ra_p ra_n vdd 0 ptap_refbuf
Rai xra.ai held 1 noisy=0
Iai 0 xra.ai dc 0 ac 1
Xrb hi rb_p rb_n vdd 0 ptap_refbuf
Rbp xrb.bp held 1 noisy=0
Ibp 0 xrb.bp dc 0 ac 1

* STAGE, IN_P JUST RISEN, IDEAL BIAS
Xsa hi 0 sa_op sa_on vpsrc sa_trim 0 0 0 0 0 0 0 sa_q0 sa_q1 sa_q2 sa_q3 sa_q4 sa_q5 vdd 0 ptap_stage
Rxp xsa.xp held 1 noisy=0
Ixp 0 xsa.xp dc 0 ac 1
Xsc hi 0 sc_op sc_on vpsrc sc_trim 0 0 0 0 0 0 0 sc_q0 sc_q1 sc_q2 sc_q3 sc_q4 sc_q5 vdd 0 ptap_stage
Itrim 0 sc_trim dc 0 ac 1

* STAGE ON ITS OWN BIAS
Vctl_b vctl_b 0 {vc}
Xbb vctl_b vp_b ibias_b vmid_b vfast_b vlo_b vhi_b vdd 0 ptap_bias
Xsb hi 0 sb_op sb_on vp_b sb_trim 0 0 0 0 0 0 0 sb_q0 sb_q1 sb_q2 sb_q3 sb_q4 sb_q5 vdd 0 ptap_stage
Itrim_b 0 sb_trim dc 0 ac 1

.options sparse
.control
set noaskquit
* KLU breaks .noise, so the deck runs on Sparse 1.3. Every noise analysis repeats the
* operating point of the whole deck, so the nodes are spread over three small decks.
* Three points a decade are enough: against five, the estimate at tt moved by 0.001 ps.
* Nothing below the band's 10 kHz is read, and the last point is held flat up to the
* highest image folded in.
noise v(sc_trim) Itrim dec 3 10k 100g
setplot previous
wrdata noise_trim.dat inoise_spectrum
noise v(sb_trim) Itrim_b dec 3 10k 100g
setplot previous
wrdata noise_trim_bias.dat inoise_spectrum
noise v(xra.ai,held) Iai dec 3 10k 100g
setplot previous
wrdata noise_ai.dat inoise_spectrum
noise v(xrb.bp,held) Ibp dec 3 10k 100g
setplot previous
wrdata noise_bp.dat inoise_spectrum
noise v(xsa.xp,held) Ixp dec 3 10k 100g
setplot previous
wrdata noise_xp.dat inoise_spectrum
echo PTAP_END
.endc
.end
