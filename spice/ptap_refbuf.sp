* ptap_refbuf

.subckt ptap_refbuf ref_in tap0_p tap0_n vdd vss

* INPUT INVERTER
Nin_p ai ref_in vdd vdd pmos_lvt nfin=4  $ twice the nmos, mid-supply threshold
Nin_n ai ref_in vss vss nmos_lvt nfin=2  $ light load on the 500 ohm source
Cw_ai ai vss {cwire}

* IN-PHASE BRANCH
* The pass gate stands in for the inverter of the other branch, so both outputs
* sit two stages behind ai.
Npass_n ai vdd bp vss nmos_lvt nfin=2       $ set for equal crossing delay
Npass_p ai vss bp vdd pmos_lvt nfin=2       $ set for equal crossing delay
Ndrv_pp tap0_p bp vdd vdd pmos_lvt nfin=8   $ edges under 30 ps into 6 fF at ss
Ndrv_pn tap0_p bp vss vss nmos_lvt nfin=5   $ rise and fall balanced for skew
Cw_bp bp vss {cwire}

* INVERTED BRANCH
Nmid_p bn ai vdd vdd pmos_lvt nfin=6        $ strong pull-up, matches the pass gate
Nmid_n bn ai vss vss nmos_lvt nfin=1        $ weak pull-down, matches the pass gate
Ndrv_np tap0_n bn vdd vdd pmos_lvt nfin=8   $ copy of the tap0_p driver
Ndrv_nn tap0_n bn vss vss nmos_lvt nfin=5   $ copy of the tap0_p driver
Cw_bn bn vss {cwire}

* CROSS COUPLING
* Weak inverters between the complementary nodes pull the two crossings together.
Nxa_p bn bp vdd vdd pmos_lvt nfin=1  $ minimum, must not slow the branches
Nxa_n bn bp vss vss nmos_lvt nfin=1  $ minimum
Nxb_p bp bn vdd vdd pmos_lvt nfin=1  $ minimum
Nxb_n bp bn vss vss nmos_lvt nfin=1  $ minimum

* LOAD BALANCE
* tap0_n carries about 6 fins of gate less than tap0_p, so a dummy inverter makes it up.
Ndum_p dum tap0_n vdd vdd pmos_lvt nfin=4  $ with the nmos, the 6-fin difference
Ndum_n dum tap0_n vss vss nmos_lvt nfin=2  $ with the pmos, the 6-fin difference
Cw_dum dum vss {cwire}

.ends ptap_refbuf
