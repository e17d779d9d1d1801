[[corner]]
name = "tt"
process = "tt"
vdd = nan
temp = 27
