PAD to Y delays, rise and fall times of Y and average power of ahv_rx_1 at 77 MHz, 50 fF on Y, 100 ps input edges (10 to 90 %)

xdut PAD Y VDD VDDL 0 ahv_rx_1
cload Y 0 50f

* SUPPLIES
vvdd VDD 0 {vdd}
vvddl VDDL 0 {vddl}

* INPUT: 13 ns period, 125 ps ramps, 50 % duty at the half-swing points
vpad PAD 0 pulse(0 {vddl} 1n 125p 125p 6.375n 13n)

.control
tran 20p 27.5n
let vdd_now = v(VDD)[0]
let vddl_now = v(VDDL)[0]
let half = vdd_now / 2
let half_in = vddl_now / 2
let low = 0.1 * vdd_now
let high = 0.9 * vdd_now

* SECOND PERIOD
meas tran rise_s trig v(PAD) val=$&half_in rise=2 targ v(Y) val=$&half rise=2
meas tran fall_s trig v(PAD) val=$&half_in fall=2 targ v(Y) val=$&half fall=2
meas tran rise_time_s trig v(Y) val=$&low rise=2 targ v(Y) val=$&high rise=2
meas tran fall_time_s trig v(Y) val=$&high fall=2 targ v(Y) val=$&low fall=2

* ONE WHOLE PERIOD
meas tran vdd_a avg i(vvdd) from=14n to=27n
meas tran vddl_a avg i(vvddl) from=14n to=27n

let delay_rise_ns = rise_s * 1e9
let delay_fall_ns = fall_s * 1e9
let rise_time_ps = rise_time_s * 1e12
let fall_time_ps = fall_time_s * 1e12
let power_vdd_uw = -vdd_a * vdd_now * 1e6
let power_vddl_uw = -vddl_a * vddl_now * 1e6
print delay_rise_ns delay_fall_ns rise_time_ps fall_time_ps power_vdd_uw power_vddl_uw
.endc
.end
