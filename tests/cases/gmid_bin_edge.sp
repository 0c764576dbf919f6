bin check: devices whose L or W lies exactly on a model bin edge
.include corner.spice

vg g 0 0.7
vd d 0 0.6
xn1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.5 w=2 nf=1
xn2 d g 0 0 sky130_fd_pr__nfet_01v8_lvt l=2 w=3 nf=1
xp1 0 0 d d sky130_fd_pr__pfet_01v8_lvt l=1 w=2 nf=1

.control
op
showmod m.xn1.msky130_fd_pr__nfet_01v8_lvt : lmin lmax wmin wmax
showmod m.xn2.msky130_fd_pr__nfet_01v8_lvt : lmin lmax wmin wmax
showmod m.xp1.msky130_fd_pr__pfet_01v8_lvt : lmin lmax wmin wmax
echo "devices = 3"
.endc
.end
