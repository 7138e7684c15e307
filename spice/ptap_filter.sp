* ptap_filter

.subckt ptap_filter vctl vmid vfast preset_mid preset_fast vdd vss
Cloop vctl vss {1.2p*cscale}

* PRESET SWITCHES
* The sources behind vmid and vfast are about 100 kohm, so small long rvt devices
* cost no settling time and keep the off leakage low.
Nmid_inp preset_mid_b preset_mid vdd vdd pmos_rvt nfin=1    $ minimum, static control
Nmid_inn preset_mid_b preset_mid vss vss nmos_rvt nfin=1    $ as Nmid_inp
Nmid_n vctl preset_mid vmid vss nmos_rvt nfin=1 l=42n       $ long and rvt for leakage
Nmid_p vctl preset_mid_b vmid vdd pmos_rvt nfin=1 l=42n     $ as Nmid_n
Nfast_inp preset_fast_b preset_fast vdd vdd pmos_rvt nfin=1 $ minimum, static control
Nfast_inn preset_fast_b preset_fast vss vss nmos_rvt nfin=1 $ as Nfast_inp
Nfast_n vctl preset_fast vfast vss nmos_rvt nfin=1 l=42n    $ long and rvt for leakage
Nfast_p vctl preset_fast_b vfast vdd pmos_rvt nfin=1 l=42n  $ as Nfast_n
Cw_preset_mid_b preset_mid_b vss {cwire}
Cw_preset_fast_b preset_fast_b vss {cwire}
.ends ptap_filter
