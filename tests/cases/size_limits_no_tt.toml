# ota3 limits whose corners leave out tt

[[corner]]
name = "ss_125_1v08"
process = "ss"
vdd = 1.08
temp = 125

[[corner]]
name = "ff_m40_1v32"
process = "ff"
vdd = 1.32
temp = -40

[[spec]]
name = "dc_gain"
min = 66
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
