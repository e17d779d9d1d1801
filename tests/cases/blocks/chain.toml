[cell]
name = "chain"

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

[[instance]]
name = "I1"
cell = "inv"
nets = { a = "a", y = "m", vdd = "vdd", vss = "vss" }
row = 0
order = 0

[[instance]]
name = "I2"
cell = "inv"
nets = { a = "m", y = "y", vdd = "vdd", vss = "vss" }
row = 1
order = 0
mirror = "x"

[[instance]]
name = "G1"
cell = "nand2"
nets = { a = "m", b = "a", vdd = "vdd", vss = "vss" }
row = 0
order = 1
open = ["y"]

[layout]
top = ["y"]
bottom = ["a", "vdd", "vss"]
