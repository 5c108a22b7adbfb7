* ahv_tap_1: NWell tie to VDD and substrate tie to VSS, no devices
.subckt ahv_tap_1 VDD VDDL VSS
.ends ahv_tap_1
