* ahv_test_tg: a transmission gate on CK and CKB between a clock inverter and an output inverter
.subckt ahv_test_tg A CK Y VDD VDDL VSS
XMNI CKB CK VSS VSS sg13_hv_nmos w=1.0u l=0.60u ng=1 m=1
XMPI CKB CK VDD VDD sg13_hv_pmos w=1.5u l=0.50u ng=1 m=1
XMNT M CK A VSS sg13_hv_nmos w=1.0u l=0.60u ng=1 m=1
XMPT M CKB A VDD sg13_hv_pmos w=1.5u l=0.50u ng=1 m=1
XMNO Y M VSS VSS sg13_hv_nmos w=1.0u l=0.60u ng=1 m=1
XMPO Y M VDD VDD sg13_hv_pmos w=1.5u l=0.50u ng=1 m=1
.ends ahv_test_tg
