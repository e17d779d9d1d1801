kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_1v8_0"
process = "tt"
vdd = 1.8
temp = 0

[[corner]]
name = "ss_1v6_85"
process = "ss"
vdd = 1.6
temp = 85
res = "high"
cap = "high"
