* ptap line bench, the whole line at one code

.include signoff.inc

.param source_ohms = 500

* SUPPLIES AND CONTROLS
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven conv_en 0 0
Vibias ibias 0 {0.5*vdd}

* GENERATED STIMULUS
* Reference edges, vctl, the ten stage codes and the load level, with the .tran line.
.include line_whole_pattern.inc

Rsource ref_source ref_in {source_ohms}

* REFERENCE, LINE AND BIAS
Xrefbuf ref_in tap0_p tap0_n vdd vss ptap_refbuf
Xline tap0_p tap0_n vp load conv_en b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 b2_0 b2_1 b2_2 b2_3 b2_4 b2_5 b3_0 b3_1 b3_2 b3_3 b3_4 b3_5 b4_0 b4_1 b4_2 b4_3 b4_4 b4_5 b5_0 b5_1 b5_2 b5_3 b5_4 b5_5 b6_0 b6_1 b6_2 b6_3 b6_4 b6_5 b7_0 b7_1 b7_2 b7_3 b7_4 b7_5 b8_0 b8_1 b8_2 b8_3 b8_4 b8_5 b9_0 b9_1 b9_2 b9_3 b9_4 b9_5 b10_0 b10_1 b10_2 b10_3 b10_4 b10_5 tap1_p tap2_p tap3_p tap4_p tap5_p tap6_p tap7_p tap8_p tap9_p tap10_p epulse1 epulse2 epulse3 epulse4 epulse5 epulse6 epulse7 epulse8 epulse9 epulse10 vdd vss ptap_line
Xbias vctl vp ibias vmid vfast vlo vhi vdd vss ptap_bias

* OUTPUT
Xcomb epulse1 epulse2 epulse3 epulse4 epulse5 epulse6 epulse7 epulse8 epulse9 epulse10 comb vdd vss ptap_comb
Xoutbuf comb clk_out vdd vss ptap_outbuf
Cload clk_out vss 20f                         $ a BUFx12f input and the route

* SAMPLERS
Xsample tap0_p tap1_p tap2_p tap3_p tap4_p tap5_p tap6_p tap7_p tap8_p tap9_p tap10_p vctl vhi vlo q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 early late vc_hi vc_lo vdd vss ptap_sample

* WIRE LOAD
Cw_tap0_p tap0_p vss {cwire}
Cw_tap1_p tap1_p vss {cwire}
Cw_tap2_p tap2_p vss {cwire}
Cw_tap3_p tap3_p vss {cwire}
Cw_tap4_p tap4_p vss {cwire}
Cw_tap5_p tap5_p vss {cwire}
Cw_tap6_p tap6_p vss {cwire}
Cw_tap7_p tap7_p vss {cwire}
Cw_tap8_p tap8_p vss {cwire}
Cw_tap9_p tap9_p vss {cwire}
Cw_tap10_p tap10_p vss {cwire}
Cw_tap0_n tap0_n vss {cwire}
Cw_epulse1 epulse1 vss {cwire}
Cw_epulse2 epulse2 vss {cwire}
Cw_epulse3 epulse3 vss {cwire}
Cw_epulse4 epulse4 vss {cwire}
Cw_epulse5 epulse5 vss {cwire}
Cw_epulse6 epulse6 vss {cwire}
Cw_epulse7 epulse7 vss {cwire}
Cw_epulse8 epulse8 vss {cwire}
Cw_epulse9 epulse9 vss {cwire}
Cw_epulse10 epulse10 vss {cwire}
Cw_vp vp vss {cwire}
Cw_vmid vmid vss {cwire}
Cw_vfast vfast vss {cwire}
Cw_vlo vlo vss {cwire}
Cw_vhi vhi vss {cwire}
Cw_comb comb vss {cwire}
Cw_load load vss {cwire}

.options method=trap klu minbreak=0.1p

.control
save v(tap0_p) v(tap1_p) v(tap2_p) v(tap3_p) v(tap4_p) v(tap5_p) v(tap6_p) v(tap7_p) v(tap8_p) v(tap9_p) v(tap10_p) v(clk_out)
run
wrdata line_whole.dat v(tap0_p) v(tap1_p) v(tap2_p) v(tap3_p) v(tap4_p) v(tap5_p) v(tap6_p) v(tap7_p) v(tap8_p) v(tap9_p) v(tap10_p) v(clk_out)
rusage all
echo PTAP_END
.endc

.end
