* RC stage for the characteriser's hand calculation: R = 10 kohm, C = 100 fF, so RC = 1 ns plus the load
.subckt rc_stage A Y VDD VDDL VSS
R1 A Y 10k
C1 Y VSS 100f
.ends rc_stage
