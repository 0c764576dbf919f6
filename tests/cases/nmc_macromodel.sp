nmc small-signal model of Fig. 3 at unity feedback, first plan's point with unequal stages
.param gm1=0.6m gm2=1.675m gm3=6.7m
.param r1=52.7046k r2=10.6166k r3=1.49254k
.param c1=40f c2=80f cm1=0.8p cm2=1.742222p cl=2p

vin in 0 dc 0 ac 1
g1 0 n1 in 0 {gm1}
r1 n1 0 {r1}
c1 n1 0 {c1}
cm1 n1 out {cm1}
g2 0 n2 n1 0 {gm2}
r2 n2 0 {r2}
c2 n2 0 {c2}
cm2 n2 out {cm2}
g3 out 0 n2 0 {gm3}
r3 out 0 {r3}
cl out 0 {cl}

.control
ac dec 2000 1 100g
let loop = -v(out)/v(in)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
meas ac ugf when loop_db=0 fall=1
meas ac phase_at_ugf find loop_deg at=ugf
let gain_db = loop_db[0]
let phase_start = loop_deg[0]
let pm_deg = 180 + phase_at_ugf
echo "gain_db = $&gain_db"
echo "phase_start_deg = $&phase_start"
echo "ugf_hz = $&ugf"
echo "pm_deg = $&pm_deg"

pz in 0 out 0 vol pol
foreach index 1 2 3
  let re = real(pole($index))
  let im = imag(pole($index))
  echo "pole_re = $&re"
  echo "pole_im = $&im"
end
.endc
.end
