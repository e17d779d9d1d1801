[cell]
name = "boot"

[[port]]
name = "a"
direction = "input"

[[port]]
name = "y"
direction = "output"

[[port]]
name = "vh"
direction = "input"

[[port]]
name = "t"
direction = "power"

[[port]]
name = "vss"
direction = "ground"

# The n-well and its tap are on t, a boosted node that only the block's own devices hold, and the pMOS
# source is on vh

[[device]]
name = "MP"
model = "pfet_01v8_lvt"
w = 0.84
l = 0.35
d = "y"
g = "a"
s = "vh"
b = "t"

[[device]]
name = "MN"
model = "nfet_01v8_lvt"
w = 0.84
l = 0.15
d = "y"
g = "a"
s = "vss"
b = "vss"

[layout]
nmos = [["MN"]]
pmos = [["MP"]]
