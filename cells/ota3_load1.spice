* written by `serac-miller netlist` from designs/ota3/sizing.json; rerun it to rewrite this file
.subckt ota3_load1 o1p o1n vcmfb1 vdd
XM7 o1p vcmfb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=306 l=1.5 nf=68
XM8 o1n vcmfb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=306 l=1.5 nf=68
.ends
