ptap noise: pump current, loop capacitance and noise on vctl
.include header.sp
.include netlist.sp

.param vc=0.35

* BENCH LEVELS
Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Vcs vcs 0 {vc}

* LOOP NODE
* vctl sits on the loop capacitor. 1 Gohm, noiseless, only gives it a DC level.
* Copy n has both pump switches on (the detector's reset pulse), copy f has them off,
* and copies u and d hold vctl with a source to read the up and down currents.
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
* KLU breaks .noise, so the deck runs on Sparse 1.3.
op
print i(vup) i(vdn)
ac lin 1 10meg 10meg
let cvctl = imag(1/v(vctl_f))/(2*pi*1e7)
print cvctl
noise v(vctl_n) Ivn dec 3 10k 100g
setplot previous
wrdata noise_vctl_on.dat inoise_spectrum
noise v(vctl_f) Ivf dec 3 10k 100g
setplot previous
wrdata noise_vctl_off.dat inoise_spectrum
echo PTAP_END
.endc
.end
