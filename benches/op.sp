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
* only the last clock period is kept, on an even grid
tran 0.1n 1u 0.9u
linearize
let cm1 = (v(xdut.o1p) + v(xdut.o1n)) / 2 - v(xdut.vref1)
let cm2 = (v(outp) + v(outn)) / 2 - v(vocm)
let cm1_error_mv = vecmax(abs(cm1)) * 1e3
let cm2_error_mv = vecmax(abs(cm2)) * 1e3
echo "cm1_error_mv = $&cm1_error_mv"
echo "cm2_error_mv = $&cm2_error_mv"
* a block whose cm loops have not settled draws no meaningful supply current, so none is printed
let idd = -mean(i(vsup)) * 1e3
if cm1_error_mv < 100
  if cm2_error_mv < 100
    let idd_ma = idd
    echo "idd_ma = $&idd_ma"
  end
end
.endc
.end
