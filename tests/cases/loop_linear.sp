linear loop of three gm stages in place of the OTA, broken by the tian probe of the loop bench

vprobe loop_in loop_out dc 0 ac 0
iprobe 0 loop_out dc 0 ac 0

* return side of the break
rin loop_in 0 {rin}
cin loop_in 0 {cin}

* high-pass coupling, for a lead at 1 Hz
ehp hp_drive 0 loop_in 0 1
chp hp_drive hp {chp}
rhp hp 0 {rhp}

* stage 1, with a lag branch for a pole-zero pair
g1 0 n1 hp 0 {gm1}
r1 n1 0 {r1}
c1 n1 0 {c1}
rz1 n1 lag1 {rz1}
cz1 lag1 0 {cz1}

* stage 2, the same
g2 0 n2 n1 0 {gm2}
r2 n2 0 {r2}
c2 n2 0 {c2}
rz2 n2 lag2 {rz2}
cz2 lag2 0 {cz2}

* stage 3, inverting, drives the output side of the break
g3 loop_out 0 n2 0 {gm3}
rout loop_out 0 {rout}
cout loop_out 0 {cout}
