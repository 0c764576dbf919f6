* written by `serac-miller netlist` from designs/ota3/sizing.json; rerun it to rewrite this file
.subckt ota3_cminv cmfb2 vgn vdd vss
XMI1 vgn cmfb2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4
XMI2 vgn vgn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=1 nf=1
.ends
