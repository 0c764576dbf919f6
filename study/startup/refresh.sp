refresh check: ota3 with its stage-1 outputs held at vref1 and its outputs at vocm, each control node started 30 mV off

xdut inp inn outp outn vdd vss vocm vicm phi1 phi1b phi2 phi2b cmfb1 cmfb2 ota3
cl1 outp 0 2p
cl2 outn 0 2p

vsup vdd 0 {vdd}
vgnd vss 0 0
vcm vocm 0 {vdd / 2}

* the start-up bench's clocks at a fixed vdd
vphi1 phi1 0 pulse(0 {vdd} 0 1n 1n 43n 100n)
vphi1b phi1b 0 pulse({vdd} 0 0 1n 1n 43n 100n)
vphi2 phi2 0 pulse(0 {vdd} 50n 1n 1n 43n 100n)
vphi2b phi2b 0 pulse({vdd} 0 50n 1n 1n 43n 100n)

* held nodes, so that the loops cannot answer and each control node moves only by the refresh
eo1p xdut.o1p 0 xdut.vref1 0 1
eo1n xdut.o1n 0 xdut.vref1 0 1
eoutp outp 0 vocm 0 1
eoutn outn 0 vocm 0 1
eshiftp inp 0 vicm 0 1
eshiftn inn 0 vicm 0 1

* control nodes 30 mV above their references at t = 0, then free; the gates' on-resistance stays near its value
* at the settled node, where the derivation takes it
bstart1 0 cmfb1 i = time > 0 ? 0 : 1e-3 * (v(xdut.vc1) + 0.03 - v(cmfb1))
bstart2 0 cmfb2 i = time > 0 ? 0 : 1e-3 * (v(xdut.vc2) + 0.03 - v(cmfb2))

.control
set noaskquit
tran 1n 8u
write refresh.raw v(cmfb1) v(cmfb2)
echo "written = 1"
.endc
.end
