linear settling of the nmc model in the flip-around s/h, one half circuit, unit step on the held target
.param gm1=0.0006524 gm2=0.0012612 gm3=0.0069419
.param r1=172418 r2=11508 r3=3778.9
.param c1=4.9525e-12 c2=1.724e-13 cm1=7.2096e-12 cm2=1.33644e-12 cl=2.5622e-12
.param mirror=63160000
.param beta=0.887

vtarget target 0 dc 0 pwl(0 0 1p 1)

* feedback: a is negative at dc, so the input takes beta (vout - vtarget)
ein in 0 out target {beta}

* mirror pole
rmirror in nm 1
cmirror nm 0 {1 / (6.283185307179586 * mirror)}

* three stages of fig. 3
g1 0 n1 nm 0 {gm1}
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
tran 1p 40n 0 1p
meas tran out_5ns find v(out) at=5n
meas tran out_10ns find v(out) at=10n
meas tran out_15ns find v(out) at=15n
meas tran out_20ns find v(out) at=20n
meas tran out_30ns find v(out) at=30n
meas tran out_40ns find v(out) at=40n
let error_5ns = 1 - out_5ns / 1
let error_10ns = 1 - out_10ns / 1
let error_15ns = 1 - out_15ns / 1
let error_20ns = 1 - out_20ns / 1
let error_30ns = 1 - out_30ns / 1
echo "error_5ns = $&error_5ns"
echo "error_10ns = $&error_10ns"
echo "error_15ns = $&error_15ns"
echo "error_20ns = $&error_20ns"
echo "error_30ns = $&error_30ns"
echo "final_value = $&out_40ns"
.endc
.end
