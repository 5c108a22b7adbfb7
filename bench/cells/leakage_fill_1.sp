Supply leakage of ahv_fill_1

xcell VDD VDDL 0 ahv_fill_1

* SUPPLIES
vdd VDD 0 {vdd}
vddl VDDL 0 {vddl}

.control
op

* CURRENT DRAWN IN PICOAMPERES
* The magnitude is taken because current flowing back into a supply is a fault too.
let vdd_pa = abs(i(vdd)) * 1e12
let vddl_pa = abs(i(vddl)) * 1e12
print vdd_pa vddl_pa
.endc
.end
