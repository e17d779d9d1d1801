[cell]
name = "cap5"

[[port]]
name = "top"
direction = "inout"

[[port]]
name = "bottom"
direction = "inout"

[[device]]
name = "C1"
model = "cap_mim_m3_1"
w = 5
l = 5
top = "top"
bottom = "bottom"

[layout]
