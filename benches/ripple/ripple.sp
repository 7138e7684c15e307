* Poplar-Tap supply ripple bench, held line with edge detectors, combiner and output buffer

* SET BY benches/ripple/ripple.py
.param period=2n
.param first_edge=0.5n
.param vctl_start=0.35
.param line_gain=-7e-9                  $ s/V, a first guess, negative since raising vctl speeds the line
.param probe_step=5m                    $ least vctl move of the first correction, for the gain
.param correct1=4.8n correct2=8.8n correct3=12.8n   $ after the tap10 edges of rows 1, 3 and 5
.param ripple=10m
.param ripple_freq=50meg
.param ripple_start=13.5n
.param fine_from=13.5n                  $ steps of 2 ps or less from here to stop
.param max_step=4p
.param stop_at=35.2n
.param bit0=0 bit1=1 bit2=1 bit3=0 bit4=0 bit5=0

* netlist.spice includes the corner header, the cell netlist and ptap_line.
.include netlist.spice

.csparam period={period}
.csparam line_gain={line_gain}
.csparam probe_step={probe_step}
.csparam correct1={correct1}
.csparam correct2={correct2}
.csparam correct3={correct3}
.csparam stop_at={stop_at}

* SUPPLIES AND CONTROLS
* Every IP block sits on the rippled vdd. The reference source, the clock load and
* the controls stay on clean supplies. The sine starts at its zero crossing.
Vdd vdd 0 sin({vdd} {ripple} {ripple_freq} {ripple_start})
Vddload vddload 0 {vdd}
Vhalf half 0 {0.5*vdd}                 $ crossing level for the control script
Vload load_source 0 {vdd}
Rload load_source load 1k
Ven en_source 0 0                      $ converters held at mid-scale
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
* The loop is open. Vcorrection is altered by the control script while the line finds
* its lock point, then vctl is held. Rctl and Cctl stand in for the loop filter.
Vctl vctl_source 0 {vctl_start}
Vcorrection vctl_set vctl_source 0
Rctl vctl_set vctl 100
Cctl vctl 0 {1.3p*cscale}

* REFERENCE
Vref ref_source 0 pulse(0 {vdd} {first_edge} 30p 30p {period/2-30p} {period})
Rref ref_source ref_in 500
Cref ref_in 0 2f

* IP
Xrefbuf ref_in tap0_p tap0_n vdd 0 ptap_refbuf
Xbias vctl vp ibias vmid vfast vlo vhi vdd 0 ptap_bias
Xline tap0_p tap0_n vp load conv_en
+ band0 band1 band2 band3 band4 band5 band0 band1 band2 band3 band4 band5
+ band0 band1 band2 band3 band4 band5 band0 band1 band2 band3 band4 band5
+ band0 band1 band2 band3 band4 band5 band0 band1 band2 band3 band4 band5
+ band0 band1 band2 band3 band4 band5 band0 band1 band2 band3 band4 band5
+ band0 band1 band2 band3 band4 band5 band0 band1 band2 band3 band4 band5
+ tap1_p tap2_p tap3_p tap4_p tap5_p tap6_p tap7_p tap8_p tap9_p tap10_p
+ epulse1 epulse2 epulse3 epulse4 epulse5 epulse6 epulse7 epulse8 epulse9 epulse10 vdd 0 ptap_line
Xcomb epulse1 epulse2 epulse3 epulse4 epulse5 epulse6 epulse7 epulse8 epulse9 epulse10 comb vdd 0 ptap_comb
Xoutbuf comb clk_out vdd 0 ptap_outbuf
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
* point. The code latches have no reset. held.inc, written by ripple.py, starts the
* converters and their bias at the held state of the loop bench's converter array and
* ties those nodes to it until clamp, before the first reference edge, because the uic
* start kicks every high-impedance node.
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
.ic v(vctl)={vctl_start}
.include held.inc
.param clamp=0.4n
Vstartclamp startclamp 0 pwl(0 {vdd} {clamp} {vdd} {clamp+10p} 0)
.model swclamp sw vt={vdd/2} vh={vdd/4} ron=10 roff=1e15

* TIME STEP
* The lock rows run at max_step. From fine_from on, Vfine puts a corner every 3.6 ps,
* and since ngspice restarts at a tenth of the spacing after a corner and at most doubles
* its step, no step there exceeds 2 ps.
Vfine fine 0 pwl(0 0 3.6p 1 7.2p 0) td={fine_from} r=0
Rfine fine 0 1meg
.options method=trap
.tran 2p {stop_at} 0 {max_step} uic

.control
set noaskquit
save v(tap0_p) v(tap1_p) v(tap2_p) v(tap3_p) v(tap4_p) v(tap5_p) v(tap6_p) v(tap7_p) v(tap8_p) v(tap9_p) v(tap10_p) v(clk_out) v(vctl) v(vdd) v(half)
let level = 0
let offset = 0
if correct1 < stop_at
  stop when time > $&correct1
end
run

* LOCK SEARCH
* Three corrections of vctl, each after a row's tap10 edge. The row after a step holds
* an edge that crossed the step, so each reading comes two rows after the last step. The
* first step is at least probe_step, and the gain of the later steps is the line's answer
* to it. Each delay is a trig and targ measure, since a measured time keeps only seven digits.
if correct1 < stop_at
  let level = mean(v(half))
  meas tran first_tap10 when v(tap10_p)=v(half) rise=last
  let launch_after = first_tap10 - 1.5 * period
  let arrive_after = first_tap10 - 0.5 * period
  meas tran first_line trig v(tap0_p) val=$&level rise=1 td=$&launch_after targ v(tap10_p) val=$&level rise=1 td=$&arrive_after
  let first_delay = first_line - period
  let first_step = -first_delay / line_gain
  if first_step >= 0
    if first_step < probe_step
      let first_step = probe_step
    end
  else
    if first_step > -probe_step
      let first_step = -probe_step
    end
  end
  let offset = first_step
  echo first_delay_s = $&first_delay
  echo first_step_v = $&first_step
  alter vcorrection dc = $&offset
  delete all
  stop when time > $&correct2
  resume

  meas tran second_tap10 when v(tap10_p)=v(half) rise=last
  let launch_after = second_tap10 - 1.5 * period
  let arrive_after = second_tap10 - 0.5 * period
  meas tran second_line trig v(tap0_p) val=$&level rise=1 td=$&launch_after targ v(tap10_p) val=$&level rise=1 td=$&arrive_after
  let second_delay = second_line - period
  let found_gain = (second_delay - first_delay) / first_step
  let second_step = -second_delay / found_gain
  let offset = offset + second_step
  echo second_delay_s = $&second_delay
  echo found_gain_s_per_v = $&found_gain
  echo second_step_v = $&second_step
  alter vcorrection dc = $&offset
  delete all
  stop when time > $&correct3
  resume

  meas tran third_tap10 when v(tap10_p)=v(half) rise=last
  let launch_after = third_tap10 - 1.5 * period
  let arrive_after = third_tap10 - 0.5 * period
  meas tran third_line trig v(tap0_p) val=$&level rise=1 td=$&launch_after targ v(tap10_p) val=$&level rise=1 td=$&arrive_after
  let third_delay = third_line - period
  let third_step = -third_delay / found_gain
  let offset = offset + third_step
  echo third_delay_s = $&third_delay
  echo third_step_v = $&third_step
  alter vcorrection dc = $&offset
  delete all
  resume
end
echo vctl_offset_v = $&offset

wrdata waves.txt v(tap0_p) v(tap1_p) v(tap2_p) v(tap3_p) v(tap4_p) v(tap5_p) v(tap6_p) v(tap7_p) v(tap8_p) v(tap9_p) v(tap10_p) v(clk_out) v(vctl) v(vdd)
echo PTAP_END
.endc
.end
