* Poplar-Tap mismatch bench, line with converters, edge detectors, combiner and output buffer

* SET BY benches/mismatch/mismatch.py
.param period=2n
.param first_edge=0.5n
.param vctl_start=0.3325
.param line_gain=-8e-9                 $ s/V, negative since raising vctl speeds the line
.param release=1                       $ conv_en rises here, after stop for fallback
.param correct_at=1                    $ first vctl correction here, none if after stop
.param recorrect_at=1                  $ second vctl correction here, none if after stop
.param walk_rows=2.5                   $ rows from the second correction to the middle of the measured ones
.param fine_from=1                     $ steps of 2 ps or less from here to stop
.param max_step=2p
.param stop_at=4.7n
.param vhold_start=0.306
.param steer_move=0                     $ V on converter 1's steering gate, coupling runs only
.param bit0=0 bit1=1 bit2=1 bit3=0 bit4=0 bit5=0

* netlist.spice includes the corner header, the cell netlist and the drawn copies,
* whose top names end in _drawn.
.include netlist.spice

.csparam period={period}
.csparam line_gain={line_gain}
.csparam correct_at={correct_at}
.csparam recorrect_at={recorrect_at}
.csparam walk_rows={walk_rows}
.csparam stop_at={stop_at}

* SUPPLIES AND CONTROLS
Vdd vdd 0 {vdd}
Vddload vddload 0 {vdd}
Vhalf half 0 {0.5*vdd}                 $ crossing level for the control script
Vload load_source 0 {vdd}
Rload load_source load 1k
Ven en_source 0 pwl(0 0 {release} 0 {release+20p} {vdd})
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
* Vcorrection is altered once by the control script. Rctl and Cctl stand in for the
* loop filter, so the step reaches the bias in about 0.15 ns.
Vctl vctl_source 0 {vctl_start}
Vcorrection vctl_set vctl_source 0
Rctl vctl_set vctl 100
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
* as ptap_top, which this bench replaces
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
* The run starts from initial conditions, since the band plates give no operating
* point. The code latches have no reset, and the converters start held at mid-scale.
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

* TIME STEP
* The settling rows run at max_step. From fine_from on, three 75 GHz sines 60 degrees
* apart on 1 pF hold ngspice's truncation-error step at 1.8 ps or less, about 600
* points a ns with next to no rejected points, and the bench fails a run with a step
* over 2 ps there. The sines start 20 ps early, since the first steps after their start
* are not yet held. Two phases let the step swing with the phase and reject a point in
* five, and a source with corners every 3.6 ps takes 1240 points a ns, since ngspice
* restarts at a tenth of the spacing after a corner.
Vfine0 fine0 0 sin(0 1 75g {fine_from-20p} 0 0)
Vfine1 fine1 0 sin(0 1 75g {fine_from-20p} 0 60)
Vfine2 fine2 0 sin(0 1 75g {fine_from-20p} 0 120)
Rfine0 fine0 fine0_held 1
Rfine1 fine1 fine1_held 1
Rfine2 fine2 fine2_held 1
Cfine0 fine0_held 0 1p
Cfine1 fine1_held 0 1p
Cfine2 fine2_held 0 1p
* KLU took 9% less CPU than Sparse 1.3 on hazel's correction run and moved no line delay by 0.003 ps
.options method=trap klu
.tran 2p {stop_at} 0 {max_step} uic

.control
set noaskquit
save v(half) v(tap0_p) v(tap1_p) v(tap2_p) v(tap3_p) v(tap4_p) v(tap5_p) v(tap6_p) v(tap7_p) v(tap8_p) v(tap9_p) v(tap10_p) v(clk_out) v(vctl) v(xline.xconv1.integ) v(xline.xconv2.integ) v(xline.xconv3.integ) v(xline.xconv4.integ) v(xline.xconv5.integ) v(xline.xconv6.integ) v(xline.xconv7.integ) v(xline.xconv8.integ) v(xline.xconv9.integ) v(xline.xconv10.integ)
if correct_at < stop_at
  stop when time > $&correct_at
end
run

* FIRST VCTL CORRECTION
* The line delay of the last row to reach tap10, against the period, over the line gain.
* Each delay is a trig and targ measure, since a measured time keeps only seven digits.
if correct_at < stop_at
  let level = mean(v(half))
  meas tran correction_tap10 when v(tap10_p)=v(half) rise=last
  let launch_after = correction_tap10 - 1.5 * period
  let arrive_after = correction_tap10 - 0.5 * period
  meas tran correction_line trig v(tap0_p) val=$&level rise=1 td=$&launch_after targ v(tap10_p) val=$&level rise=1 td=$&arrive_after
  let correction_delay = correction_line - period
  let correction_step = -correction_delay / line_gain
  echo correction_delay_s = $&correction_delay
  echo correction_step_v = $&correction_step
  alter vcorrection dc = $&correction_step
  delete all
  if recorrect_at < stop_at
    stop when time > $&recorrect_at
  end
  resume
end

* SECOND VCTL CORRECTION
* With no pump the trims' common mode walks the line delay by about a picosecond a
* row. The gain is the line's answer two rows after the first step, less two rows of
* the walk before it, and the second step aims at the error expected walk_rows later.
if recorrect_at < stop_at
  let launch_after = correction_tap10 - 2.5 * period
  let arrive_after = correction_tap10 - 1.5 * period
  meas tran earlier_line trig v(tap0_p) val=$&level rise=1 td=$&launch_after targ v(tap10_p) val=$&level rise=1 td=$&arrive_after
  let earlier_delay = earlier_line - period

  let launch_after = correction_tap10 + 0.5 * period
  let arrive_after = correction_tap10 + 1.5 * period
  meas tran answer_line trig v(tap0_p) val=$&level rise=1 td=$&launch_after targ v(tap10_p) val=$&level rise=1 td=$&arrive_after
  let answer_delay = answer_line - period

  meas tran recorrection_tap10 when v(tap10_p)=v(half) rise=last
  let launch_after = recorrection_tap10 - 1.5 * period
  let arrive_after = recorrection_tap10 - 0.5 * period
  meas tran recorrection_line trig v(tap0_p) val=$&level rise=1 td=$&launch_after targ v(tap10_p) val=$&level rise=1 td=$&arrive_after
  let recorrection_delay = recorrection_line - period

  let launch_after = recorrection_tap10 - 2.5 * period
  let arrive_after = recorrection_tap10 - 1.5 * period
  meas tran previous_line trig v(tap0_p) val=$&level rise=1 td=$&launch_after targ v(tap10_p) val=$&level rise=1 td=$&arrive_after
  let previous_delay = previous_line - period

  let step_gain = (answer_delay - 3 * correction_delay + 2 * earlier_delay) / correction_step
  let walk = recorrection_delay - previous_delay
  let recorrection_step = -(recorrection_delay + walk_rows * walk) / step_gain
  let vctl_offset = correction_step + recorrection_step
  echo earlier_delay_s = $&earlier_delay
  echo answer_delay_s = $&answer_delay
  echo previous_delay_s = $&previous_delay
  echo recorrection_delay_s = $&recorrection_delay
  echo step_gain_s_per_v = $&step_gain
  echo recorrection_step_v = $&recorrection_step
  alter vcorrection dc = $&vctl_offset
  delete all
  resume
end

wrdata waves.txt v(tap0_p) v(tap1_p) v(tap2_p) v(tap3_p) v(tap4_p) v(tap5_p) v(tap6_p) v(tap7_p) v(tap8_p) v(tap9_p) v(tap10_p) v(clk_out) v(vctl) v(xline.xconv1.integ) v(xline.xconv2.integ) v(xline.xconv3.integ) v(xline.xconv4.integ) v(xline.xconv5.integ) v(xline.xconv6.integ) v(xline.xconv7.integ) v(xline.xconv8.integ) v(xline.xconv9.integ) v(xline.xconv10.integ)
echo PTAP_END
.endc
.end
