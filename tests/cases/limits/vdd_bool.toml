[[corner]]
name = "tt"
process = "tt"
vdd = true
temp = 27
