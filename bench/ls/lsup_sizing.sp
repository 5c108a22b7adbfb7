ahv_lsup_1 pre-layout sizing: output levels and delays at one point, 10 fF, 100 ps input edges

* POINT AND SIZES (ls_sizing.py rewrites these four lines)
.lib cornerMOShv.lib mos_tt
.temp 25
.param vdd=3.6 vddl=1.08
.param wn=3.6 wn_ng=2 wp=0.3 wp_ng=1 lp=0.6 wpi=5.4 wpi_ng=3 wni=1.8 wni_ng=1 wn3=1.8 wn3_ng=1 wp3=3.3 wp3_ng=2

* SHIFTER
xmpi inb a vddl vddl sg13_hv_pmos w={wpi*1e-6} l=0.50u ng={wpi_ng}
xmni inb a 0 0 sg13_hv_nmos w={wni*1e-6} l=0.60u ng={wni_ng}
xmn1 outb a 0 0 sg13_hv_nmos w={wn*1e-6} l=0.60u ng={wn_ng}
xmn2 out inb 0 0 sg13_hv_nmos w={wn*1e-6} l=0.60u ng={wn_ng}
xmp1 outb out vdd vdd sg13_hv_pmos w={wp*1e-6} l={lp*1e-6} ng={wp_ng}
xmp2 out outb vdd vdd sg13_hv_pmos w={wp*1e-6} l={lp*1e-6} ng={wp_ng}
xmn3 y outb 0 0 sg13_hv_nmos w={wn3*1e-6} l=0.60u ng={wn3_ng}
xmp3 y outb vdd vdd sg13_hv_pmos w={wp3*1e-6} l=0.50u ng={wp3_ng}
cload y 0 10f

* SUPPLIES AND INPUT
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
va a 0 pwl(0 0 2n 0 2.125n {vddl} 12n {vddl} 12.125n 0)

.control
tran 1p 22n
let half = v(vdd)[0] / 2
let half_in = v(vddl)[0] / 2
meas tran rise_s trig v(a) val=$&half_in rise=1 targ v(y) val=$&half rise=1
meas tran fall_s trig v(a) val=$&half_in fall=1 targ v(y) val=$&half fall=1
meas tran y_high find v(y) at=11.9n
meas tran y_low find v(y) at=21.9n
let delay_rise_ns = rise_s * 1e9
let delay_fall_ns = fall_s * 1e9
let high_share = y_high / v(vdd)[0]
let low_share = abs(y_low) / v(vdd)[0]
print delay_rise_ns delay_fall_ns high_share low_share
.endc
.end
