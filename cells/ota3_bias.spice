* written by `serac-miller netlist` from designs/ota3/sizing.json; rerun it to rewrite this file
.subckt ota3_bias vbp vbp2 vbp3 vicm vref1 vc1 vc2 vbn vdd vss
XMR nref nref vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.5 nf=1
XMB nc nref ns vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.5 nf=4
XRS ns vss vss sky130_fd_pr__res_high_po w=1.41 l=16
XMC nb nh nc vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.5 nf=4
XRH nh nref vss sky130_fd_pr__res_high_po w=1.41 l=50
XPB nb nb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=54 l=2 nf=12
XPR nh nb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=54 l=2 nf=12
XS1 su vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1
XS2 su nref vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.5 nf=1
XS3 nb su vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1
XPN vbn nb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=2 nf=8
XMN vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.5 nf=1
XPM nm nb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=2 nf=2
XNM nm nm vss vss sky130_fd_pr__nfet_01v8_lvt w=9 l=2 nf=2
XN0 vbp nm vss vss sky130_fd_pr__nfet_01v8_lvt w=40.5 l=2 nf=9
XB0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=31.5 l=0.5 nf=7
XN2 vbp2 nm vss vss sky130_fd_pr__nfet_01v8_lvt w=22.5 l=2 nf=5
XB2 vbp2 vbp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40.5 l=0.5 nf=9
XN3 vbp3 nm vss vss sky130_fd_pr__nfet_01v8_lvt w=31.5 l=2 nf=7
XB3 vbp3 vbp3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.75 nf=2
XR0 t1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=27 l=0.5 nf=6
XR1 vl1 vicm t1 vdd sky130_fd_pr__pfet_01v8_lvt w=31.5 l=0.35 nf=7
XR3a vl1 vl1 x1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.5 nf=3
XR3b x1 vl1 vss vss sky130_fd_pr__nfet_01v8_lvt w=13.5 l=0.5 nf=3
XD1a vdd d1 vss sky130_fd_pr__res_high_po w=0.35 l=300
XD1b d1 e1 vss sky130_fd_pr__res_high_po w=0.35 l=300
XD1c e1 vl1 vss sky130_fd_pr__res_high_po w=0.35 l=300
XA1t a1t nm vss vss sky130_fd_pr__nfet_01v8_lvt w=9 l=2 nf=2
XA1a a1x t1 a1t vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1
XA1b a1y d1 a1t vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1
XA1c a1x a1x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.5 nf=1
XA1d a1y a1x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.5 nf=1
XA1o vicm a1y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.5 nf=1
XA1s vicm nm vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=2 nf=1
XA1r a1y a1z vss sky130_fd_pr__res_high_po w=0.35 l=50
XA1c2 a1z vicm sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XQ13 o2 o2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 nf=1
XQ13s o2 nb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=49.5 l=2 nf=11
XD2a vdd d2 vss sky130_fd_pr__res_high_po w=0.35 l=300
XD2b d2 e2 vss sky130_fd_pr__res_high_po w=0.35 l=300
XD2c e2 f2 vss sky130_fd_pr__res_high_po w=0.35 l=300
XD2d f2 o2 vss sky130_fd_pr__res_high_po w=0.35 l=300
XD2x d2 nm vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1
XQ9 x9 vref1s n2 vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.5 nf=1
XQ9k x9 x9 vss vss sky130_fd_pr__nfet_01v8_lvt w=18 l=8 nf=4
XQ9p n2 vbp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13.5 l=0.5 nf=3
XA2t a2t nm vss vss sky130_fd_pr__nfet_01v8_lvt w=9 l=2 nf=2
XA2a a2x n2 a2t vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1
XA2b a2y d2 a2t vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1
XA2c a2x a2x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.5 nf=1
XA2d a2y a2x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.5 nf=1
XA2o vref1s a2y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.5 nf=1
XA2s vref1s nm vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=2 nf=1
XA2r a2y a2z vss sky130_fd_pr__res_high_po w=0.35 l=50
XA2c2 a2z vref1s sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XF1r vref1s vref1 vss sky130_fd_pr__res_high_po w=0.35 l=40
XF1c vref1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5a vc1 vl1 c1x vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.5 nf=3
XC5b c1x vl1 vss vss sky130_fd_pr__nfet_01v8_lvt w=13.5 l=0.5 nf=3
XC7 vc1 vc1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=31.5 l=2 nf=7
XF2c vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2 c2d vc2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4
XC2c vc2 vss c2d vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8
XNC2 vc2 x9 vss vss sky130_fd_pr__nfet_01v8_lvt w=234 l=8 nf=52
XF3c vc2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends
