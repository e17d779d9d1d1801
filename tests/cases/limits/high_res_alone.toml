[[corner]]
name = "ss_1v0_m40"
process = "ss"
vdd = 1.0
temp = -40
res = "high"
