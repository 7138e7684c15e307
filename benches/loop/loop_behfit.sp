ptap behavioural line fit: line delay at three vctl points
.include signoff.inc
.param a0=100p a1=0 a2=0
.param vc1=0.34 vc2=0.36 vc3=0.35

* SUPPLY AND INPUT
Vdd vdd 0 {vdd}
Vin in 0 PULSE(0 {vdd} 0.2n 20p 20p 0.98n 2n)
V1 vctl1 0 {vc1}
V2 vctl2 0 {vc2}
V3 vctl3 0 {vc3}

* LINES
X1 in a1 a2 a3 a4 a5 a6 a7 a8 a9 out1 vctl1 vdd 0 ptap_behline_tapped a0={a0} a1={a1} a2={a2}
X2 in b1 b2 b3 b4 b5 b6 b7 b8 b9 out2 vctl2 vdd 0 ptap_behline_tapped a0={a0} a1={a1} a2={a2}
X3 in c1 c2 c3 c4 c5 c6 c7 c8 c9 out3 vctl3 vdd 0 ptap_behline_tapped a0={a0} a1={a1} a2={a2}

.tran 2p 6n
.control
set noaskquit
run
wrdata behfit.dat v(in) v(out1) v(out2) v(out3)
echo PTAP_END
.endc
.end
