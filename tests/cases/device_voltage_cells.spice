* a top cell over one subcell, for the device voltage block; its deck gives each kit device as a plain element
.subckt dv_leg top bottom body
XR1 top mid body sky130_fd_pr__res_high_po w=1 l=1
XR2 mid bottom body sky130_fd_pr__res_high_po w=1 l=1
.ends
.subckt dv_top a b c vss
xleg a b vss dv_leg
XC1 b c sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XM1 c a inner vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1
XM2 inner inner vss vss sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1
.ends
