* written by `serac-miller netlist` from designs/ota3/sizing.json; rerun it to rewrite this file
.subckt ota3_stage1 inp inn o1p o1n vl vr vbp vcmfb1 vdd vss
x1 inp inn vl vr vbp vdd ota3_pair
x2 vl vr o1p o1n vss ota3_mirror
x3 o1p o1n vcmfb1 vdd ota3_load1
.ends
