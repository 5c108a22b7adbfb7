* Level-shifting RC stage for the characteriser's hand calculation, input on VDDL, output on VDD:
* an ideal source scales A by the ratio of the supplies into R = 10 kohm and C = 100 fF
.subckt ls_stage_up A Y VDD VDDL VSS
CA A VSS 10f
B1 M VSS V = V(A) * V(VDD) / V(VDDL)
R1 M Y 10k
C1 Y VSS 100f
.ends ls_stage_up
