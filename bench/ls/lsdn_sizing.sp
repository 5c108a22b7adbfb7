ahv_lsdn_1 pre-layout sizing: output levels and delays at one point, 10 fF, 100 ps input edges

* POINT AND SIZES (ls_sizing.py rewrites these four lines)
.lib cornerMOShv.lib mos_tt
.temp 25
.param vdd=3.6 vddl=1.08
.param wn1=1.0 wn1_ng=1 wp1=1.8 wp1_ng=1 wn2=1.8 wn2_ng=1 wp2=3.6 wp2_ng=2

* SHIFTER
xmn1 inb a 0 0 sg13_hv_nmos w={wn1*1e-6} l=0.60u ng={wn1_ng}
xmp1 inb a vddl vddl sg13_hv_pmos w={wp1*1e-6} l=0.50u ng={wp1_ng}
xmp2 y inb vddl vddl sg13_hv_pmos w={wp2*1e-6} l=0.50u ng={wp2_ng}
xmn2 y inb 0 0 sg13_hv_nmos w={wn2*1e-6} l=0.60u ng={wn2_ng}
cload y 0 10f

* SUPPLIES AND INPUT
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
va a 0 pwl(0 0 2n 0 2.125n {vdd} 12n {vdd} 12.125n 0)

.control
tran 1p 22n
let half_in = v(vdd)[0] / 2
let half = v(vddl)[0] / 2
meas tran rise_s trig v(a) val=$&half_in rise=1 targ v(y) val=$&half rise=1
meas tran fall_s trig v(a) val=$&half_in fall=1 targ v(y) val=$&half fall=1
meas tran y_high find v(y) at=11.9n
meas tran y_low find v(y) at=21.9n
let delay_rise_ns = rise_s * 1e9
let delay_fall_ns = fall_s * 1e9
let high_share = y_high / v(vddl)[0]
let low_share = abs(y_low) / v(vddl)[0]
print delay_rise_ns delay_fall_ns high_share low_share
.endc
.end
