* ptap_filter

.subckt ptap_filter vctl vmid vfast preset_mid preset_fast vdd vss
Cloop vctl vss {1.3p*cscale}                 $ sets K = pd_gain Icp K_DL / C: worst model K 0.204 at cscale 0.85

* PRESET SWITCHES
* Open switches sit between 0.2 and 0.5 V with their gates at the rails, so both
* devices are reverse biased and wide lvt switches still leak well under 1 nA.
Nmid_inp preset_mid_b preset_mid vdd vdd pmos_rvt nfin=1    $ minimum, static control
Nmid_inn preset_mid_b preset_mid vss vss nmos_rvt nfin=1    $ as Nmid_inp
Nmid_n vctl preset_mid vmid vss nmos_lvt nfin=8             $ about 2.5 kohm at vmid, ss
Nmid_p vctl preset_mid_b vmid vdd pmos_lvt nfin=8           $ about 3.7 kohm at vmid, ss
Nfast_inp preset_fast_b preset_fast vdd vdd pmos_rvt nfin=1 $ minimum, static control
Nfast_inn preset_fast_b preset_fast vss vss nmos_rvt nfin=1 $ as Nfast_inp
Nfast_n vctl preset_fast vfast vss nmos_lvt nfin=8          $ weak near vfast, the pmos carries it
Nfast_p vctl preset_fast_b vfast vdd pmos_lvt nfin=8        $ about 2.3 kohm at vfast, ss
Cw_preset_mid_b preset_mid_b vss {cwire}
Cw_preset_fast_b preset_fast_b vss {cwire}
.ends ptap_filter
