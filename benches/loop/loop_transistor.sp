ptap loop transistor run: the whole IP started in lock, with a reference phase step
.include signoff.inc
.include stimulus.inc
.param stop=26.6n
.param maxstep=2p

* SUPPLIES AND LOAD
Vdd vdd 0 {vdd}
Vddload vddload 0 {vdd}
Xload 0 vddload clk_out clk_load BUFx12f_ASAP7_75t_R
Cload clk_out 0 20f

* IP
Xtop ref_in clk_out clk_ctrl vctl
+ b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 b2_0 b2_1 b2_2 b2_3 b2_4 b2_5
+ b3_0 b3_1 b3_2 b3_3 b3_4 b3_5 b4_0 b4_1 b4_2 b4_3 b4_4 b4_5
+ b5_0 b5_1 b5_2 b5_3 b5_4 b5_5 b6_0 b6_1 b6_2 b6_3 b6_4 b6_5
+ b7_0 b7_1 b7_2 b7_3 b7_4 b7_5 b8_0 b8_1 b8_2 b8_3 b8_4 b8_5
+ b9_0 b9_1 b9_2 b9_3 b9_4 b9_5 b10_0 b10_1 b10_2 b10_3 b10_4 b10_5
+ load preset_mid preset_fast arm conv_en tq1 tq2 tq3 tq4 tq5 tq6 tq7 tq8 tq9 tq10
+ early late vc_hi vc_lo vdd 0 ptap_top

* START CLAMPS
* The stimulus ties every node that it starts from a state (vctl and the blocks on it,
* and the converters' held nodes, where the deck has them) to its initial value through
* these switches until {clamp}, 0.1 ns before the first reference edge. The uic start sets
* the node voltages but not the charges inside the transistor models, and its first time
* step moves every high-impedance node (doc/failures/loop-follower-start-kick.md).
.param clamp=0.4n
Vstartclamp startclamp 0 PWL(0 {vdd} {clamp} {vdd} {clamp+10p} 0)
.model swclamp sw vt={vdd/2} vh={vdd/4} ron=10 roff=1e15

* KLU took 17% less CPU than Sparse 1.3 over 8 ns of this deck at ss and moved no edge by 0.001 ps
.options klu
.tran {maxstep} {stop} uic
.control
set noaskquit
run
wrdata transistor.dat v(xtop.tap0_p) v(xtop.tap10_p) v(clk_out) v(vctl) i(vdd)
+ v(xtop.xline.xconv1.integ) v(xtop.xline.xconv2.integ) v(xtop.xline.xconv3.integ)
+ v(xtop.xline.xconv4.integ) v(xtop.xline.xconv5.integ) v(xtop.xline.xconv6.integ)
+ v(xtop.xline.xconv7.integ) v(xtop.xline.xconv8.integ) v(xtop.xline.xconv9.integ)
+ v(xtop.xline.xconv10.integ)
+ v(xtop.xline.xconv1.steer) v(xtop.xline.xconv2.steer) v(xtop.xline.xconv9.steer) v(xtop.xline.xconv10.steer)
+ v(xtop.xline.ttail) v(xtop.xline.refresh)
+ v(early) v(late) v(tq10)
echo PTAP_END
.endc
.end
