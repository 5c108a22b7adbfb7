Output levels and delays of ahv_lsdn_1, 10 fF load, 100 ps input edges (10 to 90 %)

xdut A Y VDD VDDL 0 ahv_lsdn_1
cload Y 0 10f

* SUPPLIES
vvdd VDD 0 {vdd}
vvddl VDDL 0 {vddl}

* INPUT: A rises at 2 ns and falls at 12 ns, on the VDD swing
va A 0 pwl(0 0 2n 0 2.125n {vdd} 12n {vdd} 12.125n 0)

.control
tran 1p 22n
let vdd_now = v(VDD)[0]
let vddl_now = v(VDDL)[0]
let half_in = vdd_now / 2
let half = vddl_now / 2
meas tran rise_s trig v(A) val=$&half_in rise=1 targ v(Y) val=$&half rise=1
meas tran fall_s trig v(A) val=$&half_in fall=1 targ v(Y) val=$&half fall=1
meas tran y_after_rise find v(Y) at=11.9n
meas tran y_after_fall find v(Y) at=21.9n
let delay_rise_ns = rise_s * 1e9
let delay_fall_ns = fall_s * 1e9
let high_share = y_after_rise / vddl_now
let low_share = abs(y_after_fall) / vddl_now
print delay_rise_ns delay_fall_ns high_share low_share
.endc
.end
