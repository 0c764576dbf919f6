linear settling of the nmc model in the flip-around s/h, a half circuit for each side, unit step on the held target
.param gm1_a=0.0006524 gm2_a=0.0012612 gm3_a=0.0069419
.param r1_a=172418 r2_a=11508 r3_a=3778.9
.param c1_a=4.9525e-12 c2_a=1.724e-13 cm1_a=7.2096e-12 cm2_a=1.33644e-12 cl_a=2.5622e-12
.param mirror_a=63160000
.param gm1_b=0.0006524 gm2_b=0.0012612 gm3_b=0.001735475
.param r1_b=172418 r2_b=11508 r3_b=944.725
.param c1_b=4.9525e-12 c2_b=1.724e-13 cm1_b=7.2096e-12 cm2_b=1.33644e-12 cl_b=2.5622e-12
.param mirror_b=63160000
.param beta=0.887

.subckt nmc_half in out gm1=1 gm2=1 gm3=1 r1=1 r2=1 r3=1 c1=1 c2=1 cm1=1 cm2=1 cl=1 mirror=1
rmirror in nm 1
cmirror nm 0 {1 / (6.283185307179586 * mirror)}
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
.ends

vtarget target 0 dc 0 pwl(0 0 1p 1)

* feedback from the mean of the sides, which is the mean of their gains
ein in 0 out target {beta}
bout out 0 v = (v(out_a) + v(out_b)) / 2

xa in out_a nmc_half gm1={gm1_a} gm2={gm2_a} gm3={gm3_a} r1={r1_a} r2={r2_a} r3={r3_a}
+ c1={c1_a} c2={c2_a} cm1={cm1_a} cm2={cm2_a} cl={cl_a} mirror={mirror_a}
xb in out_b nmc_half gm1={gm1_b} gm2={gm2_b} gm3={gm3_b} r1={r1_b} r2={r2_b} r3={r3_b}
+ c1={c1_b} c2={c2_b} cm1={cm1_b} cm2={cm2_b} cl={cl_b} mirror={mirror_b}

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
