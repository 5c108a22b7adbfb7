Largest gate-source, gate-drain and drain-source voltage of every device of ahv_lsdn_1, and the furthest excursion of any node past a rail, while A toggles, 10 fF on Y

xdut A Y VDD VDDL 0 ahv_lsdn_1
cload Y 0 10f

* SUPPLIES
vvdd VDD 0 {vdd}
vvddl VDDL 0 {vddl}

* INPUT: two periods of 10 ns with 100 ps edges (10 to 90 %), on the VDD swing
va A 0 pulse(0 {vdd} 1n 125p 125p 4.875n 10n)

.control
tran 5p 21n
define max2(first, second) (first * (first ge second) + second * (first lt second))
define peak(first, second) vecmax(abs(first - second))
let vgs_max = 0
let vgd_max = 0
let vds_max = 0

* INPUT INVERTER ON VDDL
let vgs_mn1 = vecmax(abs(v(A)))
let vgd_mn1 = peak(v(A), v(xdut.INB))
let vds_mn1 = vecmax(abs(v(xdut.INB)))
let vgs_max = max2(vgs_max, vgs_mn1)
let vgd_max = max2(vgd_max, vgd_mn1)
let vds_max = max2(vds_max, vds_mn1)

let vgs_mp1 = peak(v(A), v(VDDL))
let vgd_mp1 = peak(v(A), v(xdut.INB))
let vds_mp1 = peak(v(xdut.INB), v(VDDL))
let vgs_max = max2(vgs_max, vgs_mp1)
let vgd_max = max2(vgd_max, vgd_mp1)
let vds_max = max2(vds_max, vds_mp1)

* OUTPUT INVERTER ON VDDL
let vgs_mp2 = peak(v(xdut.INB), v(VDDL))
let vgd_mp2 = peak(v(xdut.INB), v(Y))
let vds_mp2 = peak(v(Y), v(VDDL))
let vgs_max = max2(vgs_max, vgs_mp2)
let vgd_max = max2(vgd_max, vgd_mp2)
let vds_max = max2(vds_max, vds_mp2)

let vgs_mn2 = vecmax(abs(v(xdut.INB)))
let vgd_mn2 = peak(v(xdut.INB), v(Y))
let vds_mn2 = vecmax(abs(v(Y)))
let vgs_max = max2(vgs_max, vgs_mn2)
let vgd_max = max2(vgd_max, vgd_mn2)
let vds_max = max2(vds_max, vds_mn2)

* NODES PAST A RAIL
* A is a driven node and sits exactly on VSS while low, so rail_max is never below zero.
let highest = max2(vecmax(v(VDD)), vecmax(v(VDDL)))
let rail_a = max2(-vecmin(v(A)), vecmax(v(A)) - highest)
let rail_inb = max2(-vecmin(v(xdut.INB)), vecmax(v(xdut.INB)) - highest)
let rail_y = max2(-vecmin(v(Y)), vecmax(v(Y)) - highest)
let rail_max = max2(max2(rail_a, rail_inb), rail_y)

print vgs_max vgd_max vds_max rail_max
print vgs_mn1 vgd_mn1 vds_mn1
print vgs_mp1 vgd_mp1 vds_mp1
print vgs_mp2 vgd_mp2 vds_mp2
print vgs_mn2 vgd_mn2 vds_mn2
print rail_a rail_inb rail_y
.endc
.end
