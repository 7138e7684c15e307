* ptap_refdiv

.subckt ptap_refdiv tap0 clk_ctrl vdd vss

* CLOCK INVERTER
* The flops switch on the falling tap0 edge, which costs tap0 two fins instead of eight.
Nck_p ck tap0 vdd vdd pmos_lvt nfin=1  $ two fins in all on tap0
Nck_n ck tap0 vss vss nmos_lvt nfin=1  $ two fins in all on tap0
Cw_ck ck vss {cwire}

* JOHNSON COUNTER
* Both flops return QN, so one inverter makes the loop's inversion odd. Its four
* states form a single cycle, so no reset is needed.
Xfirst vss vdd ck second_qn first_qn DFFHQNx1_ASAP7_75t_R
Xsecond vss vdd ck second_d second_qn DFFHQNx1_ASAP7_75t_R
Nfb_p second_d first_qn vdd vdd pmos_lvt nfin=2  $ minimum inverter, one flop input
Nfb_n second_d first_qn vss vss nmos_lvt nfin=1  $ minimum inverter, one flop input
Cw_first_qn first_qn vss {cwire}
Cw_second_qn second_qn vss {cwire}
Cw_second_d second_d vss {cwire}

* OUTPUT BUFFER
Nbuf_p buffer second_qn vdd vdd pmos_lvt nfin=2  $ light load on the flop output
Nbuf_n buffer second_qn vss vss nmos_lvt nfin=1  $ light load on the flop output
Nout_p clk_ctrl buffer vdd vdd pmos_lvt nfin=8   $ drives the controller clock tree
Nout_n clk_ctrl buffer vss vss nmos_lvt nfin=4   $ drives the controller clock tree
Cw_buffer buffer vss {cwire}

.ends ptap_refdiv
