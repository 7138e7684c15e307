* Poplar-Tap held deck, line with converters in hold, edge detectors, combiner and output buffer

* SET BY benches/held/held.py
.param period=2n
.param first_edge=0.5n
.param vctl_start=0.35
.param stop_at=10.5n
.param max_step=2p
.param vhold_start=0.306
.param bit0=0 bit1=1 bit2=1 bit3=0 bit4=0 bit5=0

* netlist.spice includes the corner header, the cell netlist and the line's copies,
* whose top names end in _drawn (zero offsets on the nominal line).
.include netlist.spice

* SUPPLIES AND CONTROLS
Vdd vdd 0 {vdd}
Vddload vddload 0 {vdd}
Vload load_source 0 {vdd}
Rload load_source load 1k
Ven en_source 0 0                       $ converters held throughout
Ren en_source conv_en 1k
Vb0 band_source0 0 {bit0*vdd}
Vb1 band_source1 0 {bit1*vdd}
Vb2 band_source2 0 {bit2*vdd}
Vb3 band_source3 0 {bit3*vdd}
Vb4 band_source4 0 {bit4*vdd}
Vb5 band_source5 0 {bit5*vdd}
Rb0 band_source0 band0 1k
Rb1 band_source1 band1 1k
Rb2 band_source2 band2 1k
Rb3 band_source3 band3 1k
Rb4 band_source4 band4 1k
Rb5 band_source5 band5 1k

* VCTL
* Rctl and Cctl stand in for the loop filter's impedance at the bias input.
Vctl vctl_source 0 {vctl_start}
Rctl vctl_source vctl 100
Cctl vctl 0 {1.3p*cscale}

* REFERENCE
Vref ref_source 0 pulse(0 {vdd} {first_edge} 30p 30p {period/2-30p} {period})
Rref ref_source ref_in 500
Cref ref_in 0 2f

* IP
Xrefbuf ref_in tap0_p tap0_n vdd 0 ptap_refbuf_drawn
Xbias vctl vp ibias vmid vfast vlo vhi vdd 0 ptap_bias_drawn
Xline tap0_p tap0_n vp load conv_en
+ band0 band1 band2 band3 band4 band5 band0 band1 band2 band3 band4 band5
+ band0 band1 band2 band3 band4 band5 band0 band1 band2 band3 band4 band5
+ band0 band1 band2 band3 band4 band5 band0 band1 band2 band3 band4 band5
+ band0 band1 band2 band3 band4 band5 band0 band1 band2 band3 band4 band5
+ band0 band1 band2 band3 band4 band5 band0 band1 band2 band3 band4 band5
+ tap1_p tap2_p tap3_p tap4_p tap5_p tap6_p tap7_p tap8_p tap9_p tap10_p
+ epulse1 epulse2 epulse3 epulse4 epulse5 epulse6 epulse7 epulse8 epulse9 epulse10 vdd 0 ptap_line_drawn
Xcomb epulse1 epulse2 epulse3 epulse4 epulse5 epulse6 epulse7 epulse8 epulse9 epulse10 comb vdd 0 ptap_comb_drawn
Xoutbuf comb clk_out vdd 0 ptap_outbuf_drawn
Xclock_load 0 vddload clk_out clock_load_out BUFx12f_ASAP7_75t_R
Cclock_load clk_out 0 20f

* WIRE LOAD
* as ptap_top, which this deck replaces
Cw_tap0_p tap0_p 0 {cwire}
Cw_tap0_n tap0_n 0 {cwire}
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
Cw_ibias ibias 0 {cwire}
Cw_comb comb 0 {cwire}

* START
* The band plates give no operating point, so the run starts from initial conditions.
* The code latches have no reset, and the converters start held at mid-scale.
.ic v(xline.q1_0)={bit0*vdd} v(xline.q1_1)={bit1*vdd} v(xline.q1_2)={bit2*vdd} v(xline.q1_3)={bit3*vdd} v(xline.q1_4)={bit4*vdd} v(xline.q1_5)={bit5*vdd}
.ic v(xline.q2_0)={bit0*vdd} v(xline.q2_1)={bit1*vdd} v(xline.q2_2)={bit2*vdd} v(xline.q2_3)={bit3*vdd} v(xline.q2_4)={bit4*vdd} v(xline.q2_5)={bit5*vdd}
.ic v(xline.q3_0)={bit0*vdd} v(xline.q3_1)={bit1*vdd} v(xline.q3_2)={bit2*vdd} v(xline.q3_3)={bit3*vdd} v(xline.q3_4)={bit4*vdd} v(xline.q3_5)={bit5*vdd}
.ic v(xline.q4_0)={bit0*vdd} v(xline.q4_1)={bit1*vdd} v(xline.q4_2)={bit2*vdd} v(xline.q4_3)={bit3*vdd} v(xline.q4_4)={bit4*vdd} v(xline.q4_5)={bit5*vdd}
.ic v(xline.q5_0)={bit0*vdd} v(xline.q5_1)={bit1*vdd} v(xline.q5_2)={bit2*vdd} v(xline.q5_3)={bit3*vdd} v(xline.q5_4)={bit4*vdd} v(xline.q5_5)={bit5*vdd}
.ic v(xline.q6_0)={bit0*vdd} v(xline.q6_1)={bit1*vdd} v(xline.q6_2)={bit2*vdd} v(xline.q6_3)={bit3*vdd} v(xline.q6_4)={bit4*vdd} v(xline.q6_5)={bit5*vdd}
.ic v(xline.q7_0)={bit0*vdd} v(xline.q7_1)={bit1*vdd} v(xline.q7_2)={bit2*vdd} v(xline.q7_3)={bit3*vdd} v(xline.q7_4)={bit4*vdd} v(xline.q7_5)={bit5*vdd}
.ic v(xline.q8_0)={bit0*vdd} v(xline.q8_1)={bit1*vdd} v(xline.q8_2)={bit2*vdd} v(xline.q8_3)={bit3*vdd} v(xline.q8_4)={bit4*vdd} v(xline.q8_5)={bit5*vdd}
.ic v(xline.q9_0)={bit0*vdd} v(xline.q9_1)={bit1*vdd} v(xline.q9_2)={bit2*vdd} v(xline.q9_3)={bit3*vdd} v(xline.q9_4)={bit4*vdd} v(xline.q9_5)={bit5*vdd}
.ic v(xline.q10_0)={bit0*vdd} v(xline.q10_1)={bit1*vdd} v(xline.q10_2)={bit2*vdd} v(xline.q10_3)={bit3*vdd} v(xline.q10_4)={bit4*vdd} v(xline.q10_5)={bit5*vdd}
.ic v(vctl)={vctl_start} v(xline.vhold)={vhold_start} v(xline.hold)={vdd}
.ic v(xline.xconv1.integ)={vhold_start} v(xline.xconv1.steer)={vhold_start}
.ic v(xline.xconv2.integ)={vhold_start} v(xline.xconv2.steer)={vhold_start}
.ic v(xline.xconv3.integ)={vhold_start} v(xline.xconv3.steer)={vhold_start}
.ic v(xline.xconv4.integ)={vhold_start} v(xline.xconv4.steer)={vhold_start}
.ic v(xline.xconv5.integ)={vhold_start} v(xline.xconv5.steer)={vhold_start}
.ic v(xline.xconv6.integ)={vhold_start} v(xline.xconv6.steer)={vhold_start}
.ic v(xline.xconv7.integ)={vhold_start} v(xline.xconv7.steer)={vhold_start}
.ic v(xline.xconv8.integ)={vhold_start} v(xline.xconv8.steer)={vhold_start}
.ic v(xline.xconv9.integ)={vhold_start} v(xline.xconv9.steer)={vhold_start}
.ic v(xline.xconv10.integ)={vhold_start} v(xline.xconv10.steer)={vhold_start}

.options method=trap klu
.tran 2p {stop_at} 0 {max_step} uic

.control
set noaskquit
save v(tap0_p) v(tap1_p) v(tap2_p) v(tap3_p) v(tap4_p) v(tap5_p) v(tap6_p) v(tap7_p) v(tap8_p) v(tap9_p) v(tap10_p) v(xline.tap1_n) v(xline.tap2_n) v(xline.tap3_n) v(xline.tap4_n) v(xline.tap5_n) v(xline.tap6_n) v(xline.tap7_n) v(xline.tap8_n) v(xline.tap9_n) v(xline.tap10_n) v(xline.cpulse1) v(xline.cpulse2) v(xline.cpulse3) v(xline.cpulse4) v(xline.cpulse5) v(xline.cpulse6) v(xline.cpulse7) v(xline.cpulse8) v(xline.cpulse9) v(xline.cpulse10) v(xline.xconv1.pulse_n) v(xline.xconv2.pulse_n) v(xline.xconv3.pulse_n) v(xline.xconv4.pulse_n) v(xline.xconv5.pulse_n) v(xline.xconv6.pulse_n) v(xline.xconv7.pulse_n) v(xline.xconv8.pulse_n) v(xline.xconv9.pulse_n) v(xline.xconv10.pulse_n) v(xline.xconv1.ramp) v(xline.xconv2.ramp) v(xline.xconv3.ramp) v(xline.xconv4.ramp) v(xline.xconv5.ramp) v(xline.xconv6.ramp) v(xline.xconv7.ramp) v(xline.xconv8.ramp) v(xline.xconv9.ramp) v(xline.xconv10.ramp) v(xline.xconv1.integ) v(xline.xconv2.integ) v(xline.xconv3.integ) v(xline.xconv4.integ) v(xline.xconv5.integ) v(xline.xconv6.integ) v(xline.xconv7.integ) v(xline.xconv8.integ) v(xline.xconv9.integ) v(xline.xconv10.integ) v(xline.chg) v(xline.ctail) v(vctl)
run
wrdata waves.txt v(tap0_p) v(tap1_p) v(tap2_p) v(tap3_p) v(tap4_p) v(tap5_p) v(tap6_p) v(tap7_p) v(tap8_p) v(tap9_p) v(tap10_p) v(xline.tap1_n) v(xline.tap2_n) v(xline.tap3_n) v(xline.tap4_n) v(xline.tap5_n) v(xline.tap6_n) v(xline.tap7_n) v(xline.tap8_n) v(xline.tap9_n) v(xline.tap10_n) v(xline.cpulse1) v(xline.cpulse2) v(xline.cpulse3) v(xline.cpulse4) v(xline.cpulse5) v(xline.cpulse6) v(xline.cpulse7) v(xline.cpulse8) v(xline.cpulse9) v(xline.cpulse10) v(xline.xconv1.pulse_n) v(xline.xconv2.pulse_n) v(xline.xconv3.pulse_n) v(xline.xconv4.pulse_n) v(xline.xconv5.pulse_n) v(xline.xconv6.pulse_n) v(xline.xconv7.pulse_n) v(xline.xconv8.pulse_n) v(xline.xconv9.pulse_n) v(xline.xconv10.pulse_n) v(xline.xconv1.ramp) v(xline.xconv2.ramp) v(xline.xconv3.ramp) v(xline.xconv4.ramp) v(xline.xconv5.ramp) v(xline.xconv6.ramp) v(xline.xconv7.ramp) v(xline.xconv8.ramp) v(xline.xconv9.ramp) v(xline.xconv10.ramp) v(xline.xconv1.integ) v(xline.xconv2.integ) v(xline.xconv3.integ) v(xline.xconv4.integ) v(xline.xconv5.integ) v(xline.xconv6.integ) v(xline.xconv7.integ) v(xline.xconv8.integ) v(xline.xconv9.integ) v(xline.xconv10.integ) v(xline.chg) v(xline.ctail) v(vctl)
echo PTAP_END
.endc
.end
