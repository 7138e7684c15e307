* ptap_edge

.subckt ptap_edge tap_p tap_n vn q0 q1 q2 q3 q4 q5 pulse trig vdd vss

* HALF-SCALE REPLICA
Npre xr tap_p vdd vdd pmos_lvt nfin=1         $ half the stage precharge
Nin  xr tap_p sr vss nmos_lvt nfin=2          $ switch, wide so sr sits near vss
Nst_upper sr vn sr_mid vss nmos_lvt nfin=4 l=42n  $ same stacked starving device as the next stage
Nst_lower sr_mid vn vss vss nmos_lvt nfin=4 l=42n
Cfix xr vss {1.1f*cscale}                     $ sets the width near half the stage delay at both end codes
Cw_xr xr vss {cwire}
Cw_sr sr vss {cwire}
Cw_sr_mid sr_mid vss {cwire}

* HALF BAND CAPACITORS
Xb0 xr q0 vss ptap_edge_bit cb=0.0685f nsw=1
Xb1 xr q1 vss ptap_edge_bit cb=0.137f nsw=1
Xb2 xr q2 vss ptap_edge_bit cb=0.274f nsw=1
Xb3 xr q3 vss ptap_edge_bit cb=0.548f nsw=1
Xb4 xr q4 vss ptap_edge_bit cb=1.096f nsw=2
Xb5 xr q5 vss ptap_edge_bit cb=2.192f nsw=4

* PULSE GATE
* pulse = tap_p and xr. The NAND copies the stage latch's input half, so xr and xp
* trip at the same level.
Nbp pb xr vdd vdd pmos_lvt nfin=2             $ as Nlp1
Nap pb tap_p vdd vdd pmos_lvt nfin=1          $ as Nlp2
Nbn pb xr pa vss nmos_lvt nfin=2              $ as Nln1, on top
Nan pa tap_p vss vss nmos_lvt nfin=2
Nop pulse pb vdd vdd pmos_lvt nfin=2          $ drives one combiner input
Non pulse pb vss vss nmos_lvt nfin=2
Cw_pb pb vss {cwire}
Cw_pa pa vss {cwire}

* REFRESH TRIGGER
* A second copy of the pulse. Detector 9's falls half a stage before tap10 rises and
* times the converters' refresh; every detector carries it, so all ten pb nodes see one load.
Ntp trig pb vdd vdd pmos_lvt nfin=1           $ minimum, drives the refresh window's inputs
Ntn trig pb vss vss nmos_lvt nfin=1
Cw_trig trig vss {cwire}

* TAP_N BALANCE
* Dummy inverter with the gate load that tap_p sees, so the stage latch stays symmetric.
Ndp balance tap_n vdd vdd pmos_lvt nfin=2     $ Npre and Nap
Ndn balance tap_n vss vss nmos_lvt nfin=4     $ Nin and Nan
Cw_balance balance vss {cwire}
.ends ptap_edge

.subckt ptap_edge_bit xr q vss cb=0.0685f nsw=1
Cb xr b {cb*cscale}
Nsw b q vss vss nmos_lvt nfin={nsw}           $ half the stage switch, at least one fin
Cw_b b vss {cwire}
.ends ptap_edge_bit
