Largest gate-source, gate-drain and drain-source voltage of every device of ahv_lsup_1, and the furthest excursion of any node past a rail, while A toggles, 10 fF on Y

xdut A Y VDD VDDL 0 ahv_lsup_1
cload Y 0 10f

* SUPPLIES
vvdd VDD 0 {vdd}
vvddl VDDL 0 {vddl}

* INPUT: two periods of 10 ns with 100 ps edges (10 to 90 %), on the VDDL swing
va A 0 pulse(0 {vddl} 1n 125p 125p 4.875n 10n)

.control
tran 5p 21n
define max2(first, second) (first * (first ge second) + second * (first lt second))
define peak(first, second) vecmax(abs(first - second))
let vgs_max = 0
let vgd_max = 0
let vds_max = 0

* INPUT INVERTER ON VDDL
let vgs = peak(v(A), v(VDDL))
let vgd = peak(v(A), v(xdut.INB))
let vds = peak(v(xdut.INB), v(VDDL))
let stress_mpi = max2(max2(vgs, vgd), vds)
let vgs_max = max2(vgs_max, vgs)
let vgd_max = max2(vgd_max, vgd)
let vds_max = max2(vds_max, vds)

let vgs = vecmax(abs(v(A)))
let vgd = peak(v(A), v(xdut.INB))
let vds = vecmax(abs(v(xdut.INB)))
let stress_mni = max2(max2(vgs, vgd), vds)
let vgs_max = max2(vgs_max, vgs)
let vgd_max = max2(vgd_max, vgd)
let vds_max = max2(vds_max, vds)

* PULL-DOWNS
let vgs = vecmax(abs(v(A)))
let vgd = peak(v(A), v(xdut.OUTB))
let vds = vecmax(abs(v(xdut.OUTB)))
let stress_mn1 = max2(max2(vgs, vgd), vds)
let vgs_max = max2(vgs_max, vgs)
let vgd_max = max2(vgd_max, vgd)
let vds_max = max2(vds_max, vds)

let vgs = vecmax(abs(v(xdut.INB)))
let vgd = peak(v(xdut.INB), v(xdut.OUT))
let vds = vecmax(abs(v(xdut.OUT)))
let stress_mn2 = max2(max2(vgs, vgd), vds)
let vgs_max = max2(vgs_max, vgs)
let vgd_max = max2(vgd_max, vgd)
let vds_max = max2(vds_max, vds)

* CROSS-COUPLED LOADS
let vgs = peak(v(xdut.OUT), v(VDD))
let vgd = peak(v(xdut.OUT), v(xdut.OUTB))
let vds = peak(v(xdut.OUTB), v(VDD))
let stress_mp1 = max2(max2(vgs, vgd), vds)
let vgs_max = max2(vgs_max, vgs)
let vgd_max = max2(vgd_max, vgd)
let vds_max = max2(vds_max, vds)

let vgs = peak(v(xdut.OUTB), v(VDD))
let vgd = peak(v(xdut.OUTB), v(xdut.OUT))
let vds = peak(v(xdut.OUT), v(VDD))
let stress_mp2 = max2(max2(vgs, vgd), vds)
let vgs_max = max2(vgs_max, vgs)
let vgd_max = max2(vgd_max, vgd)
let vds_max = max2(vds_max, vds)

* OUTPUT INVERTER ON VDD
let vgs = vecmax(abs(v(xdut.OUTB)))
let vgd = peak(v(xdut.OUTB), v(Y))
let vds = vecmax(abs(v(Y)))
let stress_mn3 = max2(max2(vgs, vgd), vds)
let vgs_max = max2(vgs_max, vgs)
let vgd_max = max2(vgd_max, vgd)
let vds_max = max2(vds_max, vds)

let vgs = peak(v(xdut.OUTB), v(VDD))
let vgd = peak(v(xdut.OUTB), v(Y))
let vds = peak(v(Y), v(VDD))
let stress_mp3 = max2(max2(vgs, vgd), vds)
let vgs_max = max2(vgs_max, vgs)
let vgd_max = max2(vgd_max, vgd)
let vds_max = max2(vds_max, vds)

* NODES PAST A RAIL
* A is a driven node and sits exactly on VSS while low, so rail_max is never below zero.
let highest = max2(vecmax(v(VDD)), vecmax(v(VDDL)))
let rail_a = max2(-vecmin(v(A)), vecmax(v(A)) - highest)
let rail_inb = max2(-vecmin(v(xdut.INB)), vecmax(v(xdut.INB)) - highest)
let rail_out = max2(-vecmin(v(xdut.OUT)), vecmax(v(xdut.OUT)) - highest)
let rail_outb = max2(-vecmin(v(xdut.OUTB)), vecmax(v(xdut.OUTB)) - highest)
let rail_y = max2(-vecmin(v(Y)), vecmax(v(Y)) - highest)
let rail_max = max2(max2(max2(rail_a, rail_inb), max2(rail_out, rail_outb)), rail_y)
meas tran out_min min v(xdut.OUT)
meas tran out_max max v(xdut.OUT)

print vgs_max vgd_max vds_max rail_max
print stress_mpi stress_mni stress_mn1 stress_mn2 stress_mp1 stress_mp2 stress_mn3 stress_mp3
print rail_a rail_inb rail_out rail_outb rail_y
.endc
.end
