Converter array around ten line stages

* CASE
.param period=2.02n
.param lead=50p
.param edge=20p
.param hold_cycles=4
.param cycles=30
.param vctl=0.35
.param ramp_start=0.33
.param tap10_load=0.3f
.param release={lead+hold_cycles*period}
.param stop={lead+cycles*period}

.include header.spice
.include cells.spice
.include converters.inc
.include codes.inc
.include steps.inc

* SUPPLIES AND CONTROLS
Vdd vdd 0 {vdd}
Vss vss 0 0
Vload load 0 {vdd}
Vctl vctl 0 {vctl}
Vpump ibias 0 {vctl}
Ven conv_en 0 pwl(0 0 {release} 0 {release+edge} {vdd})
Xbias vctl vp ibias vmid vfast vlo vhi vdd vss ptap_bias

* REFERENCE
Vrefp source_p 0 pulse(0 {vdd} {lead} {edge} {edge} {period/2-edge} {period})
Vrefn source_n 0 pulse({vdd} 0 {lead} {edge} {edge} {period/2-edge} {period})
Rrefp source_p reference_p 500
Rrefn source_n reference_n 500

* LINE
* Stage 0 has no converter. It drives tap0, so stage 1 sees the same edges as the others.
Xstage0 reference_p reference_n tap0_p tap0_n vp trim0 load band0_0 band0_1 band0_2 band0_3 band0_4 band0_5 q0_0 q0_1 q0_2 q0_3 q0_4 q0_5 vdd vss ptap_stage
Xstage1 tap0_p tap0_n tap1_p tap1_n vp trim1 load band1_0 band1_1 band1_2 band1_3 band1_4 band1_5 q1_0 q1_1 q1_2 q1_3 q1_4 q1_5 vdd vss ptap_stage
Xstage2 tap1_p tap1_n tap2_p tap2_n vp trim2 load band2_0 band2_1 band2_2 band2_3 band2_4 band2_5 q2_0 q2_1 q2_2 q2_3 q2_4 q2_5 vdd vss ptap_stage
Xstage3 tap2_p tap2_n tap3_p tap3_n vp trim3 load band3_0 band3_1 band3_2 band3_3 band3_4 band3_5 q3_0 q3_1 q3_2 q3_3 q3_4 q3_5 vdd vss ptap_stage
Xstage4 tap3_p tap3_n tap4_p tap4_n vp trim4 load band4_0 band4_1 band4_2 band4_3 band4_4 band4_5 q4_0 q4_1 q4_2 q4_3 q4_4 q4_5 vdd vss ptap_stage
Xstage5 tap4_p tap4_n tap5_p tap5_n vp trim5 load band5_0 band5_1 band5_2 band5_3 band5_4 band5_5 q5_0 q5_1 q5_2 q5_3 q5_4 q5_5 vdd vss ptap_stage
Xstage6 tap5_p tap5_n tap6_p tap6_n vp trim6 load band6_0 band6_1 band6_2 band6_3 band6_4 band6_5 q6_0 q6_1 q6_2 q6_3 q6_4 q6_5 vdd vss ptap_stage
Xstage7 tap6_p tap6_n tap7_p tap7_n vp trim7 load band7_0 band7_1 band7_2 band7_3 band7_4 band7_5 q7_0 q7_1 q7_2 q7_3 q7_4 q7_5 vdd vss ptap_stage
Xstage8 tap7_p tap7_n tap8_p tap8_n vp trim8 load band8_0 band8_1 band8_2 band8_3 band8_4 band8_5 q8_0 q8_1 q8_2 q8_3 q8_4 q8_5 vdd vss ptap_stage
Xstage9 tap8_p tap8_n tap9_p tap9_n vp trim9 load band9_0 band9_1 band9_2 band9_3 band9_4 band9_5 q9_0 q9_1 q9_2 q9_3 q9_4 q9_5 vdd vss ptap_stage
Xstage10 tap9_p tap9_n tap10_p tap10_n vp trim10 load band10_0 band10_1 band10_2 band10_3 band10_4 band10_5 q10_0 q10_1 q10_2 q10_3 q10_4 q10_5 vdd vss ptap_stage
Cend_p tap10_p vss {tap10_load}         $ next-stage input that tap10 would drive
Cend_n tap10_n vss {tap10_load}

* REFRESH TRIGGER
* Edge detector 9, with its half-scale replica of stage 10, times the refresh as in ptap_line.
Xedge9 tap9_p tap9_n trim10 q10_0 q10_1 q10_2 q10_3 q10_4 q10_5 epulse9 etrig9 vdd vss ptap_edge
Cpulse9 epulse9 vss 0.2f                $ a combiner input

* CONVERTERS
* The zero-volt sources read each trim current. ptap_conv_1 to ptap_conv_10 are the
* case's copies of ptap_conv, with or without threshold offsets.
Xconvbias vp conv_en tap10_p etrig9 chg ctail ttail vload hold vhold refresh refresh_n vdd vss ptap_convbias
Xconv1 tap10_n tap1_p pulse10 pulse1 chg ctail ttail vload hold vhold refresh refresh_n trim_conv1 vdd vss ptap_conv_1
Xconv2 tap1_n tap2_p pulse1 pulse2 chg ctail ttail vload hold vhold refresh refresh_n trim_conv2 vdd vss ptap_conv_2
Xconv3 tap2_n tap3_p pulse2 pulse3 chg ctail ttail vload hold vhold refresh refresh_n trim_conv3 vdd vss ptap_conv_3
Xconv4 tap3_n tap4_p pulse3 pulse4 chg ctail ttail vload hold vhold refresh refresh_n trim_conv4 vdd vss ptap_conv_4
Xconv5 tap4_n tap5_p pulse4 pulse5 chg ctail ttail vload hold vhold refresh refresh_n trim_conv5 vdd vss ptap_conv_5
Xconv6 tap5_n tap6_p pulse5 pulse6 chg ctail ttail vload hold vhold refresh refresh_n trim_conv6 vdd vss ptap_conv_6
Xconv7 tap6_n tap7_p pulse6 pulse7 chg ctail ttail vload hold vhold refresh refresh_n trim_conv7 vdd vss ptap_conv_7
Xconv8 tap7_n tap8_p pulse7 pulse8 chg ctail ttail vload hold vhold refresh refresh_n trim_conv8 vdd vss ptap_conv_8
Xconv9 tap8_n tap9_p pulse8 pulse9 chg ctail ttail vload hold vhold refresh refresh_n trim_conv9 vdd vss ptap_conv_9
Xconv10 tap9_n tap10_p pulse9 pulse10 chg ctail ttail vload hold vhold refresh refresh_n trim_conv10 vdd vss ptap_conv_10
Vtrim1 trim_conv1 trim1 0
Vtrim2 trim_conv2 trim2 0
Vtrim3 trim_conv3 trim3 0
Vtrim4 trim_conv4 trim4 0
Vtrim5 trim_conv5 trim5 0
Vtrim6 trim_conv6 trim6 0
Vtrim7 trim_conv7 trim7 0
Vtrim8 trim_conv8 trim8 0
Vtrim9 trim_conv9 trim9 0
Vtrim10 trim_conv10 trim10 0

* INITIAL STATE
* The sampling capacitors start near their held value. Converter 1's starts at zero,
* because pulse 10 resets it before its first pulse.
.ic v(xconv1.ramp)=0 v(xconv2.ramp)={ramp_start} v(xconv3.ramp)={ramp_start} v(xconv4.ramp)={ramp_start}
.ic v(xconv5.ramp)={ramp_start} v(xconv6.ramp)={ramp_start} v(xconv7.ramp)={ramp_start}
.ic v(xconv8.ramp)={ramp_start} v(xconv9.ramp)={ramp_start} v(xconv10.ramp)={ramp_start}

* A source corner that falls between two 1 ps steps can stop the run with a time
* step too small, so breakpoints closer than 0.1 ps are merged.
.options method=trap minbreak=0.1p

* Shunts where a corner's operating point needs them
.include start.inc
.tran 1p {stop} 0 1p
.control
save v(tap0_p) v(tap1_p) v(tap2_p) v(tap3_p) v(tap4_p) v(tap5_p) v(tap6_p) v(tap7_p) v(tap8_p) v(tap9_p) v(tap10_p)
+ i(vtrim1) i(vtrim2) i(vtrim3) i(vtrim4) i(vtrim5) i(vtrim6) i(vtrim7) i(vtrim8) i(vtrim9) i(vtrim10)
+ v(xconv1.integ) v(xconv2.integ) v(xconv3.integ) v(xconv4.integ) v(xconv5.integ)
+ v(xconv6.integ) v(xconv7.integ) v(xconv8.integ) v(xconv9.integ) v(xconv10.integ)
+ v(xconv1.ramp) v(xconv2.ramp) v(xconv3.ramp) v(xconv4.ramp) v(xconv5.ramp)
+ v(xconv6.ramp) v(xconv7.ramp) v(xconv8.ramp) v(xconv9.ramp) v(xconv10.ramp)
+ v(xconv1.steer) v(xconv2.steer) v(xconv3.steer) v(xconv4.steer) v(xconv5.steer)
+ v(xconv6.steer) v(xconv7.steer) v(xconv8.steer) v(xconv9.steer) v(xconv10.steer)
+ v(ttail) v(vload) v(refresh) v(vhold)
run
wrdata waves.txt v(tap0_p) v(tap1_p) v(tap2_p) v(tap3_p) v(tap4_p) v(tap5_p) v(tap6_p) v(tap7_p) v(tap8_p) v(tap9_p) v(tap10_p)
+ i(vtrim1) i(vtrim2) i(vtrim3) i(vtrim4) i(vtrim5) i(vtrim6) i(vtrim7) i(vtrim8) i(vtrim9) i(vtrim10)
+ v(xconv1.integ) v(xconv2.integ) v(xconv3.integ) v(xconv4.integ) v(xconv5.integ)
+ v(xconv6.integ) v(xconv7.integ) v(xconv8.integ) v(xconv9.integ) v(xconv10.integ)
+ v(xconv1.ramp) v(xconv2.ramp) v(xconv3.ramp) v(xconv4.ramp) v(xconv5.ramp)
+ v(xconv6.ramp) v(xconv7.ramp) v(xconv8.ramp) v(xconv9.ramp) v(xconv10.ramp)
+ v(xconv1.steer) v(xconv2.steer) v(xconv3.steer) v(xconv4.steer) v(xconv5.steer)
+ v(xconv6.steer) v(xconv7.steer) v(xconv8.steer) v(xconv9.steer) v(xconv10.steer)
+ v(ttail) v(vload) v(refresh) v(vhold)
echo PTAP_END
.endc
.end
