* written by `serac-miller netlist` from designs/ota3/sizing.json; rerun it to rewrite this file
.subckt ota3_pair inp inn vl vr vbp vdd
XM0 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=16
XM1 vl inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8
XM2 vr inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8
.ends
