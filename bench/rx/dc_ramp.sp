Slow ramp of PAD up and down at ahv_rx_1, a second measure of the dc bench's thresholds, 50 fF on Y

xdut PAD Y VDD VDDL 0 ahv_rx_1
cload Y 0 50f

* SUPPLIES
vvdd VDD 0 {vdd}
vvddl VDDL 0 {vddl}

* RAMP
* 10 us each way, so PAD moves 0.33 mV/ns at the 3.3 V swing and the receiver follows it as in a dc sweep.
vpad PAD 0 pwl(0 0 1u 0 11u {vddl} 12u {vddl} 22u 0 23u 0)

.control
tran 1n 23u
let half = v(VDD)[0] / 2
meas tran v01_ramp find v(PAD) when v(Y)=$&half rise=1
meas tran v10_ramp find v(PAD) when v(Y)=$&half fall=1
meas tran rise_at find time when v(Y)=$&half rise=1
meas tran fall_at find time when v(Y)=$&half fall=1
.endc
.end
