* ahv_lsup_1 and the kit's sg13g2_LevelUp at tt, 25 C, VDD 3.3 V, VDDL 1.2 V, 10 fF, 100 ps edges (10 to 90 %)
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.temp 25
.include ../../build/extracted/ahv_lsup_1.spice
.include ../../build/extracted/sg13g2_LevelUp.spice

* SWITCHING, OURS (A Y VDD VDDL VSS)
xours ours_a ours_y ours_vdd ours_vddl 0 ahv_lsup_1
vours_vdd ours_vdd 0 3.3
vours_vddl ours_vddl 0 1.2
vours_a ours_a 0 pwl(0 0 2n 0 2.125n 1.2 12n 1.2 12.125n 0)
cours ours_y 0 10f

* SWITCHING, KIT (vdd iovdd vss i o; its vdd is our VDDL and its iovdd our VDD)
xkit kit_vddl kit_vdd 0 kit_a kit_y sg13g2_LevelUp
vkit_vdd kit_vdd 0 3.3
vkit_vddl kit_vddl 0 1.2
vkit_a kit_a 0 pwl(0 0 2n 0 2.125n 1.2 12n 1.2 12.125n 0)
ckit kit_y 0 10f

* LEAKAGE, EACH CELL WITH A LOW AND A HIGH
xours_low ol_a ol_y ol_vdd ol_vddl 0 ahv_lsup_1
vol_vdd ol_vdd 0 3.3
vol_vddl ol_vddl 0 1.2
vol_a ol_a 0 0
xours_high oh_a oh_y oh_vdd oh_vddl 0 ahv_lsup_1
voh_vdd oh_vdd 0 3.3
voh_vddl oh_vddl 0 1.2
voh_a oh_a 0 1.2
xkit_low kl_vddl kl_vdd 0 kl_a kl_y sg13g2_LevelUp
vkl_vdd kl_vdd 0 3.3
vkl_vddl kl_vddl 0 1.2
vkl_a kl_a 0 0
xkit_high kh_vddl kh_vdd 0 kh_a kh_y sg13g2_LevelUp
vkh_vdd kh_vdd 0 3.3
vkh_vddl kh_vddl 0 1.2
vkh_a kh_a 0 1.2

.control
op
let ours_leak_low_pa = -(3.3 * i(vol_vdd) + 1.2 * i(vol_vddl)) / 1e-12
let ours_leak_high_pa = -(3.3 * i(voh_vdd) + 1.2 * i(voh_vddl)) / 1e-12
let kit_leak_low_pa = -(3.3 * i(vkl_vdd) + 1.2 * i(vkl_vddl)) / 1e-12
let kit_leak_high_pa = -(3.3 * i(vkh_vdd) + 1.2 * i(vkh_vddl)) / 1e-12
echo "leakage_pw ours_low = $&ours_leak_low_pa ours_high = $&ours_leak_high_pa kit_low = $&kit_leak_low_pa kit_high = $&kit_leak_high_pa"

tran 1p 22n
meas tran ours_rise trig v(ours_a) val=0.6 rise=1 targ v(ours_y) val=1.65 rise=1
meas tran ours_fall trig v(ours_a) val=0.6 fall=1 targ v(ours_y) val=1.65 fall=1
meas tran kit_rise trig v(kit_a) val=0.6 rise=1 targ v(kit_y) val=1.65 rise=1
meas tran kit_fall trig v(kit_a) val=0.6 fall=1 targ v(kit_y) val=1.65 fall=1
let ours_p_vdd = -3.3 * i(vours_vdd)
let ours_p_vddl = -1.2 * i(vours_vddl)
let kit_p_vdd = -3.3 * i(vkit_vdd)
let kit_p_vddl = -1.2 * i(vkit_vddl)
meas tran ours_e_vdd integ ours_p_vdd from=1n to=21n
meas tran ours_e_vddl integ ours_p_vddl from=1n to=21n
meas tran kit_e_vdd integ kit_p_vdd from=1n to=21n
meas tran kit_e_vddl integ kit_p_vddl from=1n to=21n
let ours_rise_ps = ours_rise * 1e12
let ours_fall_ps = ours_fall * 1e12
let kit_rise_ps = kit_rise * 1e12
let kit_fall_ps = kit_fall * 1e12
let ours_vdd_fj = ours_e_vdd * 1e15
let ours_vddl_fj = ours_e_vddl * 1e15
let kit_vdd_fj = kit_e_vdd * 1e15
let kit_vddl_fj = kit_e_vddl * 1e15
echo "delay_ps ours_rise = $&ours_rise_ps ours_fall = $&ours_fall_ps kit_rise = $&kit_rise_ps kit_fall = $&kit_fall_ps"
echo "energy_per_cycle_fj ours_vdd = $&ours_vdd_fj ours_vddl = $&ours_vddl_fj kit_vdd = $&kit_vdd_fj kit_vddl = $&kit_vddl_fj"
.endc
.end
