# A random cell of the first router probe that still blocked one net after 64 rip-ups at gate lengths of 0.45 and 0.40 um, and routes at the rated lengths.
[cell]
name = "ahv_test_probe_limit"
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
drain = "n2"
gate = "A"
source = "n1"
zone = "n"

[[device]]
name = "MP0"
type = "sg13_hv_pmos"
w = 2.0
l = 0.50
drain = "n3"
gate = "A"
source = "Y"
zone = "p"

[[device]]
name = "MN1"
type = "sg13_hv_nmos"
w = 0.6
l = 0.60
drain = "n3"
gate = "n2"
source = "n0"
zone = "n"

[[device]]
name = "MP1"
type = "sg13_hv_pmos"
w = 2.0
l = 0.50
drain = "n1"
gate = "n2"
source = "n0"
zone = "p"

[[device]]
name = "MN2"
type = "sg13_hv_nmos"
w = 0.6
l = 0.60
drain = "n1"
gate = "B"
source = "n0"
zone = "n"

[[device]]
name = "MP2"
type = "sg13_hv_pmos"
w = 1.0
l = 0.50
drain = "n2"
gate = "B"
source = "Y"
zone = "p"

[[device]]
name = "MN3"
type = "sg13_hv_nmos"
w = 0.8
l = 0.60
drain = "n3"
gate = "n1"
source = "n1"
zone = "n"

[[device]]
name = "MP3"
type = "sg13_hv_pmos"
w = 0.6
l = 0.50
drain = "n1"
gate = "n1"
source = "n3"
zone = "p"

[[device]]
name = "MN4"
type = "sg13_hv_nmos"
w = 1.2
l = 0.60
drain = "n1"
gate = "B"
source = "n3"
zone = "n"

[[device]]
name = "MP4"
type = "sg13_hv_pmos"
w = 2.0
l = 0.50
drain = "Y"
gate = "B"
source = "n0"
zone = "p"

[placement]
columns = [["MN0", "MP0"], ["MN1", "MP1"], ["MN2", "MP2"], ["MN3", "MP3"], ["MN4", "MP4"]]
