* written by `serac-miller netlist` from designs/ota3/sizing.json; rerun it to rewrite this file
.subckt ota3_mirror vl vr o1p o1n vss
XM3a vl vl x3 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1.5 nf=12
XM4a vr vr x4 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1.5 nf=12
XM5a o1p vl x5 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1.5 nf=12
XM6a o1n vr x6 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1.5 nf=12
XM3b x3 vr vss vss sky130_fd_pr__nfet_01v8_lvt w=54 l=0.5 nf=12
XM4b x4 vl vss vss sky130_fd_pr__nfet_01v8_lvt w=54 l=0.5 nf=12
XM5b x5 vl vss vss sky130_fd_pr__nfet_01v8_lvt w=54 l=0.5 nf=12
XM6b x6 vr vss vss sky130_fd_pr__nfet_01v8_lvt w=54 l=0.5 nf=12
.ends
