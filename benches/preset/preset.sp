* Preset settling and off leakage of ptap_filter

* header.sp and netlist.sp are the corner header and cell netlist of a signoff run.
* benches/preset/preset.py places them beside this deck in the run folder.
.include header.sp
.include netlist.sp

.param mid=1                $ 1 closes preset_mid
.param fast=0               $ 1 closes preset_fast
.param start=0              $ vctl before the preset, as a fraction of vdd
.param on_time=5n
.param hold=200n
.param after=20n

* LOOP NODES
Vsupply vdd 0 {vdd}
Xbias vctl vp ibias vmid vfast vlo vhi vdd 0 ptap_bias
Xfilter vctl vmid vfast preset_mid preset_fast vdd 0 ptap_filter
Xcp up upb dn dnb vctl ibias vdd 0 ptap_cp
Cw_vp vp 0 {cwire}
Cw_ibias ibias 0 {cwire}
Cw_vmid vmid 0 {cwire}
Cw_vfast vfast 0 {cwire}
Cw_vlo vlo 0 {cwire}
Cw_vhi vhi 0 {cwire}
Cw_up up 0 {cwire}
Cw_upb upb 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dnb dnb 0 {cwire}
.ic v(vctl)={start*vdd}

* PUMP IDLE
Vlow low 0 0
Vhigh high 0 {vdd}
Rup low up 1k
Rdn low dn 1k
Rupb high upb 1k
Rdnb high dnb 1k

* VCTL COMPARATOR INPUT
Rcompare vctl vsense {200k*rscale}
Ccompare vsense 0 {100f*cscale}

* PRESET CONTROLS
* Controller outputs reach the IP through 1 kohm with 20 ps edges.
Vpreset_mid mid_drive 0 PWL(0 0 {on_time} 0 {on_time+20p} {mid*vdd} {on_time+hold} {mid*vdd} {on_time+hold+20p} 0)
Vpreset_fast fast_drive 0 PWL(0 0 {on_time} 0 {on_time+20p} {fast*vdd} {on_time+hold} {fast*vdd} {on_time+hold+20p} 0)
Rpreset_mid mid_drive preset_mid 1k
Rpreset_fast fast_drive preset_fast 1k
Cw_preset_mid preset_mid 0 {cwire}
Cw_preset_fast preset_fast 0 {cwire}

* CASE FLAGS
* Read back by the control section to pick the target tap.
Vflag_mid flag_mid 0 {mid}
Vflag_fast flag_fast 0 {fast}
Vmark_on mark_on 0 {on_time}
Vmark_hold mark_hold 0 {hold}
Vmark_after mark_after 0 {after}

* LEAKAGE INSTANCES
* Both presets off and vctl held at five levels. A voltage source pins each
* vctl, because a sense resistor leaves the operating point's voltage tolerance
* (0.5 mV at 0.5 V) on the reading.
Vhold_200 off_200 0 0.2
Vhold_270 off_270 0 0.27
Vhold_350 off_350 0 0.35
Vhold_430 off_430 0 0.43
Vhold_500 off_500 0 0.5
Xoff_200 off_200 vmid vfast low low vdd 0 ptap_filter
Xoff_270 off_270 vmid vfast low low vdd 0 ptap_filter
Xoff_350 off_350 vmid vfast low low vdd 0 ptap_filter
Xoff_430 off_430 vmid vfast low low vdd 0 ptap_filter
Xoff_500 off_500 vmid vfast low low vdd 0 ptap_filter

* At ff and -40 C the start finds no operating point without a shunt on every
* node. 1e15 ohm adds under 1 fA to any leakage reading.
.options method=trap rshunt=1e15
.tran 50p {on_time+hold+after}

.control
run

* LEAKAGE, PRESETS OFF
* Read from the transient's start, because vctl floats in a plain operating point.
let before = v(mark_on)[0] / 2
meas tran off_200 find i(vhold_200) at=$&before
meas tran off_270 find i(vhold_270) at=$&before
meas tran off_350 find i(vhold_350) at=$&before
meas tran off_430 find i(vhold_430) at=$&before
meas tran off_500 find i(vhold_500) at=$&before

* TAPS
* Read at the end of the preset, when the closed switch carries no current.
let settled_at = v(mark_on)[0] + v(mark_hold)[0] - 1e-9
meas tran vmid_tap find v(vmid) at=$&settled_at
meas tran vfast_tap find v(vfast) at=$&settled_at
meas tran vlo_tap find v(vlo) at=$&settled_at
meas tran vhi_tap find v(vhi) at=$&settled_at
meas tran supply_current find i(vsupply) at=$&settled_at

* SETTLING
let target = v(flag_mid)[0] * vmid_tap + v(flag_fast)[0] * vfast_tap
let stop = time[length(time) - 1]
echo "target = $&target"
let deviation = abs(v(vctl) - target)
meas tran settled_deviation find deviation at=$&settled_at
if settled_deviation < 0.005
  meas tran leave when deviation=0.005 cross=last
else
  echo "leave = $&stop"
end
meas tran settled find v(vctl) at=$&settled_at
meas tran held find v(vctl) at=$&stop
echo PTAP_END
.endc
.end
