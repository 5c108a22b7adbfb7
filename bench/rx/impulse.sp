Impulses on a steady 0 and a steady 1 at PAD of ahv_rx_1, half the pad swing and 1.65 V, 500 ps wide with 100 ps edges, 50 fF on Y

xdut PAD Y VDD VDDL 0 ahv_rx_1
cload Y 0 50f

* SUPPLIES
vvdd VDD 0 {vdd}
vvddl VDDL 0 {vddl}

* IMPULSES
* Ramps of 125 ps give 100 ps from 10 to 90 %, and a 375 ps top gives 500 ps at half height.
* PAD settles for 5 ns at each level before its impulse, and Y is watched from 0.5 ns before it to 0.5 ns before the next edge.
.param half_swing = {vddl / 2}
.param fixed = 1.65
vpad PAD 0 pwl(
+ 0 {vddl} 1n {vddl} 1.125n 0
+ 6n 0 6.125n {half_swing} 6.5n {half_swing} 6.625n 0
+ 12n 0 12.125n {vddl}
+ 17n {vddl} 17.125n {vddl - half_swing} 17.5n {vddl - half_swing} 17.625n {vddl}
+ 23n {vddl} 23.125n 0
+ 28n 0 28.125n {fixed} 28.5n {fixed} 28.625n 0
+ 34n 0 34.125n {vddl}
+ 39n {vddl} 39.125n {vddl - fixed} 39.5n {vddl - fixed} 39.625n {vddl})

.control
tran 20p 44.7n
let vdd_now = v(VDD)[0]

meas tran y_max_0 max v(Y) from=5.5n to=11.5n
meas tran y_min_1 min v(Y) from=16.5n to=22.5n
meas tran y_max_0_fixed max v(Y) from=27.5n to=33.5n
meas tran y_min_1_fixed min v(Y) from=38.5n to=44.5n

let impulse_steady_0 = abs(y_max_0) / vdd_now
let impulse_steady_1 = abs(vdd_now - y_min_1) / vdd_now
let impulse_1p65_steady_0 = abs(y_max_0_fixed) / vdd_now
let impulse_1p65_steady_1 = abs(vdd_now - y_min_1_fixed) / vdd_now
print impulse_steady_0 impulse_steady_1 impulse_1p65_steady_0 impulse_1p65_steady_1
.endc
.end
