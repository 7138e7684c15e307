* ptap line bench, one stage between its driver and its load

.include signoff.inc

.param trim_end = 0          $ 0 converter held at mid-scale, 1 no trim current, 2 twice the held share
.param source_ohms = 500
.param idle_copies = 6       $ converters 5 to 10, drawn as current copies of converter 4

* SUPPLIES AND CONTROLS
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven conv_en 0 0
Vclock sample_clock 0 0
Vibias ibias 0 {0.5*vdd}

* GENERATED STIMULUS
* Reference edges, vctl steps, band codes and the load strobe, with the .tran line.
* The code sources reach the stages through 1 kohm, as from a logic output.
.include line_stage_pattern.inc

Rsource_p source_p tap0_p {source_ohms}
Rsource_n source_n tap0_n {source_ohms}

* BIAS
Xbias vctl vp ibias vmid vfast vlo vhi vdd vss ptap_bias
Cw_vp vp vss {cwire}

* LINE SECTION
* Stage 2 is measured. Stage 1 gives it a real input edge and stage 3 loads it.
Xdriver tap0_p tap0_n tap1_p tap1_n vp trim1 load band0 band1 band2 band3 band4 band5 q1_0 q1_1 q1_2 q1_3 q1_4 q1_5 vdd vss ptap_stage
Xstage tap1_p tap1_n tap2_p tap2_n vp trim2 load stage_band0 stage_band1 stage_band2 stage_band3 stage_band4 stage_band5 q2_0 q2_1 q2_2 q2_3 q2_4 q2_5 vdd vss ptap_stage
Xnext tap2_p tap2_n tap3_p tap3_n vp trim3 load next_band0 next_band1 next_band2 next_band3 next_band4 next_band5 q3_0 q3_1 q3_2 q3_3 q3_4 q3_5 vdd vss ptap_stage

* EDGE DETECTORS
* The detector on a tap takes the code and trim of the stage after it.
Xedge1 tap1_p tap1_n trim2 q2_0 q2_1 q2_2 q2_3 q2_4 q2_5 pulse_edge1 trig_edge1 vdd vss ptap_edge
Xedge2 tap2_p tap2_n trim3 q3_0 q3_1 q3_2 q3_3 q3_4 q3_5 pulse_edge2 trig_edge2 vdd vss ptap_edge

* SAMPLER INPUTS
Xflop1 tap1_p sample_clock flop1_q flop1_qn vdd vss ptap_sample_flop
Xflop2 tap2_p sample_clock flop2_q flop2_qn vdd vss ptap_sample_flop

* CONVERTERS IN HOLD
* All ten share the trim tail, so the seven that sit on no measured tap are kept, with
* static inputs, and feed copies of a stage's diode. The three on the taps still run
* their pulses in hold. The common-mode loop sets the hold bus vhold, and with it the
* held trim sum, as in the line. The refresh input is tied low, so the steering gates
* keep their operating-point value, the held integrators' level.
Xconvbias vp conv_en vss vss chg ctail ttail vload hold vhold refresh refresh_n vdd vss ptap_convbias
Xconv1 tap0_n tap1_p cpulse3 cpulse1 chg ctail ttail vload hold vhold refresh refresh_n trim1 vdd vss ptap_conv
Xconv2 tap1_n tap2_p cpulse1 cpulse2 chg ctail ttail vload hold vhold refresh refresh_n trim2_conv vdd vss ptap_conv
Xconv3 tap2_n tap3_p cpulse2 cpulse3 chg ctail ttail vload hold vhold refresh refresh_n trim3 vdd vss ptap_conv

* IDLE CONVERTERS
* Converters 4 to 10 are identical and static, so one instance stands for all seven. Its
* pins reach the shared nets through 0 V sources, and F sources draw each pin current six
* more times from those nets. Against seven instances, the probe run at tt and -40 C gave
* the same stage delays within 0.002 ps, at three quarters of the CPU time.
Xconv4 vdd vss vdd cpulse4 idle_chg idle_ctail idle_ttail idle_vload idle_hold idle_vhold idle_refresh idle_refresh_n trim4 vdd vss ptap_conv
Xdiode4 trim4 idle_vp vdd vss line_stage_diode
Vidle_chg chg idle_chg 0
Vidle_ctail ctail idle_ctail 0
Vidle_ttail ttail idle_ttail 0
Vidle_vload vload idle_vload 0
Vidle_hold hold idle_hold 0
Vidle_vhold vhold idle_vhold 0
Vidle_refresh refresh idle_refresh 0
Vidle_refresh_n refresh_n idle_refresh_n 0
Vidle_vp vp idle_vp 0
Fidle_chg chg vss Vidle_chg {idle_copies}
Fidle_ctail ctail vss Vidle_ctail {idle_copies}
Fidle_ttail ttail vss Vidle_ttail {idle_copies}
Fidle_vload vload vss Vidle_vload {idle_copies}
Fidle_hold hold vss Vidle_hold {idle_copies}
Fidle_vhold vhold vss Vidle_vhold {idle_copies}
Fidle_refresh refresh vss Vidle_refresh {idle_copies}
Fidle_refresh_n refresh_n vss Vidle_refresh_n {idle_copies}
Fidle_vp vp vss Vidle_vp {idle_copies}

* TRIM OF THE MEASURED STAGE
* For the ends of the trim range the converter's current goes to a diode copy, and a
* bench source puts none or twice that current into the stage, so the forced current
* follows vctl as the held share does.
.if (trim_end == 0)
Vtrim trim2_conv trim2 0
.else
Vtrim trim2_conv trim2_copy 0
Xdiode2 trim2_copy vp vdd vss line_stage_diode
Ftrim vss trim2 Vtrim {2*(trim_end - 1)}
.endif

.subckt line_stage_diode trim vp vdd vss
Nmir_upper mir_mid vp vdd vdd pmos_lvt nfin=4 l=42n    $ as the stage's own mirror
Nmir_lower trim vp mir_mid vdd pmos_lvt nfin=4 l=42n
Ndio_upper trim trim dio_mid vss nmos_lvt nfin=4 l=42n  $ as the stage's own diode
Ndio_lower dio_mid trim vss vss nmos_lvt nfin=4 l=42n
.ends line_stage_diode

* WIRE LOAD
Cw_tap0_p tap0_p vss {cwire}
Cw_tap0_n tap0_n vss {cwire}
Cw_tap1_p tap1_p vss {cwire}
Cw_tap1_n tap1_n vss {cwire}
Cw_tap2_p tap2_p vss {cwire}
Cw_tap2_n tap2_n vss {cwire}
Cw_tap3_p tap3_p vss {cwire}
Cw_tap3_n tap3_n vss {cwire}
Cw_trim1 trim1 vss {cwire}
Cw_trim2 trim2 vss {cwire}
Cw_trim3 trim3 vss {cwire}
Cw_trim2_conv trim2_conv vss {cwire}
Cw_chg chg vss {cwire}
Cw_ctail ctail vss {cwire}
Cw_ttail ttail vss {cwire}
Cw_vload vload vss {cwire}
Cw_hold hold vss {cwire}
Cw_vhold vhold vss {cwire}
Cw_refresh refresh vss {cwire}
Cw_refresh_n refresh_n vss {cwire}
Cw_load load vss {cwire}
Cw_band0 band0 vss {cwire}
Cw_band1 band1 vss {cwire}
Cw_band2 band2 vss {cwire}
Cw_band3 band3 vss {cwire}
Cw_band4 band4 vss {cwire}
Cw_band5 band5 vss {cwire}
Cw_stage_band0 stage_band0 vss {cwire}
Cw_stage_band1 stage_band1 vss {cwire}
Cw_stage_band2 stage_band2 vss {cwire}
Cw_stage_band3 stage_band3 vss {cwire}
Cw_stage_band4 stage_band4 vss {cwire}
Cw_stage_band5 stage_band5 vss {cwire}
Cw_next_band0 next_band0 vss {cwire}
Cw_next_band1 next_band1 vss {cwire}
Cw_next_band2 next_band2 vss {cwire}
Cw_next_band3 next_band3 vss {cwire}
Cw_next_band4 next_band4 vss {cwire}
Cw_next_band5 next_band5 vss {cwire}

.options method=trap klu minbreak=0.1p
.csparam half={vdd/2}

* END OF THE RUN
* Only the last slot's rising delay is read, so the run ends at the first point after
* tap1 falls in that slot, which closes its window. The stop time of the .tran line is the
* slot's scheduled end. A pause leaves the time steps as they were.
.control
stop when time > $&last_fall when v(tap1_p) < $&half
save v(tap1_p) v(tap1_n) v(tap2_p) v(tap2_n) v(vctl) i(Vtrim) v(q2_0) v(q2_1) v(q2_2) v(q2_3) v(q2_4) v(q2_5)
run
wrdata line_stage.dat v(tap1_p) v(tap1_n) v(tap2_p) v(tap2_n) v(vctl) i(Vtrim) v(q2_0) v(q2_1) v(q2_2) v(q2_3) v(q2_4) v(q2_5)
rusage all
echo PTAP_END
.endc

.end
