* written by `serac-miller netlist` from designs/ota3/sizing.json; rerun it to rewrite this file
.subckt ota3_pair inp inn vl vr vbp vdd
XM0 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=225 l=0.5 nf=50
XM1 vl inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=126 l=0.35 nf=28
XM2 vr inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=126 l=0.35 nf=28
.ends
