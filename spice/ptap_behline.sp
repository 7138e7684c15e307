* ptap_behline

* Behavioural delay line for the settling run only, never part of the IP. Each
* stage ramps one of two capacitors while its input is high (or low) at a slope
* set by a polynomial in vctl, and a latch takes the output across when a ramp
* passes half scale, so both edges see the same delay, as in ptap_stage.
.subckt ptap_behline_stage in out vctl a0=200p a1=-1n a2=0 a3=0
* Smooth switching and a 10 ps latch, so the time-step control resolves every crossing.
.param half=0.35 soft=0.02 gate=1e-4
.func on(x) {0.5*(1+tanh(x/soft))}
.func delay(v) {max(20e-12, a0 + a1*(v-0.35) + a2*(v-0.35)^2 + a3*(v-0.35)^3)}
Crp rp 0 1f
Crn rn 0 1f
Rrp rp 0 1g                                   $ gives the ramps an operating point
Rrn rn 0 1g
Brp 0 rp i = on(v(in)-half)*1e-15*half/delay(v(vctl)) - (1-on(v(in)-half))*v(rp)*gate
Brn 0 rn i = on(half-v(in))*1e-15*half/delay(v(vctl)) - (1-on(half-v(in)))*v(rn)*gate
Clat lat 0 1f
Blat 0 lat i = (on(v(rp)-half)*(2*half - v(lat)) - on(v(rn)-half)*v(lat))*gate
Rout lat out 1k
Cout out 0 10f
.ends ptap_behline_stage

.subckt ptap_behline in out vctl a0=200p a1=-1n a2=0 a3=0
X1 in t1 vctl ptap_behline_stage a0={a0} a1={a1} a2={a2} a3={a3}
X2 t1 t2 vctl ptap_behline_stage a0={a0} a1={a1} a2={a2} a3={a3}
X3 t2 t3 vctl ptap_behline_stage a0={a0} a1={a1} a2={a2} a3={a3}
X4 t3 t4 vctl ptap_behline_stage a0={a0} a1={a1} a2={a2} a3={a3}
X5 t4 t5 vctl ptap_behline_stage a0={a0} a1={a1} a2={a2} a3={a3}
X6 t5 t6 vctl ptap_behline_stage a0={a0} a1={a1} a2={a2} a3={a3}
X7 t6 t7 vctl ptap_behline_stage a0={a0} a1={a1} a2={a2} a3={a3}
X8 t7 t8 vctl ptap_behline_stage a0={a0} a1={a1} a2={a2} a3={a3}
X9 t8 t9 vctl ptap_behline_stage a0={a0} a1={a1} a2={a2} a3={a3}
X10 t9 out vctl ptap_behline_stage a0={a0} a1={a1} a2={a2} a3={a3}
.ends ptap_behline

* Behavioural line with its ten taps. Every tap leaves through two inverters of the
* stage's output size, so the samplers see real CMOS edges and load every stage alike.
.subckt ptap_behline_tapped in tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 vctl vdd vss a0=200p a1=-1n a2=0 a3=0
X1 in t1 vctl ptap_behline_stage a0={a0} a1={a1} a2={a2} a3={a3}
X2 t1 t2 vctl ptap_behline_stage a0={a0} a1={a1} a2={a2} a3={a3}
X3 t2 t3 vctl ptap_behline_stage a0={a0} a1={a1} a2={a2} a3={a3}
X4 t3 t4 vctl ptap_behline_stage a0={a0} a1={a1} a2={a2} a3={a3}
X5 t4 t5 vctl ptap_behline_stage a0={a0} a1={a1} a2={a2} a3={a3}
X6 t5 t6 vctl ptap_behline_stage a0={a0} a1={a1} a2={a2} a3={a3}
X7 t6 t7 vctl ptap_behline_stage a0={a0} a1={a1} a2={a2} a3={a3}
X8 t7 t8 vctl ptap_behline_stage a0={a0} a1={a1} a2={a2} a3={a3}
X9 t8 t9 vctl ptap_behline_stage a0={a0} a1={a1} a2={a2} a3={a3}
X10 t9 t10 vctl ptap_behline_stage a0={a0} a1={a1} a2={a2} a3={a3}
X11 t1 tap1 vdd vss ptap_behline_tap
X12 t2 tap2 vdd vss ptap_behline_tap
X13 t3 tap3 vdd vss ptap_behline_tap
X14 t4 tap4 vdd vss ptap_behline_tap
X15 t5 tap5 vdd vss ptap_behline_tap
X16 t6 tap6 vdd vss ptap_behline_tap
X17 t7 tap7 vdd vss ptap_behline_tap
X18 t8 tap8 vdd vss ptap_behline_tap
X19 t9 tap9 vdd vss ptap_behline_tap
X20 t10 tap10 vdd vss ptap_behline_tap
.ends ptap_behline_tapped

.subckt ptap_behline_tap in out vdd vss
Np1 mid in vdd vdd pmos_lvt nfin=2
Nn1 mid in vss vss nmos_lvt nfin=2
Np2 out mid vdd vdd pmos_lvt nfin=2
Nn2 out mid vss vss nmos_lvt nfin=2
.ends ptap_behline_tap
