* ptap_bias

.subckt ptap_bias vctl vp ibias vmid vfast vlo vhi vdd vss

* VCTL TO CURRENT
* Degeneration keeps dI/dvctl nearly flat, and the pump current follows the same
* diode, so the loop gain Icp K_DL / C stays near its design value across codes.
Nbv vp vctl sb vss nmos_slvt nfin=4           $ low threshold leaves room for the degeneration
Rbs sb vss {13k*rscale}                       $ about 60 uA/V
Nbp vp vp vdd vdd pmos_lvt nfin=2 l=42n       $ master for every stage and edge mirror
Cw_sb sb vss {cwire}

* PUMP REFERENCE
Nicp ibias vp vdd vdd pmos_lvt nfin=4 l=42n   $ twice the stage current

* PRESET AND WINDOW LADDER
* Taps at 0.27, 0.35, 0.43 and 0.46 V at 0.7 V. They follow the supply by design.
* The ladder draws 25 uA so that vmid and vfast sit behind about 7 kohm and a
* preset settles on the loop capacitor in well under 100 ns at ss.
Rl0 vss vlo {10.8k*rscale}
Rl1 vlo vmid {3.2k*rscale}
Rl2 vmid vhi {3.2k*rscale}
Rl3 vhi vfast {1.2k*rscale}
Rl4 vfast vdd {9.6k*rscale}
.ends ptap_bias
