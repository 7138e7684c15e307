ptap fit: detector and pump balance, tap0 from the receiver and tap10 from a stage
* vctl is held, so the charge that the pump puts on it in each cycle is read against
* the tap10 lag. The sampler is left out: its tap inputs are drawn as its two input
* inverters, and its comparator charge on vctl is not part of this figure.
.include fit_models.inc
.param vc=0.35 code=16 itrim=3u source_ohms=500 arm_time=0.3n stop=10n maxstep=2p

Vdd vdd 0 {vdd}
Vctl vctl 0 {vc}

* EDGES
* fit_pd_edges.inc holds the PWL sources ref_source and fb_source; fb_source stands for
* tap9, a stage delay ahead of tap10.
.include fit_pd_edges.inc
Rref ref_source ref_in {source_ohms}
Rfb fb_source fb_in {source_ohms}
Cref ref_in 0 2f
Cfb fb_in 0 2f
Xrefbuf ref_in tap0_p tap0_n vdd 0 ptap_refbuf
Xtap9 fb_in tap9_p tap9_n vdd 0 ptap_refbuf

* BAND CODE
Vload load 0 {vdd}
Vb0 b0 0 {vdd*(code-2*floor(code/2))}
Vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vb4 b4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vb5 b5 0 {vdd*(floor(code/32)-2*floor(code/64))}

* STAGES
* Stage 10 drives tap10 and stage 1 loads tap0. Each local bias node takes a converter's
* held trim share, so the stage edges are those of the line in hold.
Xstage10 tap9_p tap9_n tap10_p tap10_n vp trim10 load b0 b1 b2 b3 b4 b5
+ c10_0 c10_1 c10_2 c10_3 c10_4 c10_5 vdd 0 ptap_stage
Xstage1 tap0_p tap0_n tap1_p tap1_n vp trim1 load b0 b1 b2 b3 b4 b5
+ c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 vdd 0 ptap_stage
Itrim10 vdd trim10 {itrim}
Itrim1 vdd trim1 {itrim}

* TAP LOADS
* The divider's clock inverter and a detector and converter input on tap0, and the
* same on tap10 with converter 10's output side, as in the balance bench.
Ndiv_p div tap0_p vdd vdd pmos_lvt nfin=1
Ndiv_n div tap0_p 0 0 nmos_lvt nfin=1
Nload0p_p load0p tap0_p vdd vdd pmos_lvt nfin=2
Nload0p_n load0p tap0_p 0 0 nmos_lvt nfin=4
Nload0n_p load0n tap0_n vdd vdd pmos_lvt nfin=4
Nload0n_n load0n tap0_n 0 0 nmos_lvt nfin=8
Nload10p_p load10p tap10_p vdd vdd pmos_lvt nfin=4
Nload10p_n load10p tap10_p 0 0 nmos_lvt nfin=8
Nload10n_p load10n tap10_n vdd vdd pmos_lvt nfin=4
Nload10n_n load10n tap10_n 0 0 nmos_lvt nfin=8

* SAMPLER INPUTS
* ptap_sample's tap0 and tap10 inverters, each into a copy of its clock-tree inverter.
Nck_p clkb tap0_p vdd vdd pmos_rvt nfin=1
Nck_n clkb tap0_p 0 0 nmos_slvt nfin=2
Nclk_p clk clkb vdd vdd pmos_lvt nfin=6
Nclk_n clk clkb 0 0 nmos_lvt nfin=3
Nd10_p d10b tap10_p vdd vdd pmos_rvt nfin=1
Nd10_n d10b tap10_p 0 0 nmos_slvt nfin=2
Ndum_p dumo d10b vdd vdd pmos_lvt nfin=6
Ndum_n dumo d10b 0 0 nmos_lvt nfin=3

* LOOP BLOCKS
Varm arm_source 0 PWL(0 0 {arm_time} 0 {arm_time+20p} {vdd})
Rarm arm_source arm 1k
Xpd tap0_p tap10_p arm up upb dn dnb vdd 0 ptap_pd
Xcp up upb dn dnb vctl ibias vdd 0 ptap_cp
Xbias vctl vp ibias vmid vfast vlo vhi vdd 0 ptap_bias

* WIRE
Cw_tap0_p tap0_p 0 {cwire}
Cw_tap0_n tap0_n 0 {cwire}
Cw_tap1_p tap1_p 0 {cwire}
Cw_tap1_n tap1_n 0 {cwire}
Cw_tap9_p tap9_p 0 {cwire}
Cw_tap9_n tap9_n 0 {cwire}
Cw_tap10_p tap10_p 0 {cwire}
Cw_tap10_n tap10_n 0 {cwire}
Cw_trim1 trim1 0 {cwire}
Cw_trim10 trim10 0 {cwire}
Cw_vp vp 0 {cwire}
Cw_up up 0 {cwire}
Cw_upb upb 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dnb dnb 0 {cwire}
Cw_ibias ibias 0 {cwire}
Cw_clkb clkb 0 {cwire}
Cw_d10b d10b 0 {cwire}

* The retiming flop starts disarmed and the code latches hold the code, since the
* latches have no reset.
.ic v(xpd.xretime.n3)={vdd}
.ic v(c10_0)={vdd*(code-2*floor(code/2))} v(c1_0)={vdd*(code-2*floor(code/2))}
.ic v(c10_1)={vdd*(floor(code/2)-2*floor(code/4))} v(c1_1)={vdd*(floor(code/2)-2*floor(code/4))}
.ic v(c10_2)={vdd*(floor(code/4)-2*floor(code/8))} v(c1_2)={vdd*(floor(code/4)-2*floor(code/8))}
.ic v(c10_3)={vdd*(floor(code/8)-2*floor(code/16))} v(c1_3)={vdd*(floor(code/8)-2*floor(code/16))}
.ic v(c10_4)={vdd*(floor(code/16)-2*floor(code/32))} v(c1_4)={vdd*(floor(code/16)-2*floor(code/32))}
.ic v(c10_5)={vdd*(floor(code/32)-2*floor(code/64))} v(c1_5)={vdd*(floor(code/32)-2*floor(code/64))}
.options method=trap minbreak=0.1p
.tran 1p {stop} 0 {maxstep} uic

.control
set noaskquit
run
wrdata fit_pd.dat v(tap0_p) v(tap10_p) i(vctl) v(up) v(dn)
rusage all
echo PTAP_END
.endc
.end
