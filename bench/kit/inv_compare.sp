* ahv_inv_1 at typ and the kit's sg13g2_inv_1 at 1.2 V, 100 ps input slew (20 to 80 %), 10 fF
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.temp 25
.include ../../build/extracted/ahv_inv_1.spice
.include sg13g2_stdcell.spice

* OURS, 3.3 V
xhv ahv_a ahv_y hv_vdd hv_vddl 0 ahv_inv_1
vhv hv_vdd 0 3.3
vhvl hv_vddl 0 1.2
vahv ahv_a 0 pwl(0 0 1n 0 1.16667n 3.3 5n 3.3 5.16667n 0)
cahv ahv_y 0 10f

* KIT, 1.2 V (its ports are Y A VDD VSS)
xlv lv_y lv_a lv_vdd 0 sg13g2_inv_1
vlv lv_vdd 0 1.2
valv lv_a 0 pwl(0 0 1n 0 1.16667n 1.2 5n 1.2 5.16667n 0)
calv lv_y 0 10f

* LEAKAGE, EACH CELL WITH A LOW AND A HIGH
xhv_low hl_a hl_y hl_vdd hl_vddl 0 ahv_inv_1
vhl hl_vdd 0 3.3
vhll hl_vddl 0 1.2
vhla hl_a 0 0
xhv_high hh_a hh_y hh_vdd hh_vddl 0 ahv_inv_1
vhh hh_vdd 0 3.3
vhhl hh_vddl 0 1.2
vhha hh_a 0 3.3
xlv_low ll_y ll_a ll_vdd 0 sg13g2_inv_1
vll ll_vdd 0 1.2
vlla ll_a 0 0
xlv_high lh_y lh_a lh_vdd 0 sg13g2_inv_1
vlh lh_vdd 0 1.2
vlha lh_a 0 1.2

.control
op
let ahv_leak_low_pw = -(3.3 * i(vhl) + 1.2 * i(vhll)) / 1e-12
let ahv_leak_high_pw = -(3.3 * i(vhh) + 1.2 * i(vhhl)) / 1e-12
let kit_leak_low_pw = -1.2 * i(vll) / 1e-12
let kit_leak_high_pw = -1.2 * i(vlh) / 1e-12
echo "leakage_pw ahv_low = $&ahv_leak_low_pw ahv_high = $&ahv_leak_high_pw kit_low = $&kit_leak_low_pw kit_high = $&kit_leak_high_pw"

tran 0.5p 9n
meas tran ahv_fall trig v(ahv_a) val=1.65 rise=1 targ v(ahv_y) val=1.65 fall=1
meas tran ahv_rise trig v(ahv_a) val=1.65 fall=1 targ v(ahv_y) val=1.65 rise=1
meas tran kit_fall trig v(lv_a) val=0.6 rise=1 targ v(lv_y) val=0.6 fall=1
meas tran kit_rise trig v(lv_a) val=0.6 fall=1 targ v(lv_y) val=0.6 rise=1
let ahv_power = -3.3 * i(vhv)
let kit_power = -1.2 * i(vlv)
meas tran ahv_energy integ ahv_power from=0.5n to=8.5n
meas tran kit_energy integ kit_power from=0.5n to=8.5n
let ahv_rise_ps = ahv_rise * 1e12
let ahv_fall_ps = ahv_fall * 1e12
let kit_rise_ps = kit_rise * 1e12
let kit_fall_ps = kit_fall * 1e12
let ahv_energy_fj = ahv_energy * 1e15
let kit_energy_fj = kit_energy * 1e15
echo "ahv_inv_1 simulated rise_ps = $&ahv_rise_ps fall_ps = $&ahv_fall_ps"
echo "sg13g2_inv_1 simulated rise_ps = $&kit_rise_ps fall_ps = $&kit_fall_ps"
echo "energy_per_cycle_fj ahv = $&ahv_energy_fj kit = $&kit_energy_fj"
.endc
.end
