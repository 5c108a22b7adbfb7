* ahv_fill_4: filler, rails and wells only
.subckt ahv_fill_4 VDD VDDL VSS
.ends ahv_fill_4
