* written by `serac-miller netlist` from designs/ota3/sizing.json as a test view for benches/latch.sp, not a cell of the OTA; rerun it to rewrite this file
.subckt ota3_mirror_open vl vr g3b g4b o1p o1n vss
XM3a vl vl x3 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1.5 nf=12
XM4a vr vr x4 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1.5 nf=12
XM5a o1p vl x5 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1.5 nf=12
XM6a o1n vr x6 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1.5 nf=12
XM3b x3 g3b vss vss sky130_fd_pr__nfet_01v8_lvt w=54 l=0.5 nf=12
XM4b x4 g4b vss vss sky130_fd_pr__nfet_01v8_lvt w=54 l=0.5 nf=12
XM5b x5 vl vss vss sky130_fd_pr__nfet_01v8_lvt w=54 l=0.5 nf=12
XM6b x6 vr vss vss sky130_fd_pr__nfet_01v8_lvt w=54 l=0.5 nf=12
.ends
