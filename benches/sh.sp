sh bench: ota3 in a flip-around sample-and-hold, Cs = 1 pF and CL = 2 pF per side, 100 ns clocks

.param step = 1

* the settling band is 0.5 mV of a 1 V step, so the solver is held ten times tighter than its default
.option reltol=1e-4

xdut inp inn outp outn vdd vss vocm vicm phi1 phi1b phi2 phi2b cmfb1 cmfb2 ota3
cl1 outp 0 2p
cl2 outn 0 2p

vsup vdd 0 {vdd}
vgnd vss 0 0
vcm vocm 0 {vdd / 2}

* clocks: sampling in phi1, hold in phi2; phi1e opens the reset switches 2 ns before phi1 ends (bottom-plate
* sampling). at t = 0 only phi1e is high, so every bootstrapped switch starts off with its capacitor charged
vphi1 phi1 0 pulse(0 {vdd} 1n 1n 1n 43n 100n)
vphi1b phi1b 0 pulse({vdd} 0 1n 1n 1n 43n 100n)
vphi1e phi1e 0 pulse({vdd} 0 43n 1n 1n 57n 100n)
vphi1eb phi1eb 0 pulse(0 {vdd} 43n 1n 1n 57n 100n)
vphi2 phi2 0 pulse(0 {vdd} 50n 1n 1n 43n 100n)
vphi2b phi2b 0 pulse({vdd} 0 50n 1n 1n 43n 100n)

* input: 0, +step, 0, -step differential around vocm, each changed in a hold phase
* the first period only brings the loop to rest; the edges are the holds from 150 ns and from 350 ns
bsig sig 0 v = time < 70n ? 0 : time < 170n ? 1 : time < 270n ? 0 : -1
bvinp vinp 0 v = v(vocm) + v(sig) * {step} / 2
bvinn vinn 0 v = v(vocm) - v(sig) * {step} / 2

* the servos set the cm nets and the floating bottom plates at t = 0 and let go of them for the whole run
bservo1 0 cmfb1 i = time > 0 ? 0 : 1e-3 * (max(0, min(v(vdd), v(xdut.vc1) + 1e3 * ((v(xdut.o1p) + v(xdut.o1n)) / 2 - v(xdut.vref1)))) - v(cmfb1))
bservo2 0 cmfb2 i = time > 0 ? 0 : 1e-3 * (max(0, min(v(vdd), v(xdut.vc2) + 1e3 * ((v(outp) + v(outn)) / 2 - v(vocm)))) - v(cmfb2))
bservop 0 botp i = time > 0 ? 0 : 1e-3 * (v(vocm) - v(botp))
bservon 0 botn i = time > 0 ? 0 : 1e-3 * (v(vocm) - v(botn))

* sampling capacitors: the p side feeds back from outp to inn, the n side from outn to inp
csp botp inn 1p
csn botn inp 1p

* input switches, bootstrapped
xinp vinp botp phi1 phi1b vdd vss sh_boot_in
xinn vinn botn phi1 phi1b vdd vss sh_boot_in

* reset: in sampling the ota sits in unity feedback, each leg shifted down by vocm - vicm as in the loop and op
* benches, so that its inputs rest at vicm and every inner node returns to its quiescent point before the hold
eshiftp outp shp vocm vicm 1
eshiftn outn shn vocm vicm 1
xrsp shp inn phi1e phi1eb vdd vss sh_gate
xrsn shn inp phi1e phi1eb vdd vss sh_gate

* flip-around switches in the hold, bootstrapped on the output side
xflp outp botp phi2 phi2b vdd vss sh_boot_out
xfln outn botn phi2 phi2b vdd vss sh_boot_out

* switches sized by an estimate until the bootstrapped switch is sized from the settling budget: ron times cs
* is 0.29 to 0.33 ns for the input switch and 0.14 to 0.15 ns for the flip-around switch at ss_m40_1v08. the main device and the one that carries the input to the capacitor
* share an isolated p-well that follows the input while the switch is on and sits at vss while it is off, so that
* the gate, which rises to the input plus about vdd, never sees more than that to the well, and no junction to the well
* is forward biased when the far terminal lies below the input. the cascode node of the gate's pull-down is
* held at vdd while the switch is on, and its pull-down is weak beside the capacitor's, so that the gate
* falls with the capacitor's top plate before the cascode node falls, for the same reason
.subckt sh_boot in out clk clkb vdd vss wsw=5 wcb=8
xms out gate in well sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15
xmi bottom gate in well sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
xwi well gate in well sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
xwo well clkb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
xmb bottom clkb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xmt top gate vdd top sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
xmp gate pull top top sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xmpn pull clk bottom vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xmpp pull clk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xmgc gate vdd cascode cascode sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
xmgd cascode clkb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
xmgu cascode clkb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xcb top bottom sky130_fd_pr__cap_mim_m3_1 w={wcb} l={wcb}
.ends

.subckt sh_boot_in in out clk clkb vdd vss
xsw in out clk clkb vdd vss sh_boot wsw=5 wcb=10
.ends

.subckt sh_boot_out in out clk clkb vdd vss
xsw in out clk clkb vdd vss sh_boot wsw=10 wcb=14
.ends

.subckt sh_gate a b clk clkb vdd vss
xmn a clk b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15
xmp a clkb b vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35
.ends

.control
set noaskquit
save all @m.xdut.xs1.x2.xm5a.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xs1.x2.xm5a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs1.x2.xm5a.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xs1.x2.xm6a.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xs1.x2.xm6a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs1.x2.xm6a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
tran 0.1n 396n
* begin device voltage
* written by `serac-miller netlist` from the cell ota3 and its subcells; rerun it to rewrite these lines
* each of the 420 terminal pairs of the devices of xdut and of the bench's own devices, over every point of the current plot
let device_pair_v = vector(420) * 0 - 1
let device_pair_v[0] = vecmax(abs(v(botn) - v(outn)))
let device_pair_v[1] = vecmax(abs(v(botn) - v(vinn)))
let device_pair_v[2] = vecmax(abs(v(botn) - v(xfln.xsw.gate)))
let device_pair_v[3] = vecmax(abs(v(botn) - v(xfln.xsw.well)))
let device_pair_v[4] = vecmax(abs(v(botn) - v(xinn.xsw.gate)))
let device_pair_v[5] = vecmax(abs(v(botn) - v(xinn.xsw.well)))
let device_pair_v[6] = vecmax(abs(v(botp) - v(outp)))
let device_pair_v[7] = vecmax(abs(v(botp) - v(vinp)))
let device_pair_v[8] = vecmax(abs(v(botp) - v(xflp.xsw.gate)))
let device_pair_v[9] = vecmax(abs(v(botp) - v(xflp.xsw.well)))
let device_pair_v[10] = vecmax(abs(v(botp) - v(xinp.xsw.gate)))
let device_pair_v[11] = vecmax(abs(v(botp) - v(xinp.xsw.well)))
let device_pair_v[12] = vecmax(abs(v(cmfb1) - v(phi2)))
let device_pair_v[13] = vecmax(abs(v(cmfb1) - v(phi2b)))
let device_pair_v[14] = vecmax(abs(v(cmfb1) - v(vdd)))
let device_pair_v[15] = vecmax(abs(v(cmfb1) - v(vss)))
let device_pair_v[16] = vecmax(abs(v(cmfb1) - v(xdut.o1n)))
let device_pair_v[17] = vecmax(abs(v(cmfb1) - v(xdut.o1p)))
let device_pair_v[18] = vecmax(abs(v(cmfb1) - v(xdut.xf1.sbn)))
let device_pair_v[19] = vecmax(abs(v(cmfb1) - v(xdut.xf1.sbp)))
let device_pair_v[20] = vecmax(abs(v(cmfb2) - v(outn)))
let device_pair_v[21] = vecmax(abs(v(cmfb2) - v(outp)))
let device_pair_v[22] = vecmax(abs(v(cmfb2) - v(phi2)))
let device_pair_v[23] = vecmax(abs(v(cmfb2) - v(phi2b)))
let device_pair_v[24] = vecmax(abs(v(cmfb2) - v(vdd)))
let device_pair_v[25] = vecmax(abs(v(cmfb2) - v(vss)))
let device_pair_v[26] = vecmax(abs(v(cmfb2) - v(xdut.o1n)))
let device_pair_v[27] = vecmax(abs(v(cmfb2) - v(xdut.o1p)))
let device_pair_v[28] = vecmax(abs(v(cmfb2) - v(xdut.vgn)))
let device_pair_v[29] = vecmax(abs(v(cmfb2) - v(xdut.xf2.sbn)))
let device_pair_v[30] = vecmax(abs(v(cmfb2) - v(xdut.xf2.sbp)))
let device_pair_v[31] = vecmax(abs(v(inn) - v(phi1e)))
let device_pair_v[32] = vecmax(abs(v(inn) - v(phi1eb)))
let device_pair_v[33] = vecmax(abs(v(inn) - v(shp)))
let device_pair_v[34] = vecmax(abs(v(inn) - v(vdd)))
let device_pair_v[35] = vecmax(abs(v(inn) - v(vss)))
let device_pair_v[36] = vecmax(abs(v(inn) - v(xdut.vr)))
let device_pair_v[37] = vecmax(abs(v(inn) - v(xdut.xs1.x1.tail)))
let device_pair_v[38] = vecmax(abs(v(inp) - v(phi1e)))
let device_pair_v[39] = vecmax(abs(v(inp) - v(phi1eb)))
let device_pair_v[40] = vecmax(abs(v(inp) - v(shn)))
let device_pair_v[41] = vecmax(abs(v(inp) - v(vdd)))
let device_pair_v[42] = vecmax(abs(v(inp) - v(vss)))
let device_pair_v[43] = vecmax(abs(v(inp) - v(xdut.vl)))
let device_pair_v[44] = vecmax(abs(v(inp) - v(xdut.xs1.x1.tail)))
let device_pair_v[45] = vecmax(abs(v(outn) - v(phi2)))
let device_pair_v[46] = vecmax(abs(v(outn) - v(phi2b)))
let device_pair_v[47] = vecmax(abs(v(outn) - v(vdd)))
let device_pair_v[48] = vecmax(abs(v(outn) - v(vss)))
let device_pair_v[49] = vecmax(abs(v(outn) - v(xdut.o1p)))
let device_pair_v[50] = vecmax(abs(v(outn) - v(xdut.o2p)))
let device_pair_v[51] = vecmax(abs(v(outn) - v(xdut.vbp3)))
let device_pair_v[52] = vecmax(abs(v(outn) - v(xdut.xf2.san)))
let device_pair_v[53] = vecmax(abs(v(outn) - v(xfln.xsw.bottom)))
let device_pair_v[54] = vecmax(abs(v(outn) - v(xfln.xsw.gate)))
let device_pair_v[55] = vecmax(abs(v(outn) - v(xfln.xsw.well)))
let device_pair_v[56] = vecmax(abs(v(outp) - v(phi2)))
let device_pair_v[57] = vecmax(abs(v(outp) - v(phi2b)))
let device_pair_v[58] = vecmax(abs(v(outp) - v(vdd)))
let device_pair_v[59] = vecmax(abs(v(outp) - v(vss)))
let device_pair_v[60] = vecmax(abs(v(outp) - v(xdut.o1n)))
let device_pair_v[61] = vecmax(abs(v(outp) - v(xdut.o2n)))
let device_pair_v[62] = vecmax(abs(v(outp) - v(xdut.vbp3)))
let device_pair_v[63] = vecmax(abs(v(outp) - v(xdut.xf2.sap)))
let device_pair_v[64] = vecmax(abs(v(outp) - v(xflp.xsw.bottom)))
let device_pair_v[65] = vecmax(abs(v(outp) - v(xflp.xsw.gate)))
let device_pair_v[66] = vecmax(abs(v(outp) - v(xflp.xsw.well)))
let device_pair_v[67] = vecmax(abs(v(phi1) - v(vdd)))
let device_pair_v[68] = vecmax(abs(v(phi1) - v(vocm)))
let device_pair_v[69] = vecmax(abs(v(phi1) - v(vss)))
let device_pair_v[70] = vecmax(abs(v(phi1) - v(xdut.vc1)))
let device_pair_v[71] = vecmax(abs(v(phi1) - v(xdut.vc2)))
let device_pair_v[72] = vecmax(abs(v(phi1) - v(xdut.vref1)))
let device_pair_v[73] = vecmax(abs(v(phi1) - v(xdut.xf1.san)))
let device_pair_v[74] = vecmax(abs(v(phi1) - v(xdut.xf1.sap)))
let device_pair_v[75] = vecmax(abs(v(phi1) - v(xdut.xf1.sbn)))
let device_pair_v[76] = vecmax(abs(v(phi1) - v(xdut.xf1.sbp)))
let device_pair_v[77] = vecmax(abs(v(phi1) - v(xdut.xf2.san)))
let device_pair_v[78] = vecmax(abs(v(phi1) - v(xdut.xf2.sap)))
let device_pair_v[79] = vecmax(abs(v(phi1) - v(xdut.xf2.sbn)))
let device_pair_v[80] = vecmax(abs(v(phi1) - v(xdut.xf2.sbp)))
let device_pair_v[81] = vecmax(abs(v(phi1) - v(xinn.xsw.bottom)))
let device_pair_v[82] = vecmax(abs(v(phi1) - v(xinn.xsw.pull)))
let device_pair_v[83] = vecmax(abs(v(phi1) - v(xinp.xsw.bottom)))
let device_pair_v[84] = vecmax(abs(v(phi1) - v(xinp.xsw.pull)))
let device_pair_v[85] = vecmax(abs(v(phi1b) - v(vdd)))
let device_pair_v[86] = vecmax(abs(v(phi1b) - v(vocm)))
let device_pair_v[87] = vecmax(abs(v(phi1b) - v(vss)))
let device_pair_v[88] = vecmax(abs(v(phi1b) - v(xdut.vc1)))
let device_pair_v[89] = vecmax(abs(v(phi1b) - v(xdut.vc2)))
let device_pair_v[90] = vecmax(abs(v(phi1b) - v(xdut.vref1)))
let device_pair_v[91] = vecmax(abs(v(phi1b) - v(xdut.xf1.san)))
let device_pair_v[92] = vecmax(abs(v(phi1b) - v(xdut.xf1.sap)))
let device_pair_v[93] = vecmax(abs(v(phi1b) - v(xdut.xf1.sbn)))
let device_pair_v[94] = vecmax(abs(v(phi1b) - v(xdut.xf1.sbp)))
let device_pair_v[95] = vecmax(abs(v(phi1b) - v(xdut.xf2.san)))
let device_pair_v[96] = vecmax(abs(v(phi1b) - v(xdut.xf2.sap)))
let device_pair_v[97] = vecmax(abs(v(phi1b) - v(xdut.xf2.sbn)))
let device_pair_v[98] = vecmax(abs(v(phi1b) - v(xdut.xf2.sbp)))
let device_pair_v[99] = vecmax(abs(v(phi1b) - v(xinn.xsw.bottom)))
let device_pair_v[100] = vecmax(abs(v(phi1b) - v(xinn.xsw.cascode)))
let device_pair_v[101] = vecmax(abs(v(phi1b) - v(xinn.xsw.well)))
let device_pair_v[102] = vecmax(abs(v(phi1b) - v(xinp.xsw.bottom)))
let device_pair_v[103] = vecmax(abs(v(phi1b) - v(xinp.xsw.cascode)))
let device_pair_v[104] = vecmax(abs(v(phi1b) - v(xinp.xsw.well)))
let device_pair_v[105] = vecmax(abs(v(phi1e) - v(shn)))
let device_pair_v[106] = vecmax(abs(v(phi1e) - v(shp)))
let device_pair_v[107] = vecmax(abs(v(phi1e) - v(vss)))
let device_pair_v[108] = vecmax(abs(v(phi1eb) - v(shn)))
let device_pair_v[109] = vecmax(abs(v(phi1eb) - v(shp)))
let device_pair_v[110] = vecmax(abs(v(phi1eb) - v(vdd)))
let device_pair_v[111] = vecmax(abs(v(phi2) - v(vdd)))
let device_pair_v[112] = vecmax(abs(v(phi2) - v(vss)))
let device_pair_v[113] = vecmax(abs(v(phi2) - v(xdut.o1n)))
let device_pair_v[114] = vecmax(abs(v(phi2) - v(xdut.o1p)))
let device_pair_v[115] = vecmax(abs(v(phi2) - v(xdut.xf1.san)))
let device_pair_v[116] = vecmax(abs(v(phi2) - v(xdut.xf1.sap)))
let device_pair_v[117] = vecmax(abs(v(phi2) - v(xdut.xf1.sbn)))
let device_pair_v[118] = vecmax(abs(v(phi2) - v(xdut.xf1.sbp)))
let device_pair_v[119] = vecmax(abs(v(phi2) - v(xdut.xf2.san)))
let device_pair_v[120] = vecmax(abs(v(phi2) - v(xdut.xf2.sap)))
let device_pair_v[121] = vecmax(abs(v(phi2) - v(xdut.xf2.sbn)))
let device_pair_v[122] = vecmax(abs(v(phi2) - v(xdut.xf2.sbp)))
let device_pair_v[123] = vecmax(abs(v(phi2) - v(xfln.xsw.bottom)))
let device_pair_v[124] = vecmax(abs(v(phi2) - v(xfln.xsw.pull)))
let device_pair_v[125] = vecmax(abs(v(phi2) - v(xflp.xsw.bottom)))
let device_pair_v[126] = vecmax(abs(v(phi2) - v(xflp.xsw.pull)))
let device_pair_v[127] = vecmax(abs(v(phi2b) - v(vdd)))
let device_pair_v[128] = vecmax(abs(v(phi2b) - v(vss)))
let device_pair_v[129] = vecmax(abs(v(phi2b) - v(xdut.o1n)))
let device_pair_v[130] = vecmax(abs(v(phi2b) - v(xdut.o1p)))
let device_pair_v[131] = vecmax(abs(v(phi2b) - v(xdut.xf1.san)))
let device_pair_v[132] = vecmax(abs(v(phi2b) - v(xdut.xf1.sap)))
let device_pair_v[133] = vecmax(abs(v(phi2b) - v(xdut.xf1.sbn)))
let device_pair_v[134] = vecmax(abs(v(phi2b) - v(xdut.xf1.sbp)))
let device_pair_v[135] = vecmax(abs(v(phi2b) - v(xdut.xf2.san)))
let device_pair_v[136] = vecmax(abs(v(phi2b) - v(xdut.xf2.sap)))
let device_pair_v[137] = vecmax(abs(v(phi2b) - v(xdut.xf2.sbn)))
let device_pair_v[138] = vecmax(abs(v(phi2b) - v(xdut.xf2.sbp)))
let device_pair_v[139] = vecmax(abs(v(phi2b) - v(xfln.xsw.bottom)))
let device_pair_v[140] = vecmax(abs(v(phi2b) - v(xfln.xsw.cascode)))
let device_pair_v[141] = vecmax(abs(v(phi2b) - v(xfln.xsw.well)))
let device_pair_v[142] = vecmax(abs(v(phi2b) - v(xflp.xsw.bottom)))
let device_pair_v[143] = vecmax(abs(v(phi2b) - v(xflp.xsw.cascode)))
let device_pair_v[144] = vecmax(abs(v(phi2b) - v(xflp.xsw.well)))
let device_pair_v[145] = vecmax(abs(v(shn) - v(vdd)))
let device_pair_v[146] = vecmax(abs(v(shn) - v(vss)))
let device_pair_v[147] = vecmax(abs(v(shp) - v(vdd)))
let device_pair_v[148] = vecmax(abs(v(shp) - v(vss)))
let device_pair_v[149] = vecmax(abs(v(vdd) - v(vicm)))
let device_pair_v[150] = vecmax(abs(v(vdd) - v(vocm)))
let device_pair_v[151] = vecmax(abs(v(vdd) - v(vss)))
let device_pair_v[152] = vecmax(abs(v(vdd) - v(xdut.o1n)))
let device_pair_v[153] = vecmax(abs(v(vdd) - v(xdut.o1p)))
let device_pair_v[154] = vecmax(abs(v(vdd) - v(xdut.o2n)))
let device_pair_v[155] = vecmax(abs(v(vdd) - v(xdut.o2p)))
let device_pair_v[156] = vecmax(abs(v(vdd) - v(xdut.vbn)))
let device_pair_v[157] = vecmax(abs(v(vdd) - v(xdut.vbp)))
let device_pair_v[158] = vecmax(abs(v(vdd) - v(xdut.vbp2)))
let device_pair_v[159] = vecmax(abs(v(vdd) - v(xdut.vbp3)))
let device_pair_v[160] = vecmax(abs(v(vdd) - v(xdut.vc1)))
let device_pair_v[161] = vecmax(abs(v(vdd) - v(xdut.vc2)))
let device_pair_v[162] = vecmax(abs(v(vdd) - v(xdut.vgn)))
let device_pair_v[163] = vecmax(abs(v(vdd) - v(xdut.vl)))
let device_pair_v[164] = vecmax(abs(v(vdd) - v(xdut.vr)))
let device_pair_v[165] = vecmax(abs(v(vdd) - v(xdut.vref1)))
let device_pair_v[166] = vecmax(abs(v(vdd) - v(xdut.xb.a1x)))
let device_pair_v[167] = vecmax(abs(v(vdd) - v(xdut.xb.a1y)))
let device_pair_v[168] = vecmax(abs(v(vdd) - v(xdut.xb.a2x)))
let device_pair_v[169] = vecmax(abs(v(vdd) - v(xdut.xb.a2y)))
let device_pair_v[170] = vecmax(abs(v(vdd) - v(xdut.xb.c2d)))
let device_pair_v[171] = vecmax(abs(v(vdd) - v(xdut.xb.d1)))
let device_pair_v[172] = vecmax(abs(v(vdd) - v(xdut.xb.d2)))
let device_pair_v[173] = vecmax(abs(v(vdd) - v(xdut.xb.n2)))
let device_pair_v[174] = vecmax(abs(v(vdd) - v(xdut.xb.nb)))
let device_pair_v[175] = vecmax(abs(v(vdd) - v(xdut.xb.nh)))
let device_pair_v[176] = vecmax(abs(v(vdd) - v(xdut.xb.nm)))
let device_pair_v[177] = vecmax(abs(v(vdd) - v(xdut.xb.o2)))
let device_pair_v[178] = vecmax(abs(v(vdd) - v(xdut.xb.su)))
let device_pair_v[179] = vecmax(abs(v(vdd) - v(xdut.xb.t1)))
let device_pair_v[180] = vecmax(abs(v(vdd) - v(xdut.xb.vl1)))
let device_pair_v[181] = vecmax(abs(v(vdd) - v(xdut.xb.vref1s)))
let device_pair_v[182] = vecmax(abs(v(vdd) - v(xdut.xb.x9)))
let device_pair_v[183] = vecmax(abs(v(vdd) - v(xdut.xf1.san)))
let device_pair_v[184] = vecmax(abs(v(vdd) - v(xdut.xf1.sap)))
let device_pair_v[185] = vecmax(abs(v(vdd) - v(xdut.xf1.sbn)))
let device_pair_v[186] = vecmax(abs(v(vdd) - v(xdut.xf1.sbp)))
let device_pair_v[187] = vecmax(abs(v(vdd) - v(xdut.xf2.san)))
let device_pair_v[188] = vecmax(abs(v(vdd) - v(xdut.xf2.sap)))
let device_pair_v[189] = vecmax(abs(v(vdd) - v(xdut.xf2.sbn)))
let device_pair_v[190] = vecmax(abs(v(vdd) - v(xdut.xf2.sbp)))
let device_pair_v[191] = vecmax(abs(v(vdd) - v(xdut.xs1.x1.tail)))
let device_pair_v[192] = vecmax(abs(v(vdd) - v(xdut.xs2.tail2)))
let device_pair_v[193] = vecmax(abs(v(vdd) - v(xfln.xsw.cascode)))
let device_pair_v[194] = vecmax(abs(v(vdd) - v(xfln.xsw.gate)))
let device_pair_v[195] = vecmax(abs(v(vdd) - v(xfln.xsw.pull)))
let device_pair_v[196] = vecmax(abs(v(vdd) - v(xfln.xsw.top)))
let device_pair_v[197] = vecmax(abs(v(vdd) - v(xflp.xsw.cascode)))
let device_pair_v[198] = vecmax(abs(v(vdd) - v(xflp.xsw.gate)))
let device_pair_v[199] = vecmax(abs(v(vdd) - v(xflp.xsw.pull)))
let device_pair_v[200] = vecmax(abs(v(vdd) - v(xflp.xsw.top)))
let device_pair_v[201] = vecmax(abs(v(vdd) - v(xinn.xsw.cascode)))
let device_pair_v[202] = vecmax(abs(v(vdd) - v(xinn.xsw.gate)))
let device_pair_v[203] = vecmax(abs(v(vdd) - v(xinn.xsw.pull)))
let device_pair_v[204] = vecmax(abs(v(vdd) - v(xinn.xsw.top)))
let device_pair_v[205] = vecmax(abs(v(vdd) - v(xinp.xsw.cascode)))
let device_pair_v[206] = vecmax(abs(v(vdd) - v(xinp.xsw.gate)))
let device_pair_v[207] = vecmax(abs(v(vdd) - v(xinp.xsw.pull)))
let device_pair_v[208] = vecmax(abs(v(vdd) - v(xinp.xsw.top)))
let device_pair_v[209] = vecmax(abs(v(vicm) - v(vss)))
let device_pair_v[210] = vecmax(abs(v(vicm) - v(xdut.xb.a1y)))
let device_pair_v[211] = vecmax(abs(v(vicm) - v(xdut.xb.a1z)))
let device_pair_v[212] = vecmax(abs(v(vicm) - v(xdut.xb.nm)))
let device_pair_v[213] = vecmax(abs(v(vicm) - v(xdut.xb.t1)))
let device_pair_v[214] = vecmax(abs(v(vicm) - v(xdut.xb.vl1)))
let device_pair_v[215] = vecmax(abs(v(vinn) - v(xinn.xsw.bottom)))
let device_pair_v[216] = vecmax(abs(v(vinn) - v(xinn.xsw.gate)))
let device_pair_v[217] = vecmax(abs(v(vinn) - v(xinn.xsw.well)))
let device_pair_v[218] = vecmax(abs(v(vinp) - v(xinp.xsw.bottom)))
let device_pair_v[219] = vecmax(abs(v(vinp) - v(xinp.xsw.gate)))
let device_pair_v[220] = vecmax(abs(v(vinp) - v(xinp.xsw.well)))
let device_pair_v[221] = vecmax(abs(v(vocm) - v(vss)))
let device_pair_v[222] = vecmax(abs(v(vocm) - v(xdut.xf2.san)))
let device_pair_v[223] = vecmax(abs(v(vocm) - v(xdut.xf2.sap)))
let device_pair_v[224] = vecmax(abs(v(vss) - v(xdut.o1n)))
let device_pair_v[225] = vecmax(abs(v(vss) - v(xdut.o1p)))
let device_pair_v[226] = vecmax(abs(v(vss) - v(xdut.o2n)))
let device_pair_v[227] = vecmax(abs(v(vss) - v(xdut.o2p)))
let device_pair_v[228] = vecmax(abs(v(vss) - v(xdut.vbn)))
let device_pair_v[229] = vecmax(abs(v(vss) - v(xdut.vbp)))
let device_pair_v[230] = vecmax(abs(v(vss) - v(xdut.vbp2)))
let device_pair_v[231] = vecmax(abs(v(vss) - v(xdut.vbp3)))
let device_pair_v[232] = vecmax(abs(v(vss) - v(xdut.vc1)))
let device_pair_v[233] = vecmax(abs(v(vss) - v(xdut.vc2)))
let device_pair_v[234] = vecmax(abs(v(vss) - v(xdut.vgn)))
let device_pair_v[235] = vecmax(abs(v(vss) - v(xdut.vl)))
let device_pair_v[236] = vecmax(abs(v(vss) - v(xdut.vr)))
let device_pair_v[237] = vecmax(abs(v(vss) - v(xdut.vref1)))
let device_pair_v[238] = vecmax(abs(v(vss) - v(xdut.xb.a1t)))
let device_pair_v[239] = vecmax(abs(v(vss) - v(xdut.xb.a1x)))
let device_pair_v[240] = vecmax(abs(v(vss) - v(xdut.xb.a1y)))
let device_pair_v[241] = vecmax(abs(v(vss) - v(xdut.xb.a1z)))
let device_pair_v[242] = vecmax(abs(v(vss) - v(xdut.xb.a2t)))
let device_pair_v[243] = vecmax(abs(v(vss) - v(xdut.xb.a2x)))
let device_pair_v[244] = vecmax(abs(v(vss) - v(xdut.xb.a2y)))
let device_pair_v[245] = vecmax(abs(v(vss) - v(xdut.xb.a2z)))
let device_pair_v[246] = vecmax(abs(v(vss) - v(xdut.xb.c1x)))
let device_pair_v[247] = vecmax(abs(v(vss) - v(xdut.xb.c2d)))
let device_pair_v[248] = vecmax(abs(v(vss) - v(xdut.xb.d1)))
let device_pair_v[249] = vecmax(abs(v(vss) - v(xdut.xb.d2)))
let device_pair_v[250] = vecmax(abs(v(vss) - v(xdut.xb.e1)))
let device_pair_v[251] = vecmax(abs(v(vss) - v(xdut.xb.e2)))
let device_pair_v[252] = vecmax(abs(v(vss) - v(xdut.xb.f2)))
let device_pair_v[253] = vecmax(abs(v(vss) - v(xdut.xb.n2)))
let device_pair_v[254] = vecmax(abs(v(vss) - v(xdut.xb.nb)))
let device_pair_v[255] = vecmax(abs(v(vss) - v(xdut.xb.nc)))
let device_pair_v[256] = vecmax(abs(v(vss) - v(xdut.xb.nh)))
let device_pair_v[257] = vecmax(abs(v(vss) - v(xdut.xb.nm)))
let device_pair_v[258] = vecmax(abs(v(vss) - v(xdut.xb.nref)))
let device_pair_v[259] = vecmax(abs(v(vss) - v(xdut.xb.ns)))
let device_pair_v[260] = vecmax(abs(v(vss) - v(xdut.xb.o2)))
let device_pair_v[261] = vecmax(abs(v(vss) - v(xdut.xb.su)))
let device_pair_v[262] = vecmax(abs(v(vss) - v(xdut.xb.t1)))
let device_pair_v[263] = vecmax(abs(v(vss) - v(xdut.xb.vl1)))
let device_pair_v[264] = vecmax(abs(v(vss) - v(xdut.xb.vref1s)))
let device_pair_v[265] = vecmax(abs(v(vss) - v(xdut.xb.x1)))
let device_pair_v[266] = vecmax(abs(v(vss) - v(xdut.xb.x9)))
let device_pair_v[267] = vecmax(abs(v(vss) - v(xdut.xf1.san)))
let device_pair_v[268] = vecmax(abs(v(vss) - v(xdut.xf1.sap)))
let device_pair_v[269] = vecmax(abs(v(vss) - v(xdut.xf1.sbn)))
let device_pair_v[270] = vecmax(abs(v(vss) - v(xdut.xf1.sbp)))
let device_pair_v[271] = vecmax(abs(v(vss) - v(xdut.xf2.san)))
let device_pair_v[272] = vecmax(abs(v(vss) - v(xdut.xf2.sap)))
let device_pair_v[273] = vecmax(abs(v(vss) - v(xdut.xf2.sbn)))
let device_pair_v[274] = vecmax(abs(v(vss) - v(xdut.xf2.sbp)))
let device_pair_v[275] = vecmax(abs(v(vss) - v(xdut.xs1.x2.x3)))
let device_pair_v[276] = vecmax(abs(v(vss) - v(xdut.xs1.x2.x4)))
let device_pair_v[277] = vecmax(abs(v(vss) - v(xdut.xs1.x2.x5)))
let device_pair_v[278] = vecmax(abs(v(vss) - v(xdut.xs1.x2.x6)))
let device_pair_v[279] = vecmax(abs(v(vss) - v(xfln.xsw.bottom)))
let device_pair_v[280] = vecmax(abs(v(vss) - v(xfln.xsw.cascode)))
let device_pair_v[281] = vecmax(abs(v(vss) - v(xfln.xsw.pull)))
let device_pair_v[282] = vecmax(abs(v(vss) - v(xfln.xsw.well)))
let device_pair_v[283] = vecmax(abs(v(vss) - v(xflp.xsw.bottom)))
let device_pair_v[284] = vecmax(abs(v(vss) - v(xflp.xsw.cascode)))
let device_pair_v[285] = vecmax(abs(v(vss) - v(xflp.xsw.pull)))
let device_pair_v[286] = vecmax(abs(v(vss) - v(xflp.xsw.well)))
let device_pair_v[287] = vecmax(abs(v(vss) - v(xinn.xsw.bottom)))
let device_pair_v[288] = vecmax(abs(v(vss) - v(xinn.xsw.cascode)))
let device_pair_v[289] = vecmax(abs(v(vss) - v(xinn.xsw.pull)))
let device_pair_v[290] = vecmax(abs(v(vss) - v(xinn.xsw.well)))
let device_pair_v[291] = vecmax(abs(v(vss) - v(xinp.xsw.bottom)))
let device_pair_v[292] = vecmax(abs(v(vss) - v(xinp.xsw.cascode)))
let device_pair_v[293] = vecmax(abs(v(vss) - v(xinp.xsw.pull)))
let device_pair_v[294] = vecmax(abs(v(vss) - v(xinp.xsw.well)))
let device_pair_v[295] = vecmax(abs(v(xdut.o1n) - v(xdut.o2p)))
let device_pair_v[296] = vecmax(abs(v(xdut.o1n) - v(xdut.vr)))
let device_pair_v[297] = vecmax(abs(v(xdut.o1n) - v(xdut.xf1.san)))
let device_pair_v[298] = vecmax(abs(v(xdut.o1n) - v(xdut.xs1.x2.x6)))
let device_pair_v[299] = vecmax(abs(v(xdut.o1n) - v(xdut.xs2.tail2)))
let device_pair_v[300] = vecmax(abs(v(xdut.o1p) - v(xdut.o2n)))
let device_pair_v[301] = vecmax(abs(v(xdut.o1p) - v(xdut.vl)))
let device_pair_v[302] = vecmax(abs(v(xdut.o1p) - v(xdut.xf1.sap)))
let device_pair_v[303] = vecmax(abs(v(xdut.o1p) - v(xdut.xs1.x2.x5)))
let device_pair_v[304] = vecmax(abs(v(xdut.o1p) - v(xdut.xs2.tail2)))
let device_pair_v[305] = vecmax(abs(v(xdut.o2n) - v(xdut.vgn)))
let device_pair_v[306] = vecmax(abs(v(xdut.o2n) - v(xdut.xs2.tail2)))
let device_pair_v[307] = vecmax(abs(v(xdut.o2p) - v(xdut.vgn)))
let device_pair_v[308] = vecmax(abs(v(xdut.o2p) - v(xdut.xs2.tail2)))
let device_pair_v[309] = vecmax(abs(v(xdut.vbn) - v(xdut.xb.nb)))
let device_pair_v[310] = vecmax(abs(v(xdut.vbp) - v(xdut.xb.nm)))
let device_pair_v[311] = vecmax(abs(v(xdut.vbp) - v(xdut.xb.t1)))
let device_pair_v[312] = vecmax(abs(v(xdut.vbp) - v(xdut.xs1.x1.tail)))
let device_pair_v[313] = vecmax(abs(v(xdut.vbp2) - v(xdut.xb.n2)))
let device_pair_v[314] = vecmax(abs(v(xdut.vbp2) - v(xdut.xb.nm)))
let device_pair_v[315] = vecmax(abs(v(xdut.vbp2) - v(xdut.xs2.tail2)))
let device_pair_v[316] = vecmax(abs(v(xdut.vbp3) - v(xdut.xb.nm)))
let device_pair_v[317] = vecmax(abs(v(xdut.vc1) - v(xdut.xb.c1x)))
let device_pair_v[318] = vecmax(abs(v(xdut.vc1) - v(xdut.xb.vl1)))
let device_pair_v[319] = vecmax(abs(v(xdut.vc1) - v(xdut.xf1.sbn)))
let device_pair_v[320] = vecmax(abs(v(xdut.vc1) - v(xdut.xf1.sbp)))
let device_pair_v[321] = vecmax(abs(v(xdut.vc2) - v(xdut.xb.c2d)))
let device_pair_v[322] = vecmax(abs(v(xdut.vc2) - v(xdut.xb.x9)))
let device_pair_v[323] = vecmax(abs(v(xdut.vc2) - v(xdut.xf2.sbn)))
let device_pair_v[324] = vecmax(abs(v(xdut.vc2) - v(xdut.xf2.sbp)))
let device_pair_v[325] = vecmax(abs(v(xdut.vl) - v(xdut.xs1.x1.tail)))
let device_pair_v[326] = vecmax(abs(v(xdut.vl) - v(xdut.xs1.x2.x3)))
let device_pair_v[327] = vecmax(abs(v(xdut.vl) - v(xdut.xs1.x2.x4)))
let device_pair_v[328] = vecmax(abs(v(xdut.vl) - v(xdut.xs1.x2.x5)))
let device_pair_v[329] = vecmax(abs(v(xdut.vr) - v(xdut.xs1.x1.tail)))
let device_pair_v[330] = vecmax(abs(v(xdut.vr) - v(xdut.xs1.x2.x3)))
let device_pair_v[331] = vecmax(abs(v(xdut.vr) - v(xdut.xs1.x2.x4)))
let device_pair_v[332] = vecmax(abs(v(xdut.vr) - v(xdut.xs1.x2.x6)))
let device_pair_v[333] = vecmax(abs(v(xdut.vref1) - v(xdut.xb.vref1s)))
let device_pair_v[334] = vecmax(abs(v(xdut.vref1) - v(xdut.xf1.san)))
let device_pair_v[335] = vecmax(abs(v(xdut.vref1) - v(xdut.xf1.sap)))
let device_pair_v[336] = vecmax(abs(v(xdut.xb.a1t) - v(xdut.xb.a1x)))
let device_pair_v[337] = vecmax(abs(v(xdut.xb.a1t) - v(xdut.xb.a1y)))
let device_pair_v[338] = vecmax(abs(v(xdut.xb.a1t) - v(xdut.xb.d1)))
let device_pair_v[339] = vecmax(abs(v(xdut.xb.a1t) - v(xdut.xb.nm)))
let device_pair_v[340] = vecmax(abs(v(xdut.xb.a1t) - v(xdut.xb.t1)))
let device_pair_v[341] = vecmax(abs(v(xdut.xb.a1x) - v(xdut.xb.a1y)))
let device_pair_v[342] = vecmax(abs(v(xdut.xb.a1x) - v(xdut.xb.t1)))
let device_pair_v[343] = vecmax(abs(v(xdut.xb.a1y) - v(xdut.xb.a1z)))
let device_pair_v[344] = vecmax(abs(v(xdut.xb.a1y) - v(xdut.xb.d1)))
let device_pair_v[345] = vecmax(abs(v(xdut.xb.a2t) - v(xdut.xb.a2x)))
let device_pair_v[346] = vecmax(abs(v(xdut.xb.a2t) - v(xdut.xb.a2y)))
let device_pair_v[347] = vecmax(abs(v(xdut.xb.a2t) - v(xdut.xb.d2)))
let device_pair_v[348] = vecmax(abs(v(xdut.xb.a2t) - v(xdut.xb.n2)))
let device_pair_v[349] = vecmax(abs(v(xdut.xb.a2t) - v(xdut.xb.nm)))
let device_pair_v[350] = vecmax(abs(v(xdut.xb.a2x) - v(xdut.xb.a2y)))
let device_pair_v[351] = vecmax(abs(v(xdut.xb.a2x) - v(xdut.xb.n2)))
let device_pair_v[352] = vecmax(abs(v(xdut.xb.a2y) - v(xdut.xb.a2z)))
let device_pair_v[353] = vecmax(abs(v(xdut.xb.a2y) - v(xdut.xb.d2)))
let device_pair_v[354] = vecmax(abs(v(xdut.xb.a2y) - v(xdut.xb.vref1s)))
let device_pair_v[355] = vecmax(abs(v(xdut.xb.a2z) - v(xdut.xb.vref1s)))
let device_pair_v[356] = vecmax(abs(v(xdut.xb.c1x) - v(xdut.xb.vl1)))
let device_pair_v[357] = vecmax(abs(v(xdut.xb.d1) - v(xdut.xb.e1)))
let device_pair_v[358] = vecmax(abs(v(xdut.xb.d2) - v(xdut.xb.e2)))
let device_pair_v[359] = vecmax(abs(v(xdut.xb.d2) - v(xdut.xb.nm)))
let device_pair_v[360] = vecmax(abs(v(xdut.xb.e1) - v(xdut.xb.vl1)))
let device_pair_v[361] = vecmax(abs(v(xdut.xb.e2) - v(xdut.xb.f2)))
let device_pair_v[362] = vecmax(abs(v(xdut.xb.f2) - v(xdut.xb.o2)))
let device_pair_v[363] = vecmax(abs(v(xdut.xb.n2) - v(xdut.xb.vref1s)))
let device_pair_v[364] = vecmax(abs(v(xdut.xb.n2) - v(xdut.xb.x9)))
let device_pair_v[365] = vecmax(abs(v(xdut.xb.nb) - v(xdut.xb.nc)))
let device_pair_v[366] = vecmax(abs(v(xdut.xb.nb) - v(xdut.xb.nh)))
let device_pair_v[367] = vecmax(abs(v(xdut.xb.nb) - v(xdut.xb.nm)))
let device_pair_v[368] = vecmax(abs(v(xdut.xb.nb) - v(xdut.xb.o2)))
let device_pair_v[369] = vecmax(abs(v(xdut.xb.nb) - v(xdut.xb.su)))
let device_pair_v[370] = vecmax(abs(v(xdut.xb.nc) - v(xdut.xb.nh)))
let device_pair_v[371] = vecmax(abs(v(xdut.xb.nc) - v(xdut.xb.nref)))
let device_pair_v[372] = vecmax(abs(v(xdut.xb.nc) - v(xdut.xb.ns)))
let device_pair_v[373] = vecmax(abs(v(xdut.xb.nh) - v(xdut.xb.nref)))
let device_pair_v[374] = vecmax(abs(v(xdut.xb.nm) - v(xdut.xb.vref1s)))
let device_pair_v[375] = vecmax(abs(v(xdut.xb.nref) - v(xdut.xb.ns)))
let device_pair_v[376] = vecmax(abs(v(xdut.xb.nref) - v(xdut.xb.su)))
let device_pair_v[377] = vecmax(abs(v(xdut.xb.t1) - v(xdut.xb.vl1)))
let device_pair_v[378] = vecmax(abs(v(xdut.xb.vl1) - v(xdut.xb.x1)))
let device_pair_v[379] = vecmax(abs(v(xdut.xb.vref1s) - v(xdut.xb.x9)))
let device_pair_v[380] = vecmax(abs(v(xdut.xf1.san) - v(xdut.xf1.sbn)))
let device_pair_v[381] = vecmax(abs(v(xdut.xf1.sap) - v(xdut.xf1.sbp)))
let device_pair_v[382] = vecmax(abs(v(xdut.xf2.san) - v(xdut.xf2.sbn)))
let device_pair_v[383] = vecmax(abs(v(xdut.xf2.sap) - v(xdut.xf2.sbp)))
let device_pair_v[384] = vecmax(abs(v(xfln.xsw.bottom) - v(xfln.xsw.gate)))
let device_pair_v[385] = vecmax(abs(v(xfln.xsw.bottom) - v(xfln.xsw.pull)))
let device_pair_v[386] = vecmax(abs(v(xfln.xsw.bottom) - v(xfln.xsw.top)))
let device_pair_v[387] = vecmax(abs(v(xfln.xsw.bottom) - v(xfln.xsw.well)))
let device_pair_v[388] = vecmax(abs(v(xfln.xsw.cascode) - v(xfln.xsw.gate)))
let device_pair_v[389] = vecmax(abs(v(xfln.xsw.gate) - v(xfln.xsw.pull)))
let device_pair_v[390] = vecmax(abs(v(xfln.xsw.gate) - v(xfln.xsw.top)))
let device_pair_v[391] = vecmax(abs(v(xfln.xsw.gate) - v(xfln.xsw.well)))
let device_pair_v[392] = vecmax(abs(v(xfln.xsw.pull) - v(xfln.xsw.top)))
let device_pair_v[393] = vecmax(abs(v(xflp.xsw.bottom) - v(xflp.xsw.gate)))
let device_pair_v[394] = vecmax(abs(v(xflp.xsw.bottom) - v(xflp.xsw.pull)))
let device_pair_v[395] = vecmax(abs(v(xflp.xsw.bottom) - v(xflp.xsw.top)))
let device_pair_v[396] = vecmax(abs(v(xflp.xsw.bottom) - v(xflp.xsw.well)))
let device_pair_v[397] = vecmax(abs(v(xflp.xsw.cascode) - v(xflp.xsw.gate)))
let device_pair_v[398] = vecmax(abs(v(xflp.xsw.gate) - v(xflp.xsw.pull)))
let device_pair_v[399] = vecmax(abs(v(xflp.xsw.gate) - v(xflp.xsw.top)))
let device_pair_v[400] = vecmax(abs(v(xflp.xsw.gate) - v(xflp.xsw.well)))
let device_pair_v[401] = vecmax(abs(v(xflp.xsw.pull) - v(xflp.xsw.top)))
let device_pair_v[402] = vecmax(abs(v(xinn.xsw.bottom) - v(xinn.xsw.gate)))
let device_pair_v[403] = vecmax(abs(v(xinn.xsw.bottom) - v(xinn.xsw.pull)))
let device_pair_v[404] = vecmax(abs(v(xinn.xsw.bottom) - v(xinn.xsw.top)))
let device_pair_v[405] = vecmax(abs(v(xinn.xsw.bottom) - v(xinn.xsw.well)))
let device_pair_v[406] = vecmax(abs(v(xinn.xsw.cascode) - v(xinn.xsw.gate)))
let device_pair_v[407] = vecmax(abs(v(xinn.xsw.gate) - v(xinn.xsw.pull)))
let device_pair_v[408] = vecmax(abs(v(xinn.xsw.gate) - v(xinn.xsw.top)))
let device_pair_v[409] = vecmax(abs(v(xinn.xsw.gate) - v(xinn.xsw.well)))
let device_pair_v[410] = vecmax(abs(v(xinn.xsw.pull) - v(xinn.xsw.top)))
let device_pair_v[411] = vecmax(abs(v(xinp.xsw.bottom) - v(xinp.xsw.gate)))
let device_pair_v[412] = vecmax(abs(v(xinp.xsw.bottom) - v(xinp.xsw.pull)))
let device_pair_v[413] = vecmax(abs(v(xinp.xsw.bottom) - v(xinp.xsw.top)))
let device_pair_v[414] = vecmax(abs(v(xinp.xsw.bottom) - v(xinp.xsw.well)))
let device_pair_v[415] = vecmax(abs(v(xinp.xsw.cascode) - v(xinp.xsw.gate)))
let device_pair_v[416] = vecmax(abs(v(xinp.xsw.gate) - v(xinp.xsw.pull)))
let device_pair_v[417] = vecmax(abs(v(xinp.xsw.gate) - v(xinp.xsw.top)))
let device_pair_v[418] = vecmax(abs(v(xinp.xsw.gate) - v(xinp.xsw.well)))
let device_pair_v[419] = vecmax(abs(v(xinp.xsw.pull) - v(xinp.xsw.top)))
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
linearize
let vod = v(outp) - v(outn)
let vid = v(vinp) - v(vinn)
let vx = (v(inp) + v(inn)) / 2
let cm1 = (v(xdut.o1p) + v(xdut.o1n)) / 2 - v(xdut.vref1)
let out_p = v(outp)
let out_n = v(outn)
let supply = v(vdd)
let m5a_id = @m.xdut.xs1.x2.xm5a.msky130_fd_pr__nfet_01v8_lvt[id]
let m5a_margin = @m.xdut.xs1.x2.xm5a.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xs1.x2.xm5a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m6a_id = @m.xdut.xs1.x2.xm6a.msky130_fd_pr__nfet_01v8_lvt[id]
let m6a_margin = @m.xdut.xs1.x2.xm6a.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xs1.x2.xm6a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hold_start = vector(2)
let hold_end = vector(2)
let hold_start[0] = 150n
let hold_start[1] = 350n
let hold_end[0] = 194n
let hold_end[1] = 394n
let vicm_v = v(vicm)[0]
echo "vicm_v = $&vicm_v"
* begin sh measure
* written by `serac-miller netlist` from benches/sh_measure.sp; rerun it to rewrite these lines
*ng_script
* settling, slew, held error and error at fixed times of a flip-around s/h, two edges
* the first line lets a deck run this file with source as well as paste it into its .control block
* the deck must hold, after linearize, on an even time grid:
*   vod, vid      differential output and differential input source
*   vx, cm1       input cm, and stage-1 output cm less its reference
*   out_p, out_n, supply
*   m5a_id, m5a_margin, m6a_id, m6a_margin   drain current and vds - vdsat of the boosted output devices
*   hold_start, hold_end   two times each, the positive edge first
* the input source must still hold the sampled value at each hold start

let sh_dt = time[1] - time[0]
let sh_points = length(time)
let sh_first = floor((hold_start - time[0]) / sh_dt + 0.5)
let sh_last = floor((hold_end - time[0]) / sh_dt + 0.5)
let sh_settle = vector(2) * 0
let sh_slew = vector(2) * 0
let sh_slew_found = vector(2) * 0
let sh_sampled = vector(2) * 0
let sh_held = vector(2) * 0
let sh_reset = vector(2) * 0
let sh_cm1 = vector(2) * 0
let sh_vx = vector(2) * 0
let sh_ok = 1

if sh_last[1] >= sh_points
  echo "error: the second hold ends after the last point of the run"
  let sh_ok = 0
end
if sh_first[0] < 1
  echo "error: the first hold starts before the second point of the run"
  let sh_ok = 0
end

let edge = 0
while edge < 2
  if sh_ok = 0
    break
  end
  let first = sh_first[edge]
  let last = sh_last[edge]
  let start = vod[first]
  let sampled = vid[first]
  let held = vod[last]
  let sh_sampled[edge] = sampled
  let sh_held[edge] = held
  let sh_reset[edge] = start

  * settling: the last point outside the band around the held value
  let band = 0.0005 * abs(sampled)
  let k = last
  while k > first
    if abs(vod[k] - held) > band
      break
    end
    let k = k - 1
  end
  let sh_settle[edge] = time[k + 1] - time[first]

  * slew: 10 and 90 % of the way from the reset value to the sampled input
  let swing = sampled - start
  let sense = swing / abs(swing)
  let level = start + 0.1 * swing
  let k = first
  while k <= last
    if sense * (vod[k] - level) >= 0
      break
    end
    let k = k + 1
  end
  if k <= last
    if k > first
      let t10 = time[k - 1] + sh_dt * (level - vod[k - 1]) / (vod[k] - vod[k - 1])
    else
      let t10 = time[k]
    end
    let level = start + 0.9 * swing
    while k <= last
      if sense * (vod[k] - level) >= 0
        break
      end
      let k = k + 1
    end
    if k <= last
      let t90 = time[k - 1] + sh_dt * (level - vod[k - 1]) / (vod[k] - vod[k - 1])
      let sh_slew[edge] = 0.8 * abs(swing) / (t90 - t10) * 1e-6
      let sh_slew_found[edge] = 1
    end
  end

  * stage-1 cm, input cm and the output devices over this hold
  let window = (time ge time[first]) * (time le time[last])
  let sh_cm1[edge] = vecmax(abs(cm1) * window) * 1e3
  let sh_vx[edge] = vx[last]
  if edge = 0
    let m5a_peak_ua = vecmax(m5a_id * window) * 1e6
    let m5a_margin_mv = vecmin(m5a_margin * window + (1 - window) * 1e3) * 1e3
    let m5a_rest_ua = m5a_id[first] * 1e6
    let m13_vds_pos_v = out_n[last]
    let m14_vds_pos_v = out_p[last]
    let m15_vds_pos_v = supply[last] - out_n[last]
    let m16_vds_pos_v = supply[last] - out_p[last]
  else
    let m6a_peak_ua = vecmax(m6a_id * window) * 1e6
    let m6a_margin_mv = vecmin(m6a_margin * window + (1 - window) * 1e3) * 1e3
    let m6a_rest_ua = m6a_id[first] * 1e6
    let m13_vds_neg_v = out_n[last]
    let m14_vds_neg_v = out_p[last]
    let m15_vds_neg_v = supply[last] - out_n[last]
    let m16_vds_neg_v = supply[last] - out_p[last]
  end
  let edge = edge + 1
end

if sh_ok = 1
  if sh_sampled[0] <= 0
    echo "error: the first hold did not sample a positive input"
    let sh_ok = 0
  end
  if sh_sampled[1] >= 0
    echo "error: the second hold did not sample a negative input"
    let sh_ok = 0
  end
end

if sh_ok = 1
  let settle_ns = vecmax(sh_settle) * 1e9
  echo "settle_ns = $&settle_ns"
  let settle_pos_ns = sh_settle[0] * 1e9
  let settle_neg_ns = sh_settle[1] * 1e9
  echo "settle_pos_ns = $&settle_pos_ns"
  echo "settle_neg_ns = $&settle_neg_ns"

  * each edge prints its own slew_vus; an edge that never reaches 90 % prints failed, so the figure has no value
  let edge = 0
  while edge < 2
    if sh_slew_found[edge] = 1
      let slew_vus = sh_slew[edge]
      echo "slew_vus = $&slew_vus"
    else
      echo "slew_vus = failed"
    end
    let edge = edge + 1
  end

  * gain error from the two edges, which drops the offset
  let gain = (sh_held[0] - sh_held[1]) / (sh_sampled[0] - sh_sampled[1])
  let held_error_pct = abs(1 - gain) * 100
  echo "held_error_pct = $&held_error_pct"
  let vhold_pos_v = sh_held[0]
  let vhold_neg_v = sh_held[1]
  let reset_pos_mv = sh_reset[0] * 1e3
  let reset_neg_mv = sh_reset[1] * 1e3
  let cm1_excursion_pos_mv = sh_cm1[0]
  let cm1_excursion_neg_mv = sh_cm1[1]
  let vx_pos_v = sh_vx[0]
  let vx_neg_v = sh_vx[1]
  echo "vhold_pos_v = $&vhold_pos_v"
  echo "vhold_neg_v = $&vhold_neg_v"
  echo "reset_pos_mv = $&reset_pos_mv"
  echo "reset_neg_mv = $&reset_neg_mv"
  echo "vx_pos_v = $&vx_pos_v"
  echo "vx_neg_v = $&vx_neg_v"
  echo "cm1_excursion_pos_mv = $&cm1_excursion_pos_mv"
  echo "cm1_excursion_neg_mv = $&cm1_excursion_neg_mv"
  echo "m5a_rest_ua = $&m5a_rest_ua"
  echo "m5a_peak_ua = $&m5a_peak_ua"
  echo "m5a_margin_mv = $&m5a_margin_mv"
  echo "m6a_rest_ua = $&m6a_rest_ua"
  echo "m6a_peak_ua = $&m6a_peak_ua"
  echo "m6a_margin_mv = $&m6a_margin_mv"
  echo "m13_vds_pos_v = $&m13_vds_pos_v"
  echo "m14_vds_pos_v = $&m14_vds_pos_v"
  echo "m15_vds_pos_v = $&m15_vds_pos_v"
  echo "m16_vds_pos_v = $&m16_vds_pos_v"
  echo "m13_vds_neg_v = $&m13_vds_neg_v"
  echo "m14_vds_neg_v = $&m14_vds_neg_v"
  echo "m15_vds_neg_v = $&m15_vds_neg_v"
  echo "m16_vds_neg_v = $&m16_vds_neg_v"

  * two-edge error at fixed times into the holds, signed, so an overshoot reads negative
  * as in held_error_pct, the offset and the charge injection common to both edges cancel in the difference
  foreach delay_ns 5 10 15 20 30
    let delay = $delay_ns * 1e-9
    let sh_at = vector(2) * 0
    let inside = 1
    let edge = 0
    while edge < 2
      let at = hold_start[edge] + delay
      if at > hold_end[edge] + 1e-3 * sh_dt
        let inside = 0
      else
        let k = floor((at - time[0]) / sh_dt)
        if k > sh_points - 2
          let k = sh_points - 2
        end
        let sh_at[edge] = vod[k] + (vod[k + 1] - vod[k]) * (at - time[k]) / sh_dt
      end
      let edge = edge + 1
    end
    if inside = 1
      let error_pct = (1 - (sh_at[0] - sh_at[1]) / (sh_sampled[0] - sh_sampled[1])) * 100
      echo "error_{$delay_ns}ns_pct = $&error_pct"
    else
      echo "error: error_{$delay_ns}ns_pct is not printed, $delay_ns ns after a hold start lies past its end"
    end
  end
end
* end sh measure
* elapsed time since ngspice started, for the sign-off log; ngspice prints it under 'totalcputime', as no figure
rusage totalcputime
.endc
.end
