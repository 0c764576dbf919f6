* the cells of device_voltage_cells.spice cut off inside dv_top
.subckt dv_leg top bottom body
XR1 top mid body sky130_fd_pr__res_high_po w=1 l=1
XR2 mid bottom body sky130_fd_pr__res_high_po w=1 l=1
.ends
.subckt dv_top a b c vss
xleg a b vss dv_leg
XC1 b c sky130_fd_pr__cap_mim_m3_1 w=1 l=1
