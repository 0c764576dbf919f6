* switched-capacitor CMFB of stage 1, schematic
.subckt ota3_cmfb1_tg a b on onb vdd vss
XMn a on b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1
XMp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2
.ends

.subckt ota3_cmfb1 o1p o1n vref1 vc1 cmfb1 phi1 phi1b phi2 phi2b vdd vss
* sensing capacitors, top plate on the load gates
XCcp_1 cmfb1 o1p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCcn_1 cmfb1 o1n sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* switched capacitors
XCsp sbp sap sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCsn sbn san sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* phi1: charge to vref1 - vc1
xs1 sap vref1 phi1 phi1b vdd vss ota3_cmfb1_tg
xs2 sbp vc1 phi1 phi1b vdd vss ota3_cmfb1_tg
xs3 san vref1 phi1 phi1b vdd vss ota3_cmfb1_tg
xs4 sbn vc1 phi1 phi1b vdd vss ota3_cmfb1_tg

* phi2: share with the sensing capacitors
xs5 sap o1p phi2 phi2b vdd vss ota3_cmfb1_tg
xs6 sbp cmfb1 phi2 phi2b vdd vss ota3_cmfb1_tg
xs7 san o1n phi2 phi2b vdd vss ota3_cmfb1_tg
xs8 sbn cmfb1 phi2 phi2b vdd vss ota3_cmfb1_tg
.ends
