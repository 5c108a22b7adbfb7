* ahv_fill_1: filler, rails and wells only
.subckt ahv_fill_1 VDD VDDL VSS
.ends ahv_fill_1
