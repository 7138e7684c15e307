* ptap_outbuf

.subckt ptap_outbuf comb clk_out vdd vss

* TAPERED CHAIN
Np1 s1 comb vdd vdd pmos_lvt nfin=2
Nn1 s1 comb vss vss nmos_lvt nfin=2
Np2 s2 s1 vdd vdd pmos_lvt nfin=6
Nn2 s2 s1 vss vss nmos_lvt nfin=6
Np3 s3 s2 vdd vdd pmos_lvt nfin=16
Nn3 s3 s2 vss vss nmos_lvt nfin=16
Np4 clk_out s3 vdd vdd pmos_lvt nfin=40       $ BUFx12f input and 20 fF in about 10 ps
Nn4 clk_out s3 vss vss nmos_lvt nfin=40
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_s3 s3 vss {cwire}
.ends ptap_outbuf
