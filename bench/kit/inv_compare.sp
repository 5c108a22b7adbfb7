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

.control
tran 0.5p 9n
meas tran ahv_fall trig v(ahv_a) val=1.65 rise=1 targ v(ahv_y) val=1.65 fall=1
meas tran ahv_rise trig v(ahv_a) val=1.65 fall=1 targ v(ahv_y) val=1.65 rise=1
meas tran kit_fall trig v(lv_a) val=0.6 rise=1 targ v(lv_y) val=0.6 fall=1
meas tran kit_rise trig v(lv_a) val=0.6 fall=1 targ v(lv_y) val=0.6 rise=1
let ahv_rise_ps = ahv_rise * 1e12
let ahv_fall_ps = ahv_fall * 1e12
let kit_rise_ps = kit_rise * 1e12
let kit_fall_ps = kit_fall * 1e12
echo "ahv_inv_1 simulated rise_ps = $&ahv_rise_ps fall_ps = $&ahv_fall_ps"
echo "sg13g2_inv_1 simulated rise_ps = $&kit_rise_ps fall_ps = $&kit_fall_ps"
.endc
.end
