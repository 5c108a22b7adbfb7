* CMOS stage of hv devices for the characteriser's energy test, the inverter's devices as a schematic
.subckt cmos_stage A Y VDD VDDL VSS
XMN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.60u ng=1 m=1
XMP Y A VDD VDD sg13_hv_pmos w=2.4u l=0.50u ng=1 m=1
.ends cmos_stage
