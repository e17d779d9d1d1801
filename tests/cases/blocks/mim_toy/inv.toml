[cell]
name = "inv"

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

# Skewed for a fast rising output, the only edge of a search

[[device]]
name = "MP"
model = "pfet_01v8_lvt"
w = 5.04
l = 0.35
d = "y"
g = "a"
s = "vdd"
b = "vdd"

[[device]]
name = "MN"
model = "nfet_01v8_lvt"
w = 0.42
l = 0.15
d = "y"
g = "a"
s = "vss"
b = "vss"

[layout]
nmos = ["MN"]
pmos = ["MP"]
