* written by `serac-miller netlist` from designs/ota3/sizing.json; rerun it to rewrite this file
.subckt ota3_cmfb2 outp outn o1p o1n vocm vc2 cmfb2 phi1 phi1b phi2 phi2b vdd vss
XCc2a cmfb2 outp sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XCc2b cmfb2 outn sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XCd2a cmfb2 vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCd2b cmfb2 vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCf2a1 cmfb2 o1p sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XCf2a2 cmfb2 o1p sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XCf2b1 cmfb2 o1n sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XCf2b2 cmfb2 o1n sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XCs2a sbp sap sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XCs2b sbn san sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XS21n sap phi1 vocm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2
XS21p sap phi1b vocm vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8
XS22n san phi1 vocm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2
XS22p san phi1b vocm vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8
XS23n sap phi2 outp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2
XS23p sap phi2b outp vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8
XS24n san phi2 outn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2
XS24p san phi2b outn vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8
XS31n sbp phi1 vc2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=2
XS31p sbp phi1b vc2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2
XS32n sbn phi1 vc2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=2
XS32p sbn phi1b vc2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2
XS33n sbp phi2 cmfb2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=2
XS33p sbp phi2b cmfb2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2
XS34n sbn phi2 cmfb2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=2
XS34p sbn phi2b cmfb2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2
.ends
