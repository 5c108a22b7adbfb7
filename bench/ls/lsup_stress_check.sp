Extremes of every node of ahv_lsup_1 while A toggles, a second measure of the stress bench's vgs_max, vds_max and rail_max, 10 fF on Y

xdut A Y VDD VDDL 0 ahv_lsup_1
cload Y 0 10f

* SUPPLIES
vvdd VDD 0 {vdd}
vvddl VDDL 0 {vddl}

* INPUT: as in lsup_stress.sp
va A 0 pulse(0 {vddl} 1n 125p 125p 4.875n 10n)

.control
tran 5p 21n

* NODE EXTREMES
meas tran a_low min v(A)
meas tran a_high max v(A)
meas tran inb_low min v(xdut.INB)
meas tran inb_high max v(xdut.INB)
meas tran out_low min v(xdut.OUT)
meas tran out_high max v(xdut.OUT)
meas tran outb_low min v(xdut.OUTB)
meas tran outb_high max v(xdut.OUTB)
meas tran y_low min v(Y)
meas tran y_high max v(Y)

* Every source sits on a supply, so each gate-source and drain-source peak is the larger distance
* of the gate's or drain's extremes from that supply.
define max2(first, second) (first * (first ge second) + second * (first lt second))
let supply = v(VDD)[0]
let low = v(VDDL)[0]
let from_vss_a = max2(a_high, -a_low)
let from_vss_inb = max2(inb_high, -inb_low)
let from_vss_out = max2(out_high, -out_low)
let from_vss_outb = max2(outb_high, -outb_low)
let from_vss_y = max2(y_high, -y_low)
let from_vdd_out = max2(supply - out_low, out_high - supply)
let from_vdd_outb = max2(supply - outb_low, outb_high - supply)
let from_vdd_y = max2(supply - y_low, y_high - supply)
let from_vddl_a = max2(low - a_low, a_high - low)
let from_vddl_inb = max2(low - inb_low, inb_high - low)

* gates: A (MNI, MN1 on VSS, MPI on VDDL), INB (MN2), OUT (MP1), OUTB (MP2, MP3 on VDD, MN3 on VSS)
let check_vgs_max = max2(max2(max2(from_vss_a, from_vddl_a), max2(from_vss_inb, from_vdd_out)), max2(from_vdd_outb, from_vss_outb))

* drains: INB (MPI on VDDL, MNI on VSS), OUTB (MN1, MP1), OUT (MN2, MP2), Y (MN3, MP3)
let check_vds_max = max2(max2(max2(from_vddl_inb, from_vss_inb), max2(from_vss_outb, from_vdd_outb)), max2(max2(from_vss_out, from_vdd_out), max2(from_vss_y, from_vdd_y)))

let below = max2(max2(max2(-a_low, -inb_low), max2(-out_low, -outb_low)), -y_low)
let above = max2(max2(max2(a_high, inb_high), max2(out_high, outb_high)), y_high) - max2(supply, low)
let check_rail_max = max2(below, above)
print check_vgs_max check_vds_max check_rail_max
.endc
.end
