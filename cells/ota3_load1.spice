* written by `serac-miller netlist` from designs/ota3/sizing.json; rerun it to rewrite this file
.subckt ota3_load1 o1p o1n vcmfb1 vdd
XM7 o1p vcmfb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=126 l=2 nf=28
XM8 o1n vcmfb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=126 l=2 nf=28
.ends
