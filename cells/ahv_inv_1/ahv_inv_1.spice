* ahv_inv_1: thick-oxide inverter, Y = !A
.subckt ahv_inv_1 A Y VDD VDDL VSS
XMN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.60u ng=1 m=1
XMP Y A VDD VDD sg13_hv_pmos w=2.4u l=0.50u ng=1 m=1
.ends ahv_inv_1
