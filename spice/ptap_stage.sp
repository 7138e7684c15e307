* ptap_stage

.subckt ptap_stage in_p in_n out_p out_n vp trim load band0 band1 band2 band3 band4 band5 q0 q1 q2 q3 q4 q5 vdd vss

* LOCAL BIAS
* trim is the diode node, so the converter's steered current adds to the vctl copy.
* Mirror, diode and starving devices are each two 4-fin devices in series. The pair has
* the W/L of one 2-fin device and four times its gate area, which halves the spread of
* starving current between stages.
Nmir_upper mir_mid vp vdd vdd pmos_lvt nfin=4 l=42n    $ 1:1 copy of the bias diode, stacked as it is
Nmir_lower trim vp mir_mid vdd pmos_lvt nfin=4 l=42n
Ndio_upper trim trim dio_mid vss nmos_lvt nfin=4 l=42n $ diode for both starving devices
Ndio_lower dio_mid trim vss vss nmos_lvt nfin=4 l=42n
Ctrim trim vss {cwire}
Cw_mir_mid mir_mid vss {cwire}
Cw_dio_mid dio_mid vss {cwire}

* STARVED HALVES
* Only the pull-down is starved. Each output edge comes from a slow fall of xp or xn,
* so rising and falling delays match and the duty cycle passes down the line unchanged.
Npre_p xp in_p vdd vdd pmos_lvt nfin=2        $ fast precharge
Nin_p  xp in_p sp vss nmos_lvt nfin=3         $ switch, kept wide so sp sits near vss
Nst_p_upper sp trim sp_mid vss nmos_lvt nfin=4 l=42n  $ stacked as Ndio, so the copy stays 1:1
Nst_p_lower sp_mid trim vss vss nmos_lvt nfin=4 l=42n
Npre_n xn in_n vdd vdd pmos_lvt nfin=2
Nin_n  xn in_n sn vss nmos_lvt nfin=3
Nst_n_upper sn trim sn_mid vss nmos_lvt nfin=4 l=42n
Nst_n_lower sn_mid trim vss vss nmos_lvt nfin=4 l=42n
Cfix_p xp vss {2f*cscale}                     $ code-0 load, sets the light starving
Cfix_n xn vss {2f*cscale}
Cw_xp xp vss {cwire}
Cw_xn xn vss {cwire}
Cw_sp sp vss {cwire}
Cw_sn sn vss {cwire}
Cw_sp_mid sp_mid vss {cwire}
Cw_sn_mid sn_mid vss {cwire}

* OUTPUT LATCH
* out_p = nand(xp, out_n), out_n = nand(xn, out_p)
Nlp1 out_p xp vdd vdd pmos_lvt nfin=2
Nlp2 out_p out_n vdd vdd pmos_lvt nfin=1
Nln1 out_p xp lp vss nmos_lvt nfin=2
Nln2 lp out_n vss vss nmos_lvt nfin=2
Nlp3 out_n xn vdd vdd pmos_lvt nfin=2
Nlp4 out_n out_p vdd vdd pmos_lvt nfin=1
Nln3 out_n xn ln vss nmos_lvt nfin=2
Nln4 ln out_p vss vss nmos_lvt nfin=2
Cw_lp lp vss {cwire}
Cw_ln ln vss {cwire}

* BAND CAPACITORS
* Bottom-plate switches, so each capacitor sees the full swing of xp and xn.
* An open switch leaves its capacitor in series with the plate's own load (about 0.14 fF),
* which hides most of a small capacitor. The small bits are therefore drawn larger than
* binary, so every bit switches twice the load of the one below it. Bit 0 is drawn
* smaller than that, because xp shares charge with sp when the switch closes, and the
* stacked starving device's drain makes that drop largest at code 0.
Xb0 xp xn q0 vss ptap_stage_bit cb=0.208f nsw=1
Xb1 xp xn q1 vss ptap_stage_bit cb=0.376f nsw=1
Xb2 xp xn q2 vss ptap_stage_bit cb=0.662f nsw=1
Xb3 xp xn q3 vss ptap_stage_bit cb=1.21f nsw=2
Xb4 xp xn q4 vss ptap_stage_bit cb=2.27f nsw=4
Xb5 xp xn q5 vss ptap_stage_bit cb=4.384f nsw=8

* CODE LATCHES
* Transparent only while load is high and both in_p and out_p are high. xp is then
* discharged and xn precharged, so a switched capacitor cannot move an edge.
Nwp1 enb load vdd vdd pmos_lvt nfin=1
Nwp2 enb in_p vdd vdd pmos_lvt nfin=1
Nwp3 enb out_p vdd vdd pmos_lvt nfin=1
Nwn1 enb load w1 vss nmos_lvt nfin=1
Nwn2 w1 in_p w2 vss nmos_lvt nfin=1
Nwn3 w2 out_p vss vss nmos_lvt nfin=1
Nwip en enb vdd vdd pmos_lvt nfin=1
Nwin en enb vss vss nmos_lvt nfin=1
Cw_enb enb vss {cwire}
Cw_en en vss {cwire}
Cw_w1 w1 vss {cwire}
Cw_w2 w2 vss {cwire}
Xl0 band0 q0 en enb vdd vss ptap_stage_latch
Xl1 band1 q1 en enb vdd vss ptap_stage_latch
Xl2 band2 q2 en enb vdd vss ptap_stage_latch
Xl3 band3 q3 en enb vdd vss ptap_stage_latch
Xl4 band4 q4 en enb vdd vss ptap_stage_latch
Xl5 band5 q5 en enb vdd vss ptap_stage_latch
.ends ptap_stage

.subckt ptap_stage_bit xp xn q vss cb=0.137f nsw=1
Cbp xp bp {cb*cscale}
Cbn xn bn {cb*cscale}
Nsp bp q vss vss nmos_lvt nfin={nsw}           $ on-resistance times cb stays near 5 ps or under
Nsn bn q vss vss nmos_lvt nfin={nsw}
Cw_bp bp vss {cwire}
Cw_bn bn vss {cwire}
.ends ptap_stage_bit

.subckt ptap_stage_latch d q en enb vdd vss
Ntn d en q vss nmos_lvt nfin=1
Ntp d enb q vdd pmos_lvt nfin=1
Nip qb q vdd vdd pmos_lvt nfin=1
Nin qb q vss vss nmos_lvt nfin=1
Nkp q qb vdd vdd pmos_rvt nfin=1 l=42n        $ weak keeper, the pass gate overrides it
Nkn q qb vss vss nmos_rvt nfin=1 l=42n
Cw_qb qb vss {cwire}
.ends ptap_stage_latch
