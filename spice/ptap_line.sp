* ptap_line

.subckt ptap_line tap0_p tap0_n vp load conv_en b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 b2_0 b2_1 b2_2 b2_3 b2_4 b2_5 b3_0 b3_1 b3_2 b3_3 b3_4 b3_5 b4_0 b4_1 b4_2 b4_3 b4_4 b4_5 b5_0 b5_1 b5_2 b5_3 b5_4 b5_5 b6_0 b6_1 b6_2 b6_3 b6_4 b6_5 b7_0 b7_1 b7_2 b7_3 b7_4 b7_5 b8_0 b8_1 b8_2 b8_3 b8_4 b8_5 b9_0 b9_1 b9_2 b9_3 b9_4 b9_5 b10_0 b10_1 b10_2 b10_3 b10_4 b10_5 tap1_p tap2_p tap3_p tap4_p tap5_p tap6_p tap7_p tap8_p tap9_p tap10_p epulse1 epulse2 epulse3 epulse4 epulse5 epulse6 epulse7 epulse8 epulse9 epulse10 vdd vss

* STAGES
Xstage1 tap0_p tap0_n tap1_p tap1_n vp trim1 load b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 q1_0 q1_1 q1_2 q1_3 q1_4 q1_5 vdd vss ptap_stage
Xstage2 tap1_p tap1_n tap2_p tap2_n vp trim2 load b2_0 b2_1 b2_2 b2_3 b2_4 b2_5 q2_0 q2_1 q2_2 q2_3 q2_4 q2_5 vdd vss ptap_stage
Xstage3 tap2_p tap2_n tap3_p tap3_n vp trim3 load b3_0 b3_1 b3_2 b3_3 b3_4 b3_5 q3_0 q3_1 q3_2 q3_3 q3_4 q3_5 vdd vss ptap_stage
Xstage4 tap3_p tap3_n tap4_p tap4_n vp trim4 load b4_0 b4_1 b4_2 b4_3 b4_4 b4_5 q4_0 q4_1 q4_2 q4_3 q4_4 q4_5 vdd vss ptap_stage
Xstage5 tap4_p tap4_n tap5_p tap5_n vp trim5 load b5_0 b5_1 b5_2 b5_3 b5_4 b5_5 q5_0 q5_1 q5_2 q5_3 q5_4 q5_5 vdd vss ptap_stage
Xstage6 tap5_p tap5_n tap6_p tap6_n vp trim6 load b6_0 b6_1 b6_2 b6_3 b6_4 b6_5 q6_0 q6_1 q6_2 q6_3 q6_4 q6_5 vdd vss ptap_stage
Xstage7 tap6_p tap6_n tap7_p tap7_n vp trim7 load b7_0 b7_1 b7_2 b7_3 b7_4 b7_5 q7_0 q7_1 q7_2 q7_3 q7_4 q7_5 vdd vss ptap_stage
Xstage8 tap7_p tap7_n tap8_p tap8_n vp trim8 load b8_0 b8_1 b8_2 b8_3 b8_4 b8_5 q8_0 q8_1 q8_2 q8_3 q8_4 q8_5 vdd vss ptap_stage
Xstage9 tap8_p tap8_n tap9_p tap9_n vp trim9 load b9_0 b9_1 b9_2 b9_3 b9_4 b9_5 q9_0 q9_1 q9_2 q9_3 q9_4 q9_5 vdd vss ptap_stage
Xstage10 tap9_p tap9_n tap10_p tap10_n vp trim10 load b10_0 b10_1 b10_2 b10_3 b10_4 b10_5 q10_0 q10_1 q10_2 q10_3 q10_4 q10_5 vdd vss ptap_stage

* CONVERTERS
* Converter 1 reads from the last tap10 edge, so the ten pulses tile the period and share every boundary.
Xconvbias vp conv_en tap10_p etrig9 chg ctail ttail vload hold vhold refresh refresh_n vdd vss ptap_convbias
Xconv1 tap10_n tap1_p cpulse10 cpulse1 chg ctail ttail vload hold vhold refresh refresh_n trim1 vdd vss ptap_conv
Xconv2 tap1_n tap2_p cpulse1 cpulse2 chg ctail ttail vload hold vhold refresh refresh_n trim2 vdd vss ptap_conv
Xconv3 tap2_n tap3_p cpulse2 cpulse3 chg ctail ttail vload hold vhold refresh refresh_n trim3 vdd vss ptap_conv
Xconv4 tap3_n tap4_p cpulse3 cpulse4 chg ctail ttail vload hold vhold refresh refresh_n trim4 vdd vss ptap_conv
Xconv5 tap4_n tap5_p cpulse4 cpulse5 chg ctail ttail vload hold vhold refresh refresh_n trim5 vdd vss ptap_conv
Xconv6 tap5_n tap6_p cpulse5 cpulse6 chg ctail ttail vload hold vhold refresh refresh_n trim6 vdd vss ptap_conv
Xconv7 tap6_n tap7_p cpulse6 cpulse7 chg ctail ttail vload hold vhold refresh refresh_n trim7 vdd vss ptap_conv
Xconv8 tap7_n tap8_p cpulse7 cpulse8 chg ctail ttail vload hold vhold refresh refresh_n trim8 vdd vss ptap_conv
Xconv9 tap8_n tap9_p cpulse8 cpulse9 chg ctail ttail vload hold vhold refresh refresh_n trim9 vdd vss ptap_conv
Xconv10 tap9_n tap10_p cpulse9 cpulse10 chg ctail ttail vload hold vhold refresh refresh_n trim10 vdd vss ptap_conv

* EDGE DETECTORS
* Detector k times its pulse with a half-scale copy of stage k+1, and detector 10 with stage
* 10. A copy's switching kicks the diode node that it hangs on. Detectors 1 to 9 fire on the
* edge that starts the stage they copy, so the kick lands at one point of its ramp every
* cycle. Detector 10 fires on tap10, a phase error before or after tap0: on stage 1's node it
* moved stage 1's delay by about 0.07 ps per ps of phase error, a path around the loop filter
* (R37). On stage 10's node the kick comes after stage 10 has switched and moves no delay.
* Detector 9's trigger copy times the converters' refresh; the other nine drive only their wire.
Xedge1 tap1_p tap1_n trim2 q2_0 q2_1 q2_2 q2_3 q2_4 q2_5 epulse1 etrig1 vdd vss ptap_edge
Xedge2 tap2_p tap2_n trim3 q3_0 q3_1 q3_2 q3_3 q3_4 q3_5 epulse2 etrig2 vdd vss ptap_edge
Xedge3 tap3_p tap3_n trim4 q4_0 q4_1 q4_2 q4_3 q4_4 q4_5 epulse3 etrig3 vdd vss ptap_edge
Xedge4 tap4_p tap4_n trim5 q5_0 q5_1 q5_2 q5_3 q5_4 q5_5 epulse4 etrig4 vdd vss ptap_edge
Xedge5 tap5_p tap5_n trim6 q6_0 q6_1 q6_2 q6_3 q6_4 q6_5 epulse5 etrig5 vdd vss ptap_edge
Xedge6 tap6_p tap6_n trim7 q7_0 q7_1 q7_2 q7_3 q7_4 q7_5 epulse6 etrig6 vdd vss ptap_edge
Xedge7 tap7_p tap7_n trim8 q8_0 q8_1 q8_2 q8_3 q8_4 q8_5 epulse7 etrig7 vdd vss ptap_edge
Xedge8 tap8_p tap8_n trim9 q9_0 q9_1 q9_2 q9_3 q9_4 q9_5 epulse8 etrig8 vdd vss ptap_edge
Xedge9 tap9_p tap9_n trim10 q10_0 q10_1 q10_2 q10_3 q10_4 q10_5 epulse9 etrig9 vdd vss ptap_edge
Xedge10 tap10_p tap10_n trim10 q10_0 q10_1 q10_2 q10_3 q10_4 q10_5 epulse10 etrig10 vdd vss ptap_edge

* TAP0 DUMMY DETECTOR
* A detector with its starving device and band switches off puts the same gates on tap0
* as detector 10 puts on tap10, so tap0_p and tap10_p carry 26 gate fins each at the
* phase detector. Its pulse output drives nothing.
Xedge0 tap0_p tap0_n vss vss vss vss vss vss vss dummy_pulse dummy_trig vdd vss ptap_edge

* WIRE LOAD
Cw_tap1_n tap1_n vss {cwire}
Cw_tap2_n tap2_n vss {cwire}
Cw_tap3_n tap3_n vss {cwire}
Cw_tap4_n tap4_n vss {cwire}
Cw_tap5_n tap5_n vss {cwire}
Cw_tap6_n tap6_n vss {cwire}
Cw_tap7_n tap7_n vss {cwire}
Cw_tap8_n tap8_n vss {cwire}
Cw_tap9_n tap9_n vss {cwire}
Cw_tap10_n tap10_n vss {cwire}
Cw_trim1 trim1 vss {cwire}
Cw_trim2 trim2 vss {cwire}
Cw_trim3 trim3 vss {cwire}
Cw_trim4 trim4 vss {cwire}
Cw_trim5 trim5 vss {cwire}
Cw_trim6 trim6 vss {cwire}
Cw_trim7 trim7 vss {cwire}
Cw_trim8 trim8 vss {cwire}
Cw_trim9 trim9 vss {cwire}
Cw_trim10 trim10 vss {cwire}
Cw_cpulse1 cpulse1 vss {cwire}
Cw_cpulse2 cpulse2 vss {cwire}
Cw_cpulse3 cpulse3 vss {cwire}
Cw_cpulse4 cpulse4 vss {cwire}
Cw_cpulse5 cpulse5 vss {cwire}
Cw_cpulse6 cpulse6 vss {cwire}
Cw_cpulse7 cpulse7 vss {cwire}
Cw_cpulse8 cpulse8 vss {cwire}
Cw_cpulse9 cpulse9 vss {cwire}
Cw_cpulse10 cpulse10 vss {cwire}
Cw_q1_0 q1_0 vss {cwire}
Cw_q1_1 q1_1 vss {cwire}
Cw_q1_2 q1_2 vss {cwire}
Cw_q1_3 q1_3 vss {cwire}
Cw_q1_4 q1_4 vss {cwire}
Cw_q1_5 q1_5 vss {cwire}
Cw_q2_0 q2_0 vss {cwire}
Cw_q2_1 q2_1 vss {cwire}
Cw_q2_2 q2_2 vss {cwire}
Cw_q2_3 q2_3 vss {cwire}
Cw_q2_4 q2_4 vss {cwire}
Cw_q2_5 q2_5 vss {cwire}
Cw_q3_0 q3_0 vss {cwire}
Cw_q3_1 q3_1 vss {cwire}
Cw_q3_2 q3_2 vss {cwire}
Cw_q3_3 q3_3 vss {cwire}
Cw_q3_4 q3_4 vss {cwire}
Cw_q3_5 q3_5 vss {cwire}
Cw_q4_0 q4_0 vss {cwire}
Cw_q4_1 q4_1 vss {cwire}
Cw_q4_2 q4_2 vss {cwire}
Cw_q4_3 q4_3 vss {cwire}
Cw_q4_4 q4_4 vss {cwire}
Cw_q4_5 q4_5 vss {cwire}
Cw_q5_0 q5_0 vss {cwire}
Cw_q5_1 q5_1 vss {cwire}
Cw_q5_2 q5_2 vss {cwire}
Cw_q5_3 q5_3 vss {cwire}
Cw_q5_4 q5_4 vss {cwire}
Cw_q5_5 q5_5 vss {cwire}
Cw_q6_0 q6_0 vss {cwire}
Cw_q6_1 q6_1 vss {cwire}
Cw_q6_2 q6_2 vss {cwire}
Cw_q6_3 q6_3 vss {cwire}
Cw_q6_4 q6_4 vss {cwire}
Cw_q6_5 q6_5 vss {cwire}
Cw_q7_0 q7_0 vss {cwire}
Cw_q7_1 q7_1 vss {cwire}
Cw_q7_2 q7_2 vss {cwire}
Cw_q7_3 q7_3 vss {cwire}
Cw_q7_4 q7_4 vss {cwire}
Cw_q7_5 q7_5 vss {cwire}
Cw_q8_0 q8_0 vss {cwire}
Cw_q8_1 q8_1 vss {cwire}
Cw_q8_2 q8_2 vss {cwire}
Cw_q8_3 q8_3 vss {cwire}
Cw_q8_4 q8_4 vss {cwire}
Cw_q8_5 q8_5 vss {cwire}
Cw_q9_0 q9_0 vss {cwire}
Cw_q9_1 q9_1 vss {cwire}
Cw_q9_2 q9_2 vss {cwire}
Cw_q9_3 q9_3 vss {cwire}
Cw_q9_4 q9_4 vss {cwire}
Cw_q9_5 q9_5 vss {cwire}
Cw_q10_0 q10_0 vss {cwire}
Cw_q10_1 q10_1 vss {cwire}
Cw_q10_2 q10_2 vss {cwire}
Cw_q10_3 q10_3 vss {cwire}
Cw_q10_4 q10_4 vss {cwire}
Cw_q10_5 q10_5 vss {cwire}
Cw_chg chg vss {cwire}
Cw_ctail ctail vss {cwire}
Cw_ttail ttail vss {cwire}
Cw_vload vload vss {cwire}
Cw_hold hold vss {cwire}
Cw_vhold vhold vss {cwire}
Cw_refresh refresh vss {cwire}
Cw_refresh_n refresh_n vss {cwire}
Cw_dummy_pulse dummy_pulse vss {cwire}
.ends ptap_line
