op bench: ota3 at unity feedback with its clocks running, from an operating point held by bench servos

xdut inp inn outp outn vdd vss vocm vicm phi1 phi1b phi2 phi2b cmfb1 cmfb2 ota3
cl1 outp 0 2p
cl2 outn 0 2p

vsup vdd 0 {vdd}
vgnd vss 0 0
vcm vocm 0 {vdd / 2}

* non-overlapping clocks, 100 ns period, 5 ns gaps
vphi1 phi1 0 pulse(0 {vdd} 0 1n 1n 43n 100n)
vphi1b phi1b 0 pulse({vdd} 0 0 1n 1n 43n 100n)
vphi2 phi2 0 pulse(0 {vdd} 50n 1n 1n 43n 100n)
vphi2b phi2b 0 pulse({vdd} 0 50n 1n 1n 43n 100n)

* the servos set the operating point at t = 0 and let go of the control nets for the whole run
bservo1 0 cmfb1 i = time > 0 ? 0 : 1e-3 * (max(0, min(v(vdd), v(xdut.vc1) + 1e3 * ((v(xdut.o1p) + v(xdut.o1n)) / 2 - v(xdut.vref1)))) - v(cmfb1))
bservo2 0 cmfb2 i = time > 0 ? 0 : 1e-3 * (max(0, min(v(vdd), v(xdut.vc2) + 1e3 * ((v(outp) + v(outn)) / 2 - v(vocm)))) - v(cmfb2))

* unity feedback, each leg shifted down by vocm - vicm
eshiftp outp inn vocm vicm 1
eshiftn outn inp vocm vicm 1

.control
set noaskquit
op
* saturation margin at rest, |VDS| - |VDSsat| in mV
let m0_margin_mv = (abs(@m.xdut.xs1.x1.xm0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xs1.x1.xm0.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
echo "m0_margin_mv = $&m0_margin_mv"
let m1_margin_mv = (abs(@m.xdut.xs1.x1.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xs1.x1.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
echo "m1_margin_mv = $&m1_margin_mv"
let m9_margin_mv = (abs(@m.xdut.xs2.xm9.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xs2.xm9.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
echo "m9_margin_mv = $&m9_margin_mv"
let m17_margin_mv = (abs(@m.xdut.xs2.xm17.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xs2.xm17.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
echo "m17_margin_mv = $&m17_margin_mv"
let m13_margin_mv = (abs(@m.xdut.xs3.xm13.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xs3.xm13.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
echo "m13_margin_mv = $&m13_margin_mv"
let m13_vgs = v(xdut.o2p)
let m13_id_ua = @m.xdut.xs3.xm13.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
echo "m13_vgs = $&m13_vgs"
echo "m13_id_ua = $&m13_id_ua"
let m14_margin_mv = (abs(@m.xdut.xs3.xm14.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xs3.xm14.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
echo "m14_margin_mv = $&m14_margin_mv"
let m15_margin_mv = (abs(@m.xdut.xs3.xm15.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xs3.xm15.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
echo "m15_margin_mv = $&m15_margin_mv"
let m16_margin_mv = (abs(@m.xdut.xs3.xm16.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xs3.xm16.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
echo "m16_margin_mv = $&m16_margin_mv"
* the whole run is kept for the device voltage; its first point is the operating point above
tran 0.1n 1u
* begin device voltage
* written by `serac-miller netlist` from the cell ota3 and its subcells; rerun it to rewrite these lines
* each of the 286 terminal pairs of the devices of xdut, over every point of the current plot
let device_pair_v = vector(286) * 0 - 1
let device_pair_v[0] = vecmax(abs(v(cmfb1) - v(phi2)))
let device_pair_v[1] = vecmax(abs(v(cmfb1) - v(phi2b)))
let device_pair_v[2] = vecmax(abs(v(cmfb1) - v(vdd)))
let device_pair_v[3] = vecmax(abs(v(cmfb1) - v(vss)))
let device_pair_v[4] = vecmax(abs(v(cmfb1) - v(xdut.o1n)))
let device_pair_v[5] = vecmax(abs(v(cmfb1) - v(xdut.o1p)))
let device_pair_v[6] = vecmax(abs(v(cmfb1) - v(xdut.xf1.sbn)))
let device_pair_v[7] = vecmax(abs(v(cmfb1) - v(xdut.xf1.sbp)))
let device_pair_v[8] = vecmax(abs(v(cmfb2) - v(outn)))
let device_pair_v[9] = vecmax(abs(v(cmfb2) - v(outp)))
let device_pair_v[10] = vecmax(abs(v(cmfb2) - v(phi2)))
let device_pair_v[11] = vecmax(abs(v(cmfb2) - v(phi2b)))
let device_pair_v[12] = vecmax(abs(v(cmfb2) - v(vdd)))
let device_pair_v[13] = vecmax(abs(v(cmfb2) - v(vss)))
let device_pair_v[14] = vecmax(abs(v(cmfb2) - v(xdut.o1n)))
let device_pair_v[15] = vecmax(abs(v(cmfb2) - v(xdut.o1p)))
let device_pair_v[16] = vecmax(abs(v(cmfb2) - v(xdut.vgn)))
let device_pair_v[17] = vecmax(abs(v(cmfb2) - v(xdut.xf2.sbn)))
let device_pair_v[18] = vecmax(abs(v(cmfb2) - v(xdut.xf2.sbp)))
let device_pair_v[19] = vecmax(abs(v(inn) - v(vdd)))
let device_pair_v[20] = vecmax(abs(v(inn) - v(xdut.vr)))
let device_pair_v[21] = vecmax(abs(v(inn) - v(xdut.xs1.x1.tail)))
let device_pair_v[22] = vecmax(abs(v(inp) - v(vdd)))
let device_pair_v[23] = vecmax(abs(v(inp) - v(xdut.vl)))
let device_pair_v[24] = vecmax(abs(v(inp) - v(xdut.xs1.x1.tail)))
let device_pair_v[25] = vecmax(abs(v(outn) - v(phi2)))
let device_pair_v[26] = vecmax(abs(v(outn) - v(phi2b)))
let device_pair_v[27] = vecmax(abs(v(outn) - v(vdd)))
let device_pair_v[28] = vecmax(abs(v(outn) - v(vss)))
let device_pair_v[29] = vecmax(abs(v(outn) - v(xdut.o1p)))
let device_pair_v[30] = vecmax(abs(v(outn) - v(xdut.o2p)))
let device_pair_v[31] = vecmax(abs(v(outn) - v(xdut.vbp3)))
let device_pair_v[32] = vecmax(abs(v(outn) - v(xdut.xf2.san)))
let device_pair_v[33] = vecmax(abs(v(outp) - v(phi2)))
let device_pair_v[34] = vecmax(abs(v(outp) - v(phi2b)))
let device_pair_v[35] = vecmax(abs(v(outp) - v(vdd)))
let device_pair_v[36] = vecmax(abs(v(outp) - v(vss)))
let device_pair_v[37] = vecmax(abs(v(outp) - v(xdut.o1n)))
let device_pair_v[38] = vecmax(abs(v(outp) - v(xdut.o2n)))
let device_pair_v[39] = vecmax(abs(v(outp) - v(xdut.vbp3)))
let device_pair_v[40] = vecmax(abs(v(outp) - v(xdut.xf2.sap)))
let device_pair_v[41] = vecmax(abs(v(phi1) - v(vocm)))
let device_pair_v[42] = vecmax(abs(v(phi1) - v(vss)))
let device_pair_v[43] = vecmax(abs(v(phi1) - v(xdut.vc1)))
let device_pair_v[44] = vecmax(abs(v(phi1) - v(xdut.vc2)))
let device_pair_v[45] = vecmax(abs(v(phi1) - v(xdut.vref1)))
let device_pair_v[46] = vecmax(abs(v(phi1) - v(xdut.xf1.san)))
let device_pair_v[47] = vecmax(abs(v(phi1) - v(xdut.xf1.sap)))
let device_pair_v[48] = vecmax(abs(v(phi1) - v(xdut.xf1.sbn)))
let device_pair_v[49] = vecmax(abs(v(phi1) - v(xdut.xf1.sbp)))
let device_pair_v[50] = vecmax(abs(v(phi1) - v(xdut.xf2.san)))
let device_pair_v[51] = vecmax(abs(v(phi1) - v(xdut.xf2.sap)))
let device_pair_v[52] = vecmax(abs(v(phi1) - v(xdut.xf2.sbn)))
let device_pair_v[53] = vecmax(abs(v(phi1) - v(xdut.xf2.sbp)))
let device_pair_v[54] = vecmax(abs(v(phi1b) - v(vdd)))
let device_pair_v[55] = vecmax(abs(v(phi1b) - v(vocm)))
let device_pair_v[56] = vecmax(abs(v(phi1b) - v(xdut.vc1)))
let device_pair_v[57] = vecmax(abs(v(phi1b) - v(xdut.vc2)))
let device_pair_v[58] = vecmax(abs(v(phi1b) - v(xdut.vref1)))
let device_pair_v[59] = vecmax(abs(v(phi1b) - v(xdut.xf1.san)))
let device_pair_v[60] = vecmax(abs(v(phi1b) - v(xdut.xf1.sap)))
let device_pair_v[61] = vecmax(abs(v(phi1b) - v(xdut.xf1.sbn)))
let device_pair_v[62] = vecmax(abs(v(phi1b) - v(xdut.xf1.sbp)))
let device_pair_v[63] = vecmax(abs(v(phi1b) - v(xdut.xf2.san)))
let device_pair_v[64] = vecmax(abs(v(phi1b) - v(xdut.xf2.sap)))
let device_pair_v[65] = vecmax(abs(v(phi1b) - v(xdut.xf2.sbn)))
let device_pair_v[66] = vecmax(abs(v(phi1b) - v(xdut.xf2.sbp)))
let device_pair_v[67] = vecmax(abs(v(phi2) - v(vss)))
let device_pair_v[68] = vecmax(abs(v(phi2) - v(xdut.o1n)))
let device_pair_v[69] = vecmax(abs(v(phi2) - v(xdut.o1p)))
let device_pair_v[70] = vecmax(abs(v(phi2) - v(xdut.xf1.san)))
let device_pair_v[71] = vecmax(abs(v(phi2) - v(xdut.xf1.sap)))
let device_pair_v[72] = vecmax(abs(v(phi2) - v(xdut.xf1.sbn)))
let device_pair_v[73] = vecmax(abs(v(phi2) - v(xdut.xf1.sbp)))
let device_pair_v[74] = vecmax(abs(v(phi2) - v(xdut.xf2.san)))
let device_pair_v[75] = vecmax(abs(v(phi2) - v(xdut.xf2.sap)))
let device_pair_v[76] = vecmax(abs(v(phi2) - v(xdut.xf2.sbn)))
let device_pair_v[77] = vecmax(abs(v(phi2) - v(xdut.xf2.sbp)))
let device_pair_v[78] = vecmax(abs(v(phi2b) - v(vdd)))
let device_pair_v[79] = vecmax(abs(v(phi2b) - v(xdut.o1n)))
let device_pair_v[80] = vecmax(abs(v(phi2b) - v(xdut.o1p)))
let device_pair_v[81] = vecmax(abs(v(phi2b) - v(xdut.xf1.san)))
let device_pair_v[82] = vecmax(abs(v(phi2b) - v(xdut.xf1.sap)))
let device_pair_v[83] = vecmax(abs(v(phi2b) - v(xdut.xf1.sbn)))
let device_pair_v[84] = vecmax(abs(v(phi2b) - v(xdut.xf1.sbp)))
let device_pair_v[85] = vecmax(abs(v(phi2b) - v(xdut.xf2.san)))
let device_pair_v[86] = vecmax(abs(v(phi2b) - v(xdut.xf2.sap)))
let device_pair_v[87] = vecmax(abs(v(phi2b) - v(xdut.xf2.sbn)))
let device_pair_v[88] = vecmax(abs(v(phi2b) - v(xdut.xf2.sbp)))
let device_pair_v[89] = vecmax(abs(v(vdd) - v(vicm)))
let device_pair_v[90] = vecmax(abs(v(vdd) - v(vocm)))
let device_pair_v[91] = vecmax(abs(v(vdd) - v(vss)))
let device_pair_v[92] = vecmax(abs(v(vdd) - v(xdut.o1n)))
let device_pair_v[93] = vecmax(abs(v(vdd) - v(xdut.o1p)))
let device_pair_v[94] = vecmax(abs(v(vdd) - v(xdut.o2n)))
let device_pair_v[95] = vecmax(abs(v(vdd) - v(xdut.o2p)))
let device_pair_v[96] = vecmax(abs(v(vdd) - v(xdut.vbn)))
let device_pair_v[97] = vecmax(abs(v(vdd) - v(xdut.vbp)))
let device_pair_v[98] = vecmax(abs(v(vdd) - v(xdut.vbp2)))
let device_pair_v[99] = vecmax(abs(v(vdd) - v(xdut.vbp3)))
let device_pair_v[100] = vecmax(abs(v(vdd) - v(xdut.vc1)))
let device_pair_v[101] = vecmax(abs(v(vdd) - v(xdut.vc2)))
let device_pair_v[102] = vecmax(abs(v(vdd) - v(xdut.vgn)))
let device_pair_v[103] = vecmax(abs(v(vdd) - v(xdut.vl)))
let device_pair_v[104] = vecmax(abs(v(vdd) - v(xdut.vr)))
let device_pair_v[105] = vecmax(abs(v(vdd) - v(xdut.vref1)))
let device_pair_v[106] = vecmax(abs(v(vdd) - v(xdut.xb.a1x)))
let device_pair_v[107] = vecmax(abs(v(vdd) - v(xdut.xb.a1y)))
let device_pair_v[108] = vecmax(abs(v(vdd) - v(xdut.xb.a2x)))
let device_pair_v[109] = vecmax(abs(v(vdd) - v(xdut.xb.a2y)))
let device_pair_v[110] = vecmax(abs(v(vdd) - v(xdut.xb.c2d)))
let device_pair_v[111] = vecmax(abs(v(vdd) - v(xdut.xb.d1)))
let device_pair_v[112] = vecmax(abs(v(vdd) - v(xdut.xb.d2)))
let device_pair_v[113] = vecmax(abs(v(vdd) - v(xdut.xb.n2)))
let device_pair_v[114] = vecmax(abs(v(vdd) - v(xdut.xb.nb)))
let device_pair_v[115] = vecmax(abs(v(vdd) - v(xdut.xb.nh)))
let device_pair_v[116] = vecmax(abs(v(vdd) - v(xdut.xb.nm)))
let device_pair_v[117] = vecmax(abs(v(vdd) - v(xdut.xb.o2)))
let device_pair_v[118] = vecmax(abs(v(vdd) - v(xdut.xb.su)))
let device_pair_v[119] = vecmax(abs(v(vdd) - v(xdut.xb.t1)))
let device_pair_v[120] = vecmax(abs(v(vdd) - v(xdut.xb.vl1)))
let device_pair_v[121] = vecmax(abs(v(vdd) - v(xdut.xb.vref1s)))
let device_pair_v[122] = vecmax(abs(v(vdd) - v(xdut.xb.x9)))
let device_pair_v[123] = vecmax(abs(v(vdd) - v(xdut.xf1.san)))
let device_pair_v[124] = vecmax(abs(v(vdd) - v(xdut.xf1.sap)))
let device_pair_v[125] = vecmax(abs(v(vdd) - v(xdut.xf1.sbn)))
let device_pair_v[126] = vecmax(abs(v(vdd) - v(xdut.xf1.sbp)))
let device_pair_v[127] = vecmax(abs(v(vdd) - v(xdut.xf2.san)))
let device_pair_v[128] = vecmax(abs(v(vdd) - v(xdut.xf2.sap)))
let device_pair_v[129] = vecmax(abs(v(vdd) - v(xdut.xf2.sbn)))
let device_pair_v[130] = vecmax(abs(v(vdd) - v(xdut.xf2.sbp)))
let device_pair_v[131] = vecmax(abs(v(vdd) - v(xdut.xs1.x1.tail)))
let device_pair_v[132] = vecmax(abs(v(vdd) - v(xdut.xs2.tail2)))
let device_pair_v[133] = vecmax(abs(v(vicm) - v(vss)))
let device_pair_v[134] = vecmax(abs(v(vicm) - v(xdut.xb.a1y)))
let device_pair_v[135] = vecmax(abs(v(vicm) - v(xdut.xb.a1z)))
let device_pair_v[136] = vecmax(abs(v(vicm) - v(xdut.xb.nm)))
let device_pair_v[137] = vecmax(abs(v(vicm) - v(xdut.xb.t1)))
let device_pair_v[138] = vecmax(abs(v(vicm) - v(xdut.xb.vl1)))
let device_pair_v[139] = vecmax(abs(v(vocm) - v(vss)))
let device_pair_v[140] = vecmax(abs(v(vocm) - v(xdut.xf2.san)))
let device_pair_v[141] = vecmax(abs(v(vocm) - v(xdut.xf2.sap)))
let device_pair_v[142] = vecmax(abs(v(vss) - v(xdut.o1n)))
let device_pair_v[143] = vecmax(abs(v(vss) - v(xdut.o1p)))
let device_pair_v[144] = vecmax(abs(v(vss) - v(xdut.o2n)))
let device_pair_v[145] = vecmax(abs(v(vss) - v(xdut.o2p)))
let device_pair_v[146] = vecmax(abs(v(vss) - v(xdut.vbn)))
let device_pair_v[147] = vecmax(abs(v(vss) - v(xdut.vbp)))
let device_pair_v[148] = vecmax(abs(v(vss) - v(xdut.vbp2)))
let device_pair_v[149] = vecmax(abs(v(vss) - v(xdut.vbp3)))
let device_pair_v[150] = vecmax(abs(v(vss) - v(xdut.vc1)))
let device_pair_v[151] = vecmax(abs(v(vss) - v(xdut.vc2)))
let device_pair_v[152] = vecmax(abs(v(vss) - v(xdut.vgn)))
let device_pair_v[153] = vecmax(abs(v(vss) - v(xdut.vl)))
let device_pair_v[154] = vecmax(abs(v(vss) - v(xdut.vr)))
let device_pair_v[155] = vecmax(abs(v(vss) - v(xdut.vref1)))
let device_pair_v[156] = vecmax(abs(v(vss) - v(xdut.xb.a1t)))
let device_pair_v[157] = vecmax(abs(v(vss) - v(xdut.xb.a1x)))
let device_pair_v[158] = vecmax(abs(v(vss) - v(xdut.xb.a1y)))
let device_pair_v[159] = vecmax(abs(v(vss) - v(xdut.xb.a1z)))
let device_pair_v[160] = vecmax(abs(v(vss) - v(xdut.xb.a2t)))
let device_pair_v[161] = vecmax(abs(v(vss) - v(xdut.xb.a2x)))
let device_pair_v[162] = vecmax(abs(v(vss) - v(xdut.xb.a2y)))
let device_pair_v[163] = vecmax(abs(v(vss) - v(xdut.xb.a2z)))
let device_pair_v[164] = vecmax(abs(v(vss) - v(xdut.xb.c1x)))
let device_pair_v[165] = vecmax(abs(v(vss) - v(xdut.xb.c2d)))
let device_pair_v[166] = vecmax(abs(v(vss) - v(xdut.xb.d1)))
let device_pair_v[167] = vecmax(abs(v(vss) - v(xdut.xb.d2)))
let device_pair_v[168] = vecmax(abs(v(vss) - v(xdut.xb.e1)))
let device_pair_v[169] = vecmax(abs(v(vss) - v(xdut.xb.e2)))
let device_pair_v[170] = vecmax(abs(v(vss) - v(xdut.xb.f2)))
let device_pair_v[171] = vecmax(abs(v(vss) - v(xdut.xb.n2)))
let device_pair_v[172] = vecmax(abs(v(vss) - v(xdut.xb.nb)))
let device_pair_v[173] = vecmax(abs(v(vss) - v(xdut.xb.nc)))
let device_pair_v[174] = vecmax(abs(v(vss) - v(xdut.xb.nh)))
let device_pair_v[175] = vecmax(abs(v(vss) - v(xdut.xb.nm)))
let device_pair_v[176] = vecmax(abs(v(vss) - v(xdut.xb.nref)))
let device_pair_v[177] = vecmax(abs(v(vss) - v(xdut.xb.ns)))
let device_pair_v[178] = vecmax(abs(v(vss) - v(xdut.xb.o2)))
let device_pair_v[179] = vecmax(abs(v(vss) - v(xdut.xb.su)))
let device_pair_v[180] = vecmax(abs(v(vss) - v(xdut.xb.t1)))
let device_pair_v[181] = vecmax(abs(v(vss) - v(xdut.xb.vl1)))
let device_pair_v[182] = vecmax(abs(v(vss) - v(xdut.xb.vref1s)))
let device_pair_v[183] = vecmax(abs(v(vss) - v(xdut.xb.x1)))
let device_pair_v[184] = vecmax(abs(v(vss) - v(xdut.xb.x9)))
let device_pair_v[185] = vecmax(abs(v(vss) - v(xdut.xf1.san)))
let device_pair_v[186] = vecmax(abs(v(vss) - v(xdut.xf1.sap)))
let device_pair_v[187] = vecmax(abs(v(vss) - v(xdut.xf1.sbn)))
let device_pair_v[188] = vecmax(abs(v(vss) - v(xdut.xf1.sbp)))
let device_pair_v[189] = vecmax(abs(v(vss) - v(xdut.xf2.san)))
let device_pair_v[190] = vecmax(abs(v(vss) - v(xdut.xf2.sap)))
let device_pair_v[191] = vecmax(abs(v(vss) - v(xdut.xf2.sbn)))
let device_pair_v[192] = vecmax(abs(v(vss) - v(xdut.xf2.sbp)))
let device_pair_v[193] = vecmax(abs(v(vss) - v(xdut.xs1.x2.x3)))
let device_pair_v[194] = vecmax(abs(v(vss) - v(xdut.xs1.x2.x4)))
let device_pair_v[195] = vecmax(abs(v(vss) - v(xdut.xs1.x2.x5)))
let device_pair_v[196] = vecmax(abs(v(vss) - v(xdut.xs1.x2.x6)))
let device_pair_v[197] = vecmax(abs(v(xdut.o1n) - v(xdut.o2p)))
let device_pair_v[198] = vecmax(abs(v(xdut.o1n) - v(xdut.vr)))
let device_pair_v[199] = vecmax(abs(v(xdut.o1n) - v(xdut.xf1.san)))
let device_pair_v[200] = vecmax(abs(v(xdut.o1n) - v(xdut.xs1.x2.x6)))
let device_pair_v[201] = vecmax(abs(v(xdut.o1n) - v(xdut.xs2.tail2)))
let device_pair_v[202] = vecmax(abs(v(xdut.o1p) - v(xdut.o2n)))
let device_pair_v[203] = vecmax(abs(v(xdut.o1p) - v(xdut.vl)))
let device_pair_v[204] = vecmax(abs(v(xdut.o1p) - v(xdut.xf1.sap)))
let device_pair_v[205] = vecmax(abs(v(xdut.o1p) - v(xdut.xs1.x2.x5)))
let device_pair_v[206] = vecmax(abs(v(xdut.o1p) - v(xdut.xs2.tail2)))
let device_pair_v[207] = vecmax(abs(v(xdut.o2n) - v(xdut.vgn)))
let device_pair_v[208] = vecmax(abs(v(xdut.o2n) - v(xdut.xs2.tail2)))
let device_pair_v[209] = vecmax(abs(v(xdut.o2p) - v(xdut.vgn)))
let device_pair_v[210] = vecmax(abs(v(xdut.o2p) - v(xdut.xs2.tail2)))
let device_pair_v[211] = vecmax(abs(v(xdut.vbn) - v(xdut.xb.nb)))
let device_pair_v[212] = vecmax(abs(v(xdut.vbp) - v(xdut.xb.nm)))
let device_pair_v[213] = vecmax(abs(v(xdut.vbp) - v(xdut.xb.t1)))
let device_pair_v[214] = vecmax(abs(v(xdut.vbp) - v(xdut.xs1.x1.tail)))
let device_pair_v[215] = vecmax(abs(v(xdut.vbp2) - v(xdut.xb.n2)))
let device_pair_v[216] = vecmax(abs(v(xdut.vbp2) - v(xdut.xb.nm)))
let device_pair_v[217] = vecmax(abs(v(xdut.vbp2) - v(xdut.xs2.tail2)))
let device_pair_v[218] = vecmax(abs(v(xdut.vbp3) - v(xdut.xb.nm)))
let device_pair_v[219] = vecmax(abs(v(xdut.vc1) - v(xdut.xb.c1x)))
let device_pair_v[220] = vecmax(abs(v(xdut.vc1) - v(xdut.xb.vl1)))
let device_pair_v[221] = vecmax(abs(v(xdut.vc1) - v(xdut.xf1.sbn)))
let device_pair_v[222] = vecmax(abs(v(xdut.vc1) - v(xdut.xf1.sbp)))
let device_pair_v[223] = vecmax(abs(v(xdut.vc2) - v(xdut.xb.c2d)))
let device_pair_v[224] = vecmax(abs(v(xdut.vc2) - v(xdut.xb.x9)))
let device_pair_v[225] = vecmax(abs(v(xdut.vc2) - v(xdut.xf2.sbn)))
let device_pair_v[226] = vecmax(abs(v(xdut.vc2) - v(xdut.xf2.sbp)))
let device_pair_v[227] = vecmax(abs(v(xdut.vl) - v(xdut.xs1.x1.tail)))
let device_pair_v[228] = vecmax(abs(v(xdut.vl) - v(xdut.xs1.x2.x3)))
let device_pair_v[229] = vecmax(abs(v(xdut.vl) - v(xdut.xs1.x2.x4)))
let device_pair_v[230] = vecmax(abs(v(xdut.vl) - v(xdut.xs1.x2.x5)))
let device_pair_v[231] = vecmax(abs(v(xdut.vr) - v(xdut.xs1.x1.tail)))
let device_pair_v[232] = vecmax(abs(v(xdut.vr) - v(xdut.xs1.x2.x3)))
let device_pair_v[233] = vecmax(abs(v(xdut.vr) - v(xdut.xs1.x2.x4)))
let device_pair_v[234] = vecmax(abs(v(xdut.vr) - v(xdut.xs1.x2.x6)))
let device_pair_v[235] = vecmax(abs(v(xdut.vref1) - v(xdut.xb.vref1s)))
let device_pair_v[236] = vecmax(abs(v(xdut.vref1) - v(xdut.xf1.san)))
let device_pair_v[237] = vecmax(abs(v(xdut.vref1) - v(xdut.xf1.sap)))
let device_pair_v[238] = vecmax(abs(v(xdut.xb.a1t) - v(xdut.xb.a1x)))
let device_pair_v[239] = vecmax(abs(v(xdut.xb.a1t) - v(xdut.xb.a1y)))
let device_pair_v[240] = vecmax(abs(v(xdut.xb.a1t) - v(xdut.xb.d1)))
let device_pair_v[241] = vecmax(abs(v(xdut.xb.a1t) - v(xdut.xb.nm)))
let device_pair_v[242] = vecmax(abs(v(xdut.xb.a1t) - v(xdut.xb.t1)))
let device_pair_v[243] = vecmax(abs(v(xdut.xb.a1x) - v(xdut.xb.a1y)))
let device_pair_v[244] = vecmax(abs(v(xdut.xb.a1x) - v(xdut.xb.t1)))
let device_pair_v[245] = vecmax(abs(v(xdut.xb.a1y) - v(xdut.xb.a1z)))
let device_pair_v[246] = vecmax(abs(v(xdut.xb.a1y) - v(xdut.xb.d1)))
let device_pair_v[247] = vecmax(abs(v(xdut.xb.a2t) - v(xdut.xb.a2x)))
let device_pair_v[248] = vecmax(abs(v(xdut.xb.a2t) - v(xdut.xb.a2y)))
let device_pair_v[249] = vecmax(abs(v(xdut.xb.a2t) - v(xdut.xb.d2)))
let device_pair_v[250] = vecmax(abs(v(xdut.xb.a2t) - v(xdut.xb.n2)))
let device_pair_v[251] = vecmax(abs(v(xdut.xb.a2t) - v(xdut.xb.nm)))
let device_pair_v[252] = vecmax(abs(v(xdut.xb.a2x) - v(xdut.xb.a2y)))
let device_pair_v[253] = vecmax(abs(v(xdut.xb.a2x) - v(xdut.xb.n2)))
let device_pair_v[254] = vecmax(abs(v(xdut.xb.a2y) - v(xdut.xb.a2z)))
let device_pair_v[255] = vecmax(abs(v(xdut.xb.a2y) - v(xdut.xb.d2)))
let device_pair_v[256] = vecmax(abs(v(xdut.xb.a2y) - v(xdut.xb.vref1s)))
let device_pair_v[257] = vecmax(abs(v(xdut.xb.a2z) - v(xdut.xb.vref1s)))
let device_pair_v[258] = vecmax(abs(v(xdut.xb.c1x) - v(xdut.xb.vl1)))
let device_pair_v[259] = vecmax(abs(v(xdut.xb.d1) - v(xdut.xb.e1)))
let device_pair_v[260] = vecmax(abs(v(xdut.xb.d2) - v(xdut.xb.e2)))
let device_pair_v[261] = vecmax(abs(v(xdut.xb.d2) - v(xdut.xb.nm)))
let device_pair_v[262] = vecmax(abs(v(xdut.xb.e1) - v(xdut.xb.vl1)))
let device_pair_v[263] = vecmax(abs(v(xdut.xb.e2) - v(xdut.xb.f2)))
let device_pair_v[264] = vecmax(abs(v(xdut.xb.f2) - v(xdut.xb.o2)))
let device_pair_v[265] = vecmax(abs(v(xdut.xb.n2) - v(xdut.xb.vref1s)))
let device_pair_v[266] = vecmax(abs(v(xdut.xb.n2) - v(xdut.xb.x9)))
let device_pair_v[267] = vecmax(abs(v(xdut.xb.nb) - v(xdut.xb.nc)))
let device_pair_v[268] = vecmax(abs(v(xdut.xb.nb) - v(xdut.xb.nh)))
let device_pair_v[269] = vecmax(abs(v(xdut.xb.nb) - v(xdut.xb.nm)))
let device_pair_v[270] = vecmax(abs(v(xdut.xb.nb) - v(xdut.xb.o2)))
let device_pair_v[271] = vecmax(abs(v(xdut.xb.nb) - v(xdut.xb.su)))
let device_pair_v[272] = vecmax(abs(v(xdut.xb.nc) - v(xdut.xb.nh)))
let device_pair_v[273] = vecmax(abs(v(xdut.xb.nc) - v(xdut.xb.nref)))
let device_pair_v[274] = vecmax(abs(v(xdut.xb.nc) - v(xdut.xb.ns)))
let device_pair_v[275] = vecmax(abs(v(xdut.xb.nh) - v(xdut.xb.nref)))
let device_pair_v[276] = vecmax(abs(v(xdut.xb.nm) - v(xdut.xb.vref1s)))
let device_pair_v[277] = vecmax(abs(v(xdut.xb.nref) - v(xdut.xb.ns)))
let device_pair_v[278] = vecmax(abs(v(xdut.xb.nref) - v(xdut.xb.su)))
let device_pair_v[279] = vecmax(abs(v(xdut.xb.t1) - v(xdut.xb.vl1)))
let device_pair_v[280] = vecmax(abs(v(xdut.xb.vl1) - v(xdut.xb.x1)))
let device_pair_v[281] = vecmax(abs(v(xdut.xb.vref1s) - v(xdut.xb.x9)))
let device_pair_v[282] = vecmax(abs(v(xdut.xf1.san) - v(xdut.xf1.sbn)))
let device_pair_v[283] = vecmax(abs(v(xdut.xf1.sap) - v(xdut.xf1.sbp)))
let device_pair_v[284] = vecmax(abs(v(xdut.xf2.san) - v(xdut.xf2.sbn)))
let device_pair_v[285] = vecmax(abs(v(xdut.xf2.sap) - v(xdut.xf2.sbp)))
if vecmin(device_pair_v) < 0
  echo "error: a terminal pair of xdut was not found, so device_voltage_v is not printed"
  unset device_voltage_v
else
  let device_voltage_v = vecmax(device_pair_v)
  echo "device_voltage_v = $&device_voltage_v"
  set device_voltage_v = $&device_voltage_v
  unlet device_voltage_v
end
unlet device_pair_v
* end device voltage
* the cm errors and the supply current are taken over the last clock period, on an even grid
linearize
* half a step below 0.9 us, so that the point at 0.9 us is kept
let last = time ge (0.9u - 0.05n)
let cm1 = (v(xdut.o1p) + v(xdut.o1n)) / 2 - v(xdut.vref1)
let cm2 = (v(outp) + v(outn)) / 2 - v(vocm)
let cm1_error_mv = vecmax(abs(cm1) * last) * 1e3
let cm2_error_mv = vecmax(abs(cm2) * last) * 1e3
echo "cm1_error_mv = $&cm1_error_mv"
echo "cm2_error_mv = $&cm2_error_mv"
* a block whose cm loops have not settled draws no meaningful supply current, so none is printed
let idd = -mean(i(vsup) * last) / mean(last) * 1e3
if cm1_error_mv < 100
  if cm2_error_mv < 100
    let idd_ma = idd
    echo "idd_ma = $&idd_ma"
  end
end
* elapsed time since ngspice started, for the sign-off log; ngspice prints it under 'totalcputime', as no figure
rusage totalcputime
.endc
.end
