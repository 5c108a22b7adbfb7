* ahv_fill_8: filler, rails and wells only
.subckt ahv_fill_8 VDD VDDL VSS
.ends ahv_fill_8
