* written by `serac-miller netlist` from designs/ota3/sizing.json; rerun it to rewrite this file
.subckt ota3_stage3 o2p o2n outp outn vbp3 vdd vss
XM13 outn o2p vss vss sky130_fd_pr__nfet_01v8_lvt w=72 l=0.25 nf=16
XM14 outp o2n vss vss sky130_fd_pr__nfet_01v8_lvt w=72 l=0.25 nf=16
XM15 outn vbp3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=450 l=0.75 nf=100
XM16 outp vbp3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=450 l=0.75 nf=100
.ends
