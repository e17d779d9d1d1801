[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ff_1v4_125"
process = "ff"
vdd = 1.4
temp = 125
res = "nom"
cap = "low"
