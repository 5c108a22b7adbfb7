# Three columns whose nets, routed in the router's order, block one another until one is ripped up.
[cell]
name = "ahv_test_ripup"
nets = ["n0", "n1", "n2", "n3"]

[[pin]]
name = "A"
direction = "input"

[[pin]]
name = "B"
direction = "input"

[[pin]]
name = "Y"
direction = "output"
function = "A"

[[device]]
name = "MN0"
type = "sg13_hv_nmos"
w = 1.0
l = 0.45
drain = "n2"
gate = "B"
source = "n1"
zone = "n"

[[device]]
name = "MP0"
type = "sg13_hv_pmos"
w = 2.0
l = 0.40
drain = "Y"
gate = "B"
source = "n3"
zone = "p"

[[device]]
name = "MN1"
type = "sg13_hv_nmos"
w = 0.8
l = 0.45
drain = "n2"
gate = "n2"
source = "n0"
zone = "n"

[[device]]
name = "MP1"
type = "sg13_hv_pmos"
w = 2.0
l = 0.40
drain = "n2"
gate = "n2"
source = "Y"
zone = "p"

[[device]]
name = "MN2"
type = "sg13_hv_nmos"
w = 0.8
l = 0.45
drain = "n3"
gate = "A"
source = "Y"
zone = "n"

[[device]]
name = "MP2"
type = "sg13_hv_pmos"
w = 0.6
l = 0.40
drain = "n0"
gate = "A"
source = "n1"
zone = "p"

[placement]
columns = [["MN0", "MP0"], ["MN1", "MP1"], ["MN2", "MP2"]]
