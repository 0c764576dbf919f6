* written by `serac-miller netlist` from designs/ota3/sizing.json; rerun it to rewrite this file
.subckt ota3_stage2 o1p o1n o2p o2n vbp2 vcmfb2 vdd vss
XM17 tail2 vbp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1395 l=0.5 nf=310
XM9 o2n o1p tail2 vdd sky130_fd_pr__pfet_01v8_lvt w=216 l=0.5 nf=48
XM10 o2p o1n tail2 vdd sky130_fd_pr__pfet_01v8_lvt w=216 l=0.5 nf=48
XM11 o2n vcmfb2 vss vss sky130_fd_pr__nfet_01v8_lvt w=18 l=1 nf=4
XM12 o2p vcmfb2 vss vss sky130_fd_pr__nfet_01v8_lvt w=18 l=1 nf=4
.ends
