[[corner]]
name = "tt_1v8_27"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "tt_1v75_27"
process = "tt"
vdd = 1.75
temp = 27
