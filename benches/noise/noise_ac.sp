ptap noise: device noise at the cycle's bias points
* Every node is measured as a Norton current. The node is held at a fraction of vdd
* (level) through a noiseless 1 ohm sense resistor, with the block's inputs at the
* levels of that instant, and the input-referred noise of a 1 A source into the node is
* its noise current. Nodes that sit at DC (trim, vctl) are not held.
.include header.sp
.include netlist.sp

.param vc=0.35
.param vpop=0.45
.param trimop=0.3
.param level=0.5

* BENCH LEVELS
Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Vvp vpsrc 0 {vpop}
Vvn vnsrc 0 {trimop}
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

* EDGE DETECTOR, TAP JUST RISEN, REPLICA STILL HIGH
Xea hi 0 vnsrc 0 0 0 0 0 0 ea_pulse ea_trig vdd 0 ptap_edge
Rxr xea.xr hi 1 noisy=0
Rpb xea.pb held 1 noisy=0
Ipb 0 xea.pb dc 0 ac 1

* COMBINER, ONE PULSE HIGH
Xca hi 0 0 0 0 0 0 0 0 0 ca_comb vdd 0 ptap_comb
Rwired xca.wired held 1 noisy=0
Iwired 0 xca.wired dc 0 ac 1
Xcb hi 0 0 0 0 0 0 0 0 0 cb_comb vdd 0 ptap_comb
Rcomb cb_comb held 1 noisy=0
Icomb 0 cb_comb dc 0 ac 1

* OUTPUT BUFFER, COMB JUST RISEN
Xo1 hi o1_out vdd 0 ptap_outbuf
Rs1 xo1.s1 held 1 noisy=0
Is1 0 xo1.s1 dc 0 ac 1
Xo2 hi o2_out vdd 0 ptap_outbuf
Rs2 xo2.s2 held 1 noisy=0
Is2 0 xo2.s2 dc 0 ac 1
Xo3 hi o3_out vdd 0 ptap_outbuf
Rs3 xo3.s3 held 1 noisy=0
Is3 0 xo3.s3 dc 0 ac 1

* LOOP NODE
* vctl sits on the loop capacitor. 1 Gohm, noiseless, only gives it a DC level.
* Copy n has both pump switches on (the detector's reset pulse), copy f has them off,
* and copies u and d hold vctl with a source to read the up and down currents.
Vcs vcs 0 {vc}
Xbn vctl_n vp_n ibias_n vmid_n vfast_n vlo_n vhi_n vdd 0 ptap_bias
Xpn hi 0 hi 0 vctl_n ibias_n vdd 0 ptap_cp
Xfn vctl_n vmid_n vfast_n 0 0 vdd 0 ptap_filter
Rvn vctl_n vcs 1g noisy=0
Ivn 0 vctl_n dc 0 ac 1
Xbf vctl_f vp_f ibias_f vmid_f vfast_f vlo_f vhi_f vdd 0 ptap_bias
Xpf 0 hi 0 hi vctl_f ibias_f vdd 0 ptap_cp
Xff vctl_f vmid_f vfast_f 0 0 vdd 0 ptap_filter
Rvf vctl_f vcs 1g noisy=0
Ivf 0 vctl_f dc 0 ac 1
Vup vctl_u 0 {vc}
Xbu vctl_u vp_u ibias_u vmid_u vfast_u vlo_u vhi_u vdd 0 ptap_bias
Xpu hi 0 0 hi vctl_u ibias_u vdd 0 ptap_cp
Vdn vctl_d 0 {vc}
Xbd vctl_d vp_d ibias_d vmid_d vfast_d vlo_d vhi_d vdd 0 ptap_bias
Xpd 0 hi hi 0 vctl_d ibias_d vdd 0 ptap_cp

.options sparse
.control
set noaskquit
* KLU breaks .noise, so the deck runs on Sparse 1.3. Every noise analysis repeats
* the operating point, so the deck holds one level only. Three points a decade are
* enough: against five, the estimate at tt moved by 0.001 ps.
op
print i(vup) i(vdn)
ac lin 1 10meg 10meg
let cvctl = imag(1/v(vctl_f))/(2*pi*1e7)
print cvctl
noise v(sc_trim) Itrim dec 3 1k 200g
setplot previous
wrdata noise_trim.dat inoise_spectrum
noise v(sb_trim) Itrim_b dec 3 1k 200g
setplot previous
wrdata noise_trim_bias.dat inoise_spectrum
noise v(vctl_n) Ivn dec 3 1k 200g
setplot previous
wrdata noise_vctl_on.dat inoise_spectrum
noise v(vctl_f) Ivf dec 3 1k 200g
setplot previous
wrdata noise_vctl_off.dat inoise_spectrum
noise v(xra.ai,held) Iai dec 3 1k 200g
setplot previous
wrdata noise_ai.dat inoise_spectrum
noise v(xrb.bp,held) Ibp dec 3 1k 200g
setplot previous
wrdata noise_bp.dat inoise_spectrum
noise v(xsa.xp,held) Ixp dec 3 1k 200g
setplot previous
wrdata noise_xp.dat inoise_spectrum
noise v(xea.pb,held) Ipb dec 3 1k 200g
setplot previous
wrdata noise_pb.dat inoise_spectrum
noise v(xca.wired,held) Iwired dec 3 1k 200g
setplot previous
wrdata noise_wired.dat inoise_spectrum
noise v(cb_comb,held) Icomb dec 3 1k 200g
setplot previous
wrdata noise_comb.dat inoise_spectrum
noise v(xo1.s1,held) Is1 dec 3 1k 200g
setplot previous
wrdata noise_s1.dat inoise_spectrum
noise v(xo2.s2,held) Is2 dec 3 1k 200g
setplot previous
wrdata noise_s2.dat inoise_spectrum
noise v(xo3.s3,held) Is3 dec 3 1k 200g
setplot previous
wrdata noise_s3.dat inoise_spectrum
echo PTAP_END
.endc
.end
