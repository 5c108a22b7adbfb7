# A random cell of the first router probe whose own-metal gap could not be closed at gate lengths of 0.45 and 0.40 um, and that routes at the rated lengths.
[cell]
name = "ahv_test_probe_gap"
nets = ["n0", "n1"]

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
drain = "n0"
gate = "n1"
source = "Y"
zone = "n"

[[device]]
name = "MP0"
type = "sg13_hv_pmos"
w = 2.0
l = 0.50
drain = "n0"
gate = "n1"
source = "n0"
zone = "p"

[[device]]
name = "MN1"
type = "sg13_hv_nmos"
w = 0.8
l = 0.60
drain = "n1"
gate = "A"
source = "Y"
zone = "n"

[[device]]
name = "MP1"
type = "sg13_hv_pmos"
w = 1.0
l = 0.50
drain = "Y"
gate = "A"
source = "n1"
zone = "p"

[[device]]
name = "MN2"
type = "sg13_hv_nmos"
w = 0.6
l = 0.60
drain = "n0"
gate = "n1"
source = "VSS"
zone = "n"

[[device]]
name = "MP2"
type = "sg13_hv_pmos"
w = 1.0
l = 0.50
drain = "n0"
gate = "n1"
source = "VDD"
zone = "p"

[[device]]
name = "MN3"
type = "sg13_hv_nmos"
w = 0.8
l = 0.60
drain = "n1"
gate = "n1"
source = "n1"
zone = "n"

[[device]]
name = "MP3"
type = "sg13_hv_pmos"
w = 0.6
l = 0.50
drain = "n0"
gate = "n1"
source = "n0"
zone = "p"

[[device]]
name = "MN4"
type = "sg13_hv_nmos"
w = 1.2
l = 0.60
drain = "n0"
gate = "A"
source = "Y"
zone = "n"

[[device]]
name = "MP4"
type = "sg13_hv_pmos"
w = 0.6
l = 0.50
drain = "n1"
gate = "A"
source = "n0"
zone = "p"

[[device]]
name = "MN5"
type = "sg13_hv_nmos"
w = 1.0
l = 0.60
drain = "n0"
gate = "B"
source = "n0"
zone = "n"

[[device]]
name = "MP5"
type = "sg13_hv_pmos"
w = 1.0
l = 0.50
drain = "Y"
gate = "B"
source = "n0"
zone = "p"

[placement]
columns = [["MN0", "MP0"], ["MN1", "MP1"], ["MN2", "MP2"], ["MN3", "MP3"], ["MN4", "MP4"], ["MN5", "MP5"]]
