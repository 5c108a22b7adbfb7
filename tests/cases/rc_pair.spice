* Two RC stages from one input for the characteriser's load limits: Y through 10 kohm and Z through
* 8 kohm, each into 100 fF, so their 20 to 80 % slews are 1.386 R (100 fF + load)
.subckt rc_pair A Y Z VDD VDDL VSS
RY A Y 10k
CY Y VSS 100f
RZ A Z 8k
CZ Z VSS 100f
.ends rc_pair
