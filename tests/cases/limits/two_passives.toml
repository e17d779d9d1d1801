[[corner]]
name = "ss_1v0_m40"
process = "ss"
vdd = 1.0
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ss_1v0_125"
process = "ss"
vdd = 1.0
temp = 125
res = "low"
cap = "low"
