# Two buffers in a row, hand-written for the tests of the engine's parasitics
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
name = "X1"
cell = "buffer"
nets = { a = "a", y = "mid", vdd = "vdd", vss = "vss" }

[[instance]]
name = "X2"
cell = "buffer"
nets = { a = "mid", y = "y", vdd = "vdd", vss = "vss" }
