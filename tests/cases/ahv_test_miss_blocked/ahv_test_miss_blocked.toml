# Listed miss: a random cell of the router probe (seed 1, cell 51) whose nets still block one another after 64 rip-ups.
[cell]
name = "ahv_test_miss_blocked"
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
w = 0.8
l = 0.60
drain = "n0"
gate = "B"
source = "n1"
zone = "n"

[[device]]
name = "MP0"
type = "sg13_hv_pmos"
w = 0.6
l = 0.50
drain = "n3"
gate = "B"
source = "n2"
zone = "p"

[[device]]
name = "MN1"
type = "sg13_hv_nmos"
w = 1.0
l = 0.60
drain = "B"
gate = "n3"
source = "Y"
zone = "n"

[[device]]
name = "MP1"
type = "sg13_hv_pmos"
w = 2.0
l = 0.50
drain = "n1"
gate = "n3"
source = "A"
zone = "p"

[[device]]
name = "MN2"
type = "sg13_hv_nmos"
w = 0.6
l = 0.60
drain = "B"
gate = "n2"
source = "n1"
zone = "n"

[[device]]
name = "MP2"
type = "sg13_hv_pmos"
w = 0.6
l = 0.50
drain = "B"
gate = "n2"
source = "n3"
zone = "p"

[[device]]
name = "MN3"
type = "sg13_hv_nmos"
w = 0.6
l = 0.60
drain = "B"
gate = "B"
source = "Y"
zone = "n"

[[device]]
name = "MP3"
type = "sg13_hv_pmos"
w = 2.0
l = 0.50
drain = "B"
gate = "B"
source = "n0"
zone = "p"

[[device]]
name = "MN4"
type = "sg13_hv_nmos"
w = 1.0
l = 0.60
drain = "n2"
gate = "A"
source = "n3"
zone = "n"

[[device]]
name = "MP4"
type = "sg13_hv_pmos"
w = 1.0
l = 0.50
drain = "n2"
gate = "A"
source = "Y"
zone = "p"

[placement]
columns = [["MN0", "MP0"], ["MN1", "MP1"], ["MN2", "MP2"], ["MN3", "MP3"], ["MN4", "MP4"]]
