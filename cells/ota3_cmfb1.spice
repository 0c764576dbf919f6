* written by `serac-miller netlist` from designs/ota3/sizing.json; rerun it to rewrite this file
.subckt ota3_cmfb1 o1p o1n vref1 vc1 cmfb1 phi1 phi1b phi2 phi2b vdd vss
XCc1a cmfb1 o1p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc1b cmfb1 o1n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCs1a sbp sap sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCs1b sbn san sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XS11n sap phi1 vref1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
XS11p sap phi1b vref1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2
XS12n sbp phi1 vc1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
XS12p sbp phi1b vc1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2
XS13n san phi1 vref1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
XS13p san phi1b vref1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2
XS14n sbn phi1 vc1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
XS14p sbn phi1b vc1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2
XS15n sap phi2 o1p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
XS15p sap phi2b o1p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2
XS16n sbp phi2 cmfb1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
XS16p sbp phi2b cmfb1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2
XS17n san phi2 o1n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
XS17p san phi2b o1n vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2
XS18n sbn phi2 cmfb1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
XS18p sbn phi2b cmfb1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2
.ends
