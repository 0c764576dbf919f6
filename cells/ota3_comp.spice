* written by `serac-miller netlist` from designs/ota3/sizing.json; rerun it to rewrite this file
.subckt ota3_comp o1p o1n o2p o2n outp outn
XCm1a_1 o1p outn sky130_fd_pr__cap_mim_m3_1 w=29.87 l=29.87
XCm1a_2 o1p outn sky130_fd_pr__cap_mim_m3_1 w=29.87 l=29.87
XCm1a_3 o1p outn sky130_fd_pr__cap_mim_m3_1 w=29.87 l=29.87
XCm1a_4 o1p outn sky130_fd_pr__cap_mim_m3_1 w=29.87 l=29.87
XCm1b_1 o1n outp sky130_fd_pr__cap_mim_m3_1 w=29.87 l=29.87
XCm1b_2 o1n outp sky130_fd_pr__cap_mim_m3_1 w=29.87 l=29.87
XCm1b_3 o1n outp sky130_fd_pr__cap_mim_m3_1 w=29.87 l=29.87
XCm1b_4 o1n outp sky130_fd_pr__cap_mim_m3_1 w=29.87 l=29.87
XCm2a o2p outn sky130_fd_pr__cap_mim_m3_1 w=25.7 l=25.7
XCm2b o2n outp sky130_fd_pr__cap_mim_m3_1 w=25.7 l=25.7
.ends
