[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "xx_1v0_m40"
process = "xx"
vdd = 1.0
temp = -40
