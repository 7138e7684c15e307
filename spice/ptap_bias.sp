* ptap_bias

.subckt ptap_bias vctl vp ibias vmid vfast vlo vhi vdd vss

* VCTL TO CURRENT
* Degeneration keeps dI/dvctl nearly flat, and the pump current follows the same
* diode, so the loop gain Icp K_DL / C stays near its design value across codes.
Nbv vp vctl sb vss nmos_slvt nfin=4           $ low threshold leaves room for the degeneration
Rbs sb vss {13k*rscale}                       $ about 60 uA/V
Nbp_upper bp_mid vp vdd vdd pmos_lvt nfin=4 l=42n  $ master for every stage mirror, stacked as they are
Nbp_lower vp vp bp_mid vdd pmos_lvt nfin=4 l=42n
Cw_sb sb vss {cwire}
Cw_bp_mid bp_mid vss {cwire}

* PUMP REFERENCE
* The pump runs at 1.5 times the stage current, stacked as the master so that the ratio
* holds over corners. A zero-sum move of converter 1's trim still moves the line delay by
* about a tenth of stage 1's move, which raises the loop gain by about a tenth, so the
* pump is set for a K of about 0.2 at cscale 0.85 and the raised gain stays under 0.25.
Nicp_upper icp_mid vp vdd vdd pmos_lvt nfin=6 l=42n  $ three quarters of two stage mirrors
Nicp_lower ibias vp icp_mid vdd pmos_lvt nfin=6 l=42n
Cw_icp_mid icp_mid vss {cwire}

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
