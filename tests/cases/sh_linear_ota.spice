* a linear stand-in for ota3 in the sh bench: one transconductance stage whose output cm an ideal loop holds,
* and the inner nodes and devices that the bench probes held at fixed points
.subckt ota3 inp inn outp outn vdd vss vocm vicm phi1 phi1b phi2 phi2b cmfb1 cmfb2
gp vss outp inp inn {lin_gm}
gn vss outn inn inp {lin_gm}
rp outp vocm {lin_ro}
rn outn vocm {lin_ro}
bcmp outp vss i = 10m * ((v(outp) + v(outn)) / 2 - v(vocm))
bcmn outn vss i = 10m * ((v(outp) + v(outn)) / 2 - v(vocm))
cinp inp vss {lin_cin}
cinn inn vss {lin_cin}
vvicm vicm vss {lin_vicm}
vo1p o1p vss 0.5
vo1n o1n vss 0.5
vref vref1 vss 0.5
vc1 vc1 vss 0.6
vc2 vc2 vss 0.6
rf1 cmfb1 vss 1meg
rf2 cmfb2 vss 1meg
xs1 vdd vss ota3_lin_stage1
.ends

.subckt ota3_lin_stage1 vdd vss
x2 vdd vss ota3_lin_mirror
.ends

.subckt ota3_lin_mirror vdd vss
vg gate vss 0.6
xm5a vdd gate vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
xm6a vdd gate vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
.ends
