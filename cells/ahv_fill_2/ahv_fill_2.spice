* ahv_fill_2: filler, rails and wells only
.subckt ahv_fill_2 VDD VDDL VSS
.ends ahv_fill_2
