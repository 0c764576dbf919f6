* written by `serac-miller netlist` from designs/ota3/sizing.json; rerun it to rewrite this file
.subckt ota3 inp inn outp outn vdd vss vocm vicm phi1 phi1b phi2 phi2b cmfb1 cmfb2
xs1 inp inn o1p o1n vl vr vbp cmfb1 vdd vss ota3_stage1
xs2 o1p o1n o2p o2n vbp2 vgn vdd vss ota3_stage2
xs3 o2p o2n outp outn vbp3 vdd vss ota3_stage3
xc o1p o1n o2p o2n outp outn ota3_comp
xb vbp vbp2 vbp3 vicm vref1 vc1 vc2 vbn vdd vss ota3_bias
xf1 o1p o1n vref1 vc1 cmfb1 phi1 phi1b phi2 phi2b vdd vss ota3_cmfb1
xf2 outp outn o1p o1n vocm vc2 cmfb2 phi1 phi1b phi2 phi2b vdd vss ota3_cmfb2
xi2 cmfb2 vgn vdd vss ota3_cminv
.ends
