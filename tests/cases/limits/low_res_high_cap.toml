[[corner]]
name = "ff_1v4_m40"
process = "ff"
vdd = 1.4
temp = -40
res = "low"
cap = "high"
