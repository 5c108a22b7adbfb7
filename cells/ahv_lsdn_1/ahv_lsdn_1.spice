* ahv_lsdn_1: down level shifter, Y = A, A on the VDD swing, Y on VDDL
.subckt ahv_lsdn_1 A Y VDD VDDL VSS
XMN1 INB A VSS VSS sg13_hv_nmos w=1.0u l=0.60u ng=1 m=1
XMP1 INB A VDDL VDDL sg13_hv_pmos w=3.6u l=0.50u ng=2 m=1
XMP2 Y INB VDDL VDDL sg13_hv_pmos w=5.4u l=0.50u ng=3 m=1
XMN2 Y INB VSS VSS sg13_hv_nmos w=2.4u l=0.60u ng=2 m=1
.ends ahv_lsdn_1
