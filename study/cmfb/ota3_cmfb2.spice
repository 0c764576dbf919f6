* switched-capacitor CMFB of the output with its inverting stage, schematic
* the pfet carries the mid-rail switches at the cold 1.08 V corners, where the nfet is below threshold
.subckt ota3_cmfb2_tgmid a b on onb vdd vss
XMn a on b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1
XMp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4
.ends

.subckt ota3_cmfb2_tglow a b on onb vdd vss
XMn a on b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1
XMp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1
.ends

.subckt ota3_cmfb2_net outp outn vocm vc2 cmfb2 phi1 phi1b phi2 phi2b vdd vss
XCcp cmfb2 outp sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XCcn cmfb2 outn sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* divider to vdd, so that the CM loop crosses below the differential one
XCd_1 cmfb2 vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCd_2 cmfb2 vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28

XCsp sbp sap sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XCsn sbn san sky130_fd_pr__cap_mim_m3_1 w=9 l=9

xs1 sap vocm phi1 phi1b vdd vss ota3_cmfb2_tgmid
xs2 sbp vc2 phi1 phi1b vdd vss ota3_cmfb2_tglow
xs3 san vocm phi1 phi1b vdd vss ota3_cmfb2_tgmid
xs4 sbn vc2 phi1 phi1b vdd vss ota3_cmfb2_tglow
xs5 sap outp phi2 phi2b vdd vss ota3_cmfb2_tgmid
xs6 sbp cmfb2 phi2 phi2b vdd vss ota3_cmfb2_tglow
xs7 san outn phi2 phi2b vdd vss ota3_cmfb2_tgmid
xs8 sbn cmfb2 phi2 phi2b vdd vss ota3_cmfb2_tglow
.ends

* a rise of cmfb2 cuts the current into the diode and so lowers vgn
.subckt ota3_cmfb2_inv cmfb2 vgn vdd vss
XMp vgn cmfb2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
XMd vgn vgn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=1 nf=1
.ends

.subckt ota3_cmfb2 outp outn vocm vc2 cmfb2 vgn phi1 phi1b phi2 phi2b vbn vdd vss
x1 outp outn vocm vc2 cmfb2 phi1 phi1b phi2 phi2b vdd vss ota3_cmfb2_net
x2 cmfb2 vgn vdd vss ota3_cmfb2_inv
.ends
