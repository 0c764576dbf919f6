# ota3 limits whose dc_gain row has no min

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_125_1v08"
process = "ss"
vdd = 1.08
temp = 125

[[spec]]
name = "dc_gain"
unit = "dB"

[[spec]]
name = "phase_margin"
min = 55
unit = "deg"

[[spec]]
name = "slew_rate"
min = 100
unit = "V/us"

[[spec]]
name = "supply_current"
max = 2.5
unit = "mA"
