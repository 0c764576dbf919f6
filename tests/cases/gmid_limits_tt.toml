[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "tt_1v32"
process = "tt"
vdd = 1.32
temp = 27
