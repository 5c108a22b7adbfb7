# A random cell of the router probe (seed 1, cell 110) whose nets, routed in the router's order, block one another until one is ripped up.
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
w = 1.2
l = 0.60
drain = "n1"
gate = "n0"
source = "n0"
zone = "n"

[[device]]
name = "MP0"
type = "sg13_hv_pmos"
w = 2.0
l = 0.50
drain = "n3"
gate = "n0"
source = "A"
zone = "p"

[[device]]
name = "MN1"
type = "sg13_hv_nmos"
w = 0.8
l = 0.60
drain = "A"
gate = "n0"
source = "n1"
zone = "n"

[[device]]
name = "MP1"
type = "sg13_hv_pmos"
w = 2.0
l = 0.50
drain = "Y"
gate = "n0"
source = "Y"
zone = "p"

[[device]]
name = "MN2"
type = "sg13_hv_nmos"
w = 1.2
l = 0.60
drain = "A"
gate = "n3"
source = "n2"
zone = "n"

[[device]]
name = "MP2"
type = "sg13_hv_pmos"
w = 2.0
l = 0.50
drain = "n0"
gate = "n3"
source = "B"
zone = "p"

[[device]]
name = "MN3"
type = "sg13_hv_nmos"
w = 0.6
l = 0.60
drain = "n2"
gate = "n1"
source = "A"
zone = "n"

[[device]]
name = "MP3"
type = "sg13_hv_pmos"
w = 0.6
l = 0.50
drain = "n0"
gate = "n1"
source = "Y"
zone = "p"

[placement]
columns = [["MN0", "MP0"], ["MN1", "MP1"], ["MN2", "MP2"], ["MN3", "MP3"]]
