# A hand-written buffer with one net inside it, for the tests of the engine's parasitics
[cell]
name = "buffer"

[[port]]
name = "a"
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
name = "MP1"
model = "pfet_01v8_lvt"
w = 0.84
l = 0.35
d = "m"
g = "a"
s = "vdd"
b = "vdd"

[[device]]
name = "MN1"
model = "nfet_01v8_lvt"
w = 0.42
l = 0.15
d = "m"
g = "a"
s = "vss"
b = "vss"

[[device]]
name = "MP2"
model = "pfet_01v8_lvt"
w = 0.84
l = 0.35
d = "y"
g = "m"
s = "vdd"
b = "vdd"

[[device]]
name = "MN2"
model = "nfet_01v8_lvt"
w = 0.42
l = 0.15
d = "y"
g = "m"
s = "vss"
b = "vss"

[layout]
nmos = ["MN1", "MN2"]
pmos = ["MP1", "MP2"]
