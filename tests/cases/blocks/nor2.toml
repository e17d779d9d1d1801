[cell]
name = "nor2"

[[port]]
name = "a"
direction = "input"

[[port]]
name = "b"
direction = "input"

[[port]]
name = "y"
direction = "output"

[[port]]
name = "vdd"
direction = "power"

[[port]]
name = "vss"
direction = "ground"

[[device]]
name = "MPA"
model = "pfet_01v8_lvt"
w = 1.26
l = 0.35
d = "m"
g = "a"
s = "vdd"
b = "vdd"

[[device]]
name = "MPB"
model = "pfet_01v8_lvt"
w = 1.26
l = 0.35
d = "y"
g = "b"
s = "m"
b = "vdd"

[[device]]
name = "MNA"
model = "nfet_01v8_lvt"
w = 0.42
l = 0.15
d = "y"
g = "a"
s = "vss"
b = "vss"

[[device]]
name = "MNB"
model = "nfet_01v8_lvt"
w = 0.42
l = 0.15
d = "y"
g = "b"
s = "vss"
b = "vss"

[layout]
nmos = ["MNA", "MNB"]
pmos = ["MPA", "MPB"]
