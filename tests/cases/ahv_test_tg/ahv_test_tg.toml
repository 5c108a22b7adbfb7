# A transmission gate between an inverter of its clock and an output inverter: the gate column of
# the pass pair holds an NMOS on CK and a PMOS on CKB.
[cell]
name = "ahv_test_tg"
nets = ["CKB", "M"]

[[pin]]
name = "A"
direction = "input"

[[pin]]
name = "CK"
direction = "input"

[[pin]]
name = "Y"
direction = "output"
function = "!(A & CK)"

[[device]]
name = "MNI"
type = "sg13_hv_nmos"
w = 1.0
l = 0.60
drain = "CKB"
gate = "CK"
source = "VSS"
zone = "n"

[[device]]
name = "MPI"
type = "sg13_hv_pmos"
w = 1.5
l = 0.50
drain = "CKB"
gate = "CK"
source = "VDD"
zone = "p"

[[device]]
name = "MNT"
type = "sg13_hv_nmos"
w = 1.0
l = 0.60
drain = "M"
gate = "CK"
source = "A"
zone = "n"

[[device]]
name = "MPT"
type = "sg13_hv_pmos"
w = 1.5
l = 0.50
drain = "M"
gate = "CKB"
source = "A"
zone = "p"

[[device]]
name = "MNO"
type = "sg13_hv_nmos"
w = 1.0
l = 0.60
drain = "Y"
gate = "M"
source = "VSS"
zone = "n"

[[device]]
name = "MPO"
type = "sg13_hv_pmos"
w = 1.5
l = 0.50
drain = "Y"
gate = "M"
source = "VDD"
zone = "p"

[placement]
columns = [["MNI", "MPI"], ["MNT", "MPT"], ["MNO", "MPO"]]
