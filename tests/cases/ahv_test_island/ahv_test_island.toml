[cell]
name = "ahv_test_island"

[[pin]]
name = "A"
direction = "input"

[[pin]]
name = "Y"
direction = "output"
function = "!A"
supply = "VDDL"

[[device]]
name = "MN"
type = "sg13_hv_nmos"
w = 1.0
l = 0.60
drain = "Y"
gate = "A"
source = "VSS"
zone = "n"

[[device]]
name = "MPI"
type = "sg13_hv_pmos"
w = 9.0
l = 0.50
fingers = 5
drain = "Y"
gate = "A"
source = "VDDL"
zone = "island"

[placement]
columns = [["MN"], ["MPI"], ["MPI"], ["MPI"], ["MPI"], ["MPI"]]
