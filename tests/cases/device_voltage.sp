device voltage deck: dv_top with each kit device as a plain element, the nfet as a unit follower of its gate

.include device_voltage_cells.spice

* stand-ins for the kit devices: the nfet holds d - s at g - b, so its source node can leave the span of the ports
.subckt sky130_fd_pr__res_high_po p n body w=1 l=1
r1 p n 1k
.ends
.subckt sky130_fd_pr__cap_mim_m3_1 top bottom w=1 l=1
c1 top bottom 1p
.ends
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b w=1 l=1 nf=1
e1 d s g b 1
.ends
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b w=1 l=1 nf=1
r1 d s 1k
.ends

.param va=0 vb=0 vc=0 vpeak=0
xdut a b c vss dv_top
va a 0 {va}
vb b 0 pulse({vb} {vpeak} 10n 1n 1n 5n 100n)
vc c 0 {vc}
vgnd vss 0 0

.control
set noaskquit
* analysis
* begin device voltage
* end device voltage
.endc
.end
