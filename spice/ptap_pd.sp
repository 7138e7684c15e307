* ptap_pd

.subckt ptap_pd ref fb arm up upb dn dnb vdd vss

* INPUT INVERTERS
* tap0 arrives with edges near 5 ps and tap10 with 60 to 90 ps. The flops alone
* answered the slow edge about 7 ps late, so each input first meets an inverter whose
* low threshold cancels its own slope delay. The second inverter restores the polarity.
Nref_ip refb ref vdd vdd pmos_lvt nfin=4        $ 4:7 sets the threshold, tuned on stage edges
Nref_in refb ref vss vss nmos_lvt nfin=7        $ as Nref_ip
Nfb_ip fbb fb vdd vdd pmos_lvt nfin=4           $ same as Nref_ip
Nfb_in fbb fb vss vss nmos_lvt nfin=7           $ same as Nref_in
Nref_op refi refb vdd vdd pmos_lvt nfin=3       $ drives nine fins of flop clock
Nref_on refi refb vss vss nmos_lvt nfin=3       $ as Nref_op
Nfb_op fbi fbb vdd vdd pmos_lvt nfin=3          $ same as Nref_op
Nfb_on fbi fbb vss vss nmos_lvt nfin=3          $ same as Nref_on
Cw_refb refb vss {cwire}
Cw_fbb fbb vss {cwire}
Cw_refi refi vss {cwire}
Cw_fbi fbi vss {cwire}

* ARMING
* The dummy gives fbi the same clock load that the retiming flop puts on refi.
Xretime refi arm armb vdd vss ptap_pd_retime
Xdummy fbi arm dummy_armb vdd vss ptap_pd_retime
Cw_armb armb vss {cwire}
Cw_dummy_armb dummy_armb vss {cwire}

* DETECTOR FLOPS
Xflop_up refi armb rst upn vdd vss ptap_pd_flop
Xflop_dn fbi armb rst dnn vdd vss ptap_pd_flop
Cw_upn upn vss {cwire}
Cw_dnn dnn vss {cwire}

* RESET
* The slow rise of the series pair is the reset delay, about 20 ps of pulse at tt.
Nnorp1 nor_mid upn vdd vdd pmos_lvt nfin=2     $ series pair sets the pulse width
Nnorp2 rst dnn nor_mid vdd pmos_lvt nfin=2     $ same as Nnorp1
Nnorn1 rst upn vss vss nmos_lvt nfin=1         $ minimum, the fall ends the pulse early enough
Nnorn2 rst dnn vss vss nmos_lvt nfin=1         $ same as Nnorn1
Cw_nor_mid nor_mid vss {cwire}
Cw_rst rst vss {cwire}

* OUTPUT BUFFERS
Xout_up upn up upb vdd vss ptap_pd_out
Xout_dn dnn dn dnb vdd vss ptap_pd_out
.ends ptap_pd

* Clocked by the input edge with the retimed arm as data. a precharges while clk is
* low, so b = nand(a, clk) falls on the rising edge, and rst or a disarm pulls a low.
.subckt ptap_pd_flop clk armb rst b vdd vss
Npr s1 rst vdd vdd pmos_lvt nfin=1             $ minimum, a has the whole low phase to charge
Npa s2 armb s1 vdd pmos_lvt nfin=1             $ minimum, as Npr
Npc a clk s2 vdd pmos_lvt nfin=1               $ minimum clock load
Nnr a rst vss vss nmos_lvt nfin=2              $ fast end of the pulse
Nna a armb vss vss nmos_lvt nfin=1             $ static disarm, speed does not matter
Npb1 b clk vdd vdd pmos_lvt nfin=1             $ minimum clock load
Npb2 b a vdd vdd pmos_lvt nfin=3               $ b must reach vdd at the same time in both flops
Nnb1 b clk s3 vss nmos_lvt nfin=3              $ clock on top, s3 sits at vss before the edge
Nnb2 s3 a vss vss nmos_lvt nfin=3              $ same as Nnb1
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_a a vss {cwire}
Cw_s3 s3 vss {cwire}
.ends ptap_pd_flop

* TSPC flop with a static output, armb = not(d) taken at the rising clk edge
.subckt ptap_pd_retime clk d armb vdd vss
Np1 t1 d vdd vdd pmos_lvt nfin=1               $ minimum, arm is a static level
Np2 n1 clk t1 vdd pmos_lvt nfin=1              $ minimum clock load
Nn1 n1 d vss vss nmos_lvt nfin=1               $ minimum
Np3 n2 clk vdd vdd pmos_lvt nfin=1             $ minimum clock load
Nn2 n2 n1 t2 vss nmos_lvt nfin=1               $ minimum
Nn3 t2 clk vss vss nmos_lvt nfin=1             $ minimum clock load
Np4 n3 n2 vdd vdd pmos_lvt nfin=1              $ minimum
Nn4 n3 clk t3 vss nmos_lvt nfin=1              $ minimum clock load
Nn5 t3 n2 vss vss nmos_lvt nfin=1              $ minimum
Nqp q n3 vdd vdd pmos_lvt nfin=1               $ minimum, restores the dynamic n3
Nqn q n3 vss vss nmos_lvt nfin=1               $ minimum
Nbp armb q vdd vdd pmos_lvt nfin=1             $ drives four gates in the flops
Nbn armb q vss vss nmos_lvt nfin=1             $ as Nbp
Cw_t1 t1 vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_t2 t2 vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_t3 t3 vss {cwire}
Cw_q q vss {cwire}
.ends ptap_pd_retime

* Both polarities from the active-low flop output. The always-on pass gate stands in
* for the inverter of the other branch, so pos and neg switch together.
.subckt ptap_pd_out b pos neg vdd vss
Nip m b vdd vdd pmos_lvt nfin=2                $ matches the pass gate delay
Nin m b vss vss nmos_lvt nfin=2                $ as Nip
Ntn b vdd t vss nmos_lvt nfin=1                $ minimum pass gate
Ntp b vss t vdd pmos_lvt nfin=1                $ as Ntn
Nnegp neg m vdd vdd pmos_lvt nfin=3            $ drives a 6-fin cp switch gate
Nnegn neg m vss vss nmos_lvt nfin=3            $ as Nnegp
Nposp pos t vdd vdd pmos_lvt nfin=3            $ same as Nnegp
Nposn pos t vss vss nmos_lvt nfin=3            $ same as Nnegn
Cw_m m vss {cwire}
Cw_t t vss {cwire}
.ends ptap_pd_out
