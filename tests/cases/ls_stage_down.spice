* Level-shifting RC stage for the characteriser's hand calculation, input on VDD, output on VDDL:
* an ideal source scales A by the ratio of the supplies into R = 10 kohm and C = 100 fF
.subckt ls_stage_down A Y VDD VDDL VSS
CA A VSS 10f
B1 M VSS V = V(A) * V(VDDL) / V(VDD)
R1 M Y 10k
C1 Y VSS 100f
.ends ls_stage_down
