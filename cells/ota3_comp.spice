* written by `serac-miller netlist` from designs/ota3/sizing.json; rerun it to rewrite this file
.subckt ota3_comp o1p o1n o2p o2n outp outn
XCm1a o1p outn sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCm1b o1n outp sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCm2a o2p outn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCm2b o2n outp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends
