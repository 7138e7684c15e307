* balance: charge that ptap_sample returns to a held vctl

.include balance_models.inc
.param vcontrol=0.35 vhigh=0.43 vlow=0.27
.param period=2n edge=20p cycles=30 step=2p source_ohms=500

Vdd vdd 0 {vdd}
Vctl vctl 0 {vcontrol}
Vhi vhi 0 {vhigh}
Vlo vlo 0 {vlow}

* TAPS
* Every tap is a square wave behind the source resistance, tap k a tenth of a period
* after tap k-1 and tap10 on tap0.
Vtap0 tap0_source 0 PULSE(0 {vdd} {period/4} {edge} {edge} {period/2-edge} {period})
Vtap1 tap1_source 0 PULSE(0 {vdd} {period/4+period/10} {edge} {edge} {period/2-edge} {period})
Vtap2 tap2_source 0 PULSE(0 {vdd} {period/4+2*period/10} {edge} {edge} {period/2-edge} {period})
Vtap3 tap3_source 0 PULSE(0 {vdd} {period/4+3*period/10} {edge} {edge} {period/2-edge} {period})
Vtap4 tap4_source 0 PULSE(0 {vdd} {period/4+4*period/10} {edge} {edge} {period/2-edge} {period})
Vtap5 tap5_source 0 PULSE(0 {vdd} {period/4+5*period/10} {edge} {edge} {period/2-edge} {period})
Vtap6 tap6_source 0 PULSE(0 {vdd} {period/4+6*period/10} {edge} {edge} {period/2-edge} {period})
Vtap7 tap7_source 0 PULSE(0 {vdd} {period/4+7*period/10} {edge} {edge} {period/2-edge} {period})
Vtap8 tap8_source 0 PULSE(0 {vdd} {period/4+8*period/10} {edge} {edge} {period/2-edge} {period})
Vtap9 tap9_source 0 PULSE(0 {vdd} {period/4+9*period/10} {edge} {edge} {period/2-edge} {period})
Vtap10 tap10_source 0 PULSE(0 {vdd} {period/4} {edge} {edge} {period/2-edge} {period})
Rtap0 tap0_source tap0 {source_ohms}
Rtap1 tap1_source tap1 {source_ohms}
Rtap2 tap2_source tap2 {source_ohms}
Rtap3 tap3_source tap3 {source_ohms}
Rtap4 tap4_source tap4 {source_ohms}
Rtap5 tap5_source tap5 {source_ohms}
Rtap6 tap6_source tap6 {source_ohms}
Rtap7 tap7_source tap7 {source_ohms}
Rtap8 tap8_source tap8 {source_ohms}
Rtap9 tap9_source tap9 {source_ohms}
Rtap10 tap10_source tap10 {source_ohms}

* SAMPLER
Xsample tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 vctl vhi vlo
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 early late vc_hi vc_lo vdd 0 ptap_sample
Cq1 q1 0 1f
Cq2 q2 0 1f
Cq3 q3 0 1f
Cq4 q4 0 1f
Cq5 q5 0 1f
Cq6 q6 0 1f
Cq7 q7 0 1f
Cq8 q8 0 1f
Cq9 q9 0 1f
Cq10 q10 0 1f
Cearly early 0 1f
Clate late 0 1f
Cvc_hi vc_hi 0 1f
Cvc_lo vc_lo 0 1f

* The decks of the whole IP start with uic, so this one does too. balance_start.inc
* holds any initial conditions of the block.
.include balance_start.inc
.options method=trap
.tran {step} {cycles*period+period/4} uic

.control
run
wrdata balance_kick.dat i(vctl) v(vc_hi) v(vc_lo)
echo PTAP_END
.endc
.end
