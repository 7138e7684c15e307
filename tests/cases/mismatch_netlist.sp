* two levels of project subcircuits around a kit cell

.subckt demo_top a y vdd vss
Nup mid a vdd vdd pmos_lvt nfin=4     $ pull-up
Ndown mid a vss vss nmos_lvt nfin=1
Xleft mid y vdd vss demo_leaf nsw=2
Xright mid y vdd vss demo_leaf
Xkit vss vdd y out KIT_CELL
Cw_mid mid vss {cwire}
.ends demo_top

.subckt demo_leaf in out vdd vss nsw=9
Nsw out in vss vss nmos_lvt nfin={nsw}
Nfixed out in
+ vdd vdd pmos_lvt nfin=16
.ends demo_leaf
