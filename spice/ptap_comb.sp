* ptap_comb

.subckt ptap_comb p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 comb vdd vss

* WIRED NOR
* Ten equal pull-downs on one node, so every pulse sees the same path.
Nload wired vss vdd vdd pmos_lvt nfin=2       $ ratioed pull-up, sets the falling edge of comb
Nd0 wired p0 vss vss nmos_lvt nfin=3          $ outweighs the pull-up, one on is enough
Nd1 wired p1 vss vss nmos_lvt nfin=3
Nd2 wired p2 vss vss nmos_lvt nfin=3
Nd3 wired p3 vss vss nmos_lvt nfin=3
Nd4 wired p4 vss vss nmos_lvt nfin=3
Nd5 wired p5 vss vss nmos_lvt nfin=3
Nd6 wired p6 vss vss nmos_lvt nfin=3
Nd7 wired p7 vss vss nmos_lvt nfin=3
Nd8 wired p8 vss vss nmos_lvt nfin=3
Nd9 wired p9 vss vss nmos_lvt nfin=3
Cw_wired wired vss {cwire}

* RESTORE
Nrp comb wired vdd vdd pmos_lvt nfin=3
Nrn comb wired vss vss nmos_lvt nfin=1        $ high threshold, since the wired low is not a rail
.ends ptap_comb
