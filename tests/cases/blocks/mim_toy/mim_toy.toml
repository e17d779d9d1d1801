[cell]
name = "mim_toy"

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
name = "B1"
cell = "boot"
nets = { a = "m", y = "y", vh = "vdd", t = "tw", vss = "vss" }
well = true
row = 0
order = 1

[[instance]]
name = "C1"
cell = "cap5"
nets = { top = "y", bottom = "m" }
row = 1
order = 0

[layout]
top = ["y"]
bottom = ["a", "vdd", "vss"]
