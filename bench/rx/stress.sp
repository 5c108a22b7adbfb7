Largest gate-source, gate-drain and drain-source voltage of every device of ahv_rx_1, and the furthest excursion of a node past a rail, while PAD toggles at 77 MHz, 50 fF on Y

xdut PAD Y VDD VDDL 0 ahv_rx_1
cload Y 0 50f

* SUPPLIES
vvdd VDD 0 {vdd}
vvddl VDDL 0 {vddl}

* INPUT: two periods of 13 ns with 125 ps ramps, on the VDDL swing
vpad PAD 0 pulse(0 {vddl} 1n 125p 125p 6.375n 13n)

.control
tran 20p 27.5n
define max2(a, b) ((a + b + abs(a - b)) / 2)
define peak(a, b) vecmax(abs(a - b))
let vgs_max = 0
let vgd_max = 0
let vds_max = 0

* FRONT END
let vgs = peak(v(VDD), v(PAD))
let vgd = peak(v(VDD), v(xdut.in1))
let vds = peak(v(xdut.in1), v(PAD))
let stress_npass = max2(max2(vgs, vgd), vds)
let vgs_max = max2(vgs_max, vgs)
let vgd_max = max2(vgd_max, vgd)
let vds_max = max2(vds_max, vds)

let vgs = peak(v(VDD), v(xdut.s1))
let vgd = peak(v(VDD), v(VDDL))
let vds = peak(v(VDDL), v(xdut.s1))
let stress_n2 = max2(max2(vgs, vgd), vds)
let vgs_max = max2(vgs_max, vgs)
let vgd_max = max2(vgd_max, vgd)
let vds_max = max2(vds_max, vds)

let vgs = peak(v(xdut.in1), v(xdut.s1))
let vgd = peak(v(xdut.in1), v(xdut.out1))
let vds = peak(v(xdut.out1), v(xdut.s1))
let stress_p1 = max2(max2(vgs, vgd), vds)
let vgs_max = max2(vgs_max, vgs)
let vgd_max = max2(vgd_max, vgd)
let vds_max = max2(vds_max, vds)

let vgs = peak(v(xdut.in1), v(xdut.x))
let vgd = peak(v(xdut.in1), v(xdut.out1))
let vds = peak(v(xdut.out1), v(xdut.x))
let stress_n1 = max2(max2(vgs, vgd), vds)
let vgs_max = max2(vgs_max, vgs)
let vgd_max = max2(vgd_max, vgd)
let vds_max = max2(vds_max, vds)

let vgs = vecmax(abs(v(xdut.in1)))
let vgd = peak(v(xdut.in1), v(xdut.x))
let vds = vecmax(abs(v(xdut.x)))
let stress_n1b = max2(max2(vgs, vgd), vds)
let vgs_max = max2(vgs_max, vgs)
let vgd_max = max2(vgd_max, vgd)
let vds_max = max2(vds_max, vds)

let vgs = peak(v(xdut.out1), v(xdut.x))
let vgd = peak(v(xdut.out1), v(xdut.s2))
let vds = peak(v(xdut.s2), v(xdut.x))
let stress_nhyst = max2(max2(vgs, vgd), vds)
let vgs_max = max2(vgs_max, vgs)
let vgd_max = max2(vgd_max, vgd)
let vds_max = max2(vds_max, vds)

let vgs = peak(v(VDD), v(xdut.s2))
let vgd = peak(v(VDD), v(VDDL))
let vds = peak(v(VDDL), v(xdut.s2))
let stress_n4 = max2(max2(vgs, vgd), vds)
let vgs_max = max2(vgs_max, vgs)
let vgd_max = max2(vgd_max, vgd)
let vds_max = max2(vds_max, vds)

let vgs = peak(v(xdut.out1), v(xdut.s2))
let vgd = peak(v(xdut.out1), v(xdut.out2))
let vds = peak(v(xdut.out2), v(xdut.s2))
let stress_p3 = max2(max2(vgs, vgd), vds)
let vgs_max = max2(vgs_max, vgs)
let vgd_max = max2(vgd_max, vgd)
let vds_max = max2(vds_max, vds)

let vgs = vecmax(abs(v(xdut.out1)))
let vgd = peak(v(xdut.out1), v(xdut.out2))
let vds = vecmax(abs(v(xdut.out2)))
let stress_n3 = max2(max2(vgs, vgd), vds)
let vgs_max = max2(vgs_max, vgs)
let vgd_max = max2(vgd_max, vgd)
let vds_max = max2(vds_max, vds)

* RESTORE STAGE AND OUTPUT INVERTER
let vgs = vecmax(abs(v(xdut.out1)))
let vgd = peak(v(xdut.out1), v(xdut.r))
let vds = vecmax(abs(v(xdut.r)))
let stress_nr1 = max2(max2(vgs, vgd), vds)
let vgs_max = max2(vgs_max, vgs)
let vgd_max = max2(vgd_max, vgd)
let vds_max = max2(vds_max, vds)

let vgs = vecmax(abs(v(xdut.out2)))
let vgd = peak(v(xdut.out2), v(xdut.rb))
let vds = vecmax(abs(v(xdut.rb)))
let stress_nr2 = max2(max2(vgs, vgd), vds)
let vgs_max = max2(vgs_max, vgs)
let vgd_max = max2(vgd_max, vgd)
let vds_max = max2(vds_max, vds)

let vgs = peak(v(xdut.r), v(VDD))
let vgd = peak(v(xdut.r), v(xdut.rb))
let vds = peak(v(xdut.rb), v(VDD))
let stress_pr1 = max2(max2(vgs, vgd), vds)
let vgs_max = max2(vgs_max, vgs)
let vgd_max = max2(vgd_max, vgd)
let vds_max = max2(vds_max, vds)

let vgs = peak(v(xdut.rb), v(VDD))
let vgd = peak(v(xdut.rb), v(xdut.r))
let vds = peak(v(xdut.r), v(VDD))
let stress_pr2 = max2(max2(vgs, vgd), vds)
let vgs_max = max2(vgs_max, vgs)
let vgd_max = max2(vgd_max, vgd)
let vds_max = max2(vds_max, vds)

let vgs = vecmax(abs(v(xdut.rb)))
let vgd = peak(v(xdut.rb), v(Y))
let vds = vecmax(abs(v(Y)))
let stress_ny = max2(max2(vgs, vgd), vds)
let vgs_max = max2(vgs_max, vgs)
let vgd_max = max2(vgd_max, vgd)
let vds_max = max2(vds_max, vds)

let vgs = peak(v(xdut.rb), v(VDD))
let vgd = peak(v(xdut.rb), v(Y))
let vds = peak(v(Y), v(VDD))
let stress_py = max2(max2(vgs, vgd), vds)
let vgs_max = max2(vgs_max, vgs)
let vgd_max = max2(vgd_max, vgd)
let vds_max = max2(vds_max, vds)

* UNDERSHOOT OF THE INNER NODES THAT SET THE LARGEST VOLTAGES
meas tran out1_min min v(xdut.out1)
meas tran x_min min v(xdut.x)
meas tran r_min min v(xdut.r)

* PAST A RAIL
* The top rail is VDDL, not VDD, at the 3.3 V swing with VDD at 3.0 V.
let top = max2(v(VDD), v(VDDL))
define past(a) vecmax(max2(-a, a - top))
let rail_in1 = past(v(xdut.in1))
let rail_s1 = past(v(xdut.s1))
let rail_out1 = past(v(xdut.out1))
let rail_x = past(v(xdut.x))
let rail_s2 = past(v(xdut.s2))
let rail_out2 = past(v(xdut.out2))
let rail_r = past(v(xdut.r))
let rail_rb = past(v(xdut.rb))
let rail_y = past(v(Y))
let rail_max = max2(max2(max2(rail_in1, rail_s1), max2(rail_out1, rail_x)), max2(max2(rail_s2, rail_out2), max2(max2(rail_r, rail_rb), rail_y)))

print vgs_max vgd_max vds_max rail_max
print stress_npass stress_n2 stress_p1 stress_n1 stress_n1b stress_nhyst stress_n4 stress_p3 stress_n3
print stress_nr1 stress_nr2 stress_pr1 stress_pr2 stress_ny stress_py
print rail_in1 rail_s1 rail_out1 rail_x rail_s2 rail_out2 rail_r rail_rb rail_y
.endc
.end
