* ahv_lsdn_1 at tt, 25 C, VDD 3.3 V, VDDL 1.2 V, 10 fF, 100 ps edges (10 to 90 %)
.lib cornerMOShv.lib mos_tt
.temp 25
.include ../../build/extracted/ahv_lsdn_1.spice

* SWITCHING (A Y VDD VDDL VSS)
xours ours_a ours_y ours_vdd ours_vddl 0 ahv_lsdn_1
vours_vdd ours_vdd 0 3.3
vours_vddl ours_vddl 0 1.2
vours_a ours_a 0 pwl(0 0 2n 0 2.125n 3.3 12n 3.3 12.125n 0)
cours ours_y 0 10f

* LEAKAGE WITH A LOW AND A HIGH
xours_low ol_a ol_y ol_vdd ol_vddl 0 ahv_lsdn_1
vol_vdd ol_vdd 0 3.3
vol_vddl ol_vddl 0 1.2
vol_a ol_a 0 0
xours_high oh_a oh_y oh_vdd oh_vddl 0 ahv_lsdn_1
voh_vdd oh_vdd 0 3.3
voh_vddl oh_vddl 0 1.2
voh_a oh_a 0 3.3

.control
op
let ours_leak_low_pw = -(3.3 * i(vol_vdd) + 1.2 * i(vol_vddl)) / 1e-12
let ours_leak_high_pw = -(3.3 * i(voh_vdd) + 1.2 * i(voh_vddl)) / 1e-12
echo "leakage_pw ours_low = $&ours_leak_low_pw ours_high = $&ours_leak_high_pw"

tran 1p 22n
meas tran ours_rise trig v(ours_a) val=1.65 rise=1 targ v(ours_y) val=0.6 rise=1
meas tran ours_fall trig v(ours_a) val=1.65 fall=1 targ v(ours_y) val=0.6 fall=1
let ours_p_vdd = -3.3 * i(vours_vdd)
let ours_p_vddl = -1.2 * i(vours_vddl)
meas tran ours_e_vdd integ ours_p_vdd from=1n to=21n
meas tran ours_e_vddl integ ours_p_vddl from=1n to=21n
let ours_rise_ps = ours_rise * 1e12
let ours_fall_ps = ours_fall * 1e12
let ours_vdd_fj = ours_e_vdd * 1e15
let ours_vddl_fj = ours_e_vddl * 1e15
echo "delay_ps ours_rise = $&ours_rise_ps ours_fall = $&ours_fall_ps"
echo "energy_per_cycle_fj ours_vdd = $&ours_vdd_fj ours_vddl = $&ours_vddl_fj"
.endc
.end
