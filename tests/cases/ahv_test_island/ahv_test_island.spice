* ahv_test_island: inverter with its PMOS in a VDDL island, Y = !A on the VDDL swing
.subckt ahv_test_island A Y VDD VDDL VSS
XMN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.60u ng=1 m=1
XMPI Y A VDDL VDDL sg13_hv_pmos w=9.0u l=0.50u ng=5 m=1
.ends ahv_test_island
