sh measure deck: the s/h figures taken from waveforms given as functions of time, on the sh bench's clock

* each edge rises from its reset value s, held since the hold before, to its end value a, as a ramp of slope sr (kind 0) or an exponential
* of time constant tau (kind 1), and steps by bump at tb after its hold start; the holds start at 150 ns and
* 350 ns, the positive edge first
.param sp=1 sn=-1
.param s1=0 a1=1 kind1=1 sr1=100e6 tau1=4n bump1=0 tb1=30n
.param s2=0 a2=-1 kind2=1 sr2=100e6 tau2=4n bump2=0 tb2=30n
.param offset=0 late=0
.param d1=0.2 d2=0.25 dout=0.4 p1=200u p2=300u q1=0.1 q2=0.12

.func hump(t, centre) {min(1, max(0, 2 - abs(t - centre) / 2.5n))}

be1 e1 0 v = (kind1 > 0.5 ? s1 + (a1 - s1) * (1 - exp(-(time - 150n) / tau1)) : s1 + (a1 - s1) * min(1, sr1 * (time - 150n) / abs(a1 - s1))) + (time - 150n >= tb1 ? bump1 : 0)
be2 e2 0 v = (kind2 > 0.5 ? s2 + (a2 - s2) * (1 - exp(-(time - 350n) / tau2)) : s2 + (a2 - s2) * min(1, sr2 * (time - 350n) / abs(a2 - s2))) + (time - 350n >= tb2 ? bump2 : 0)
bod od 0 v = offset + (time < 150n ? s1 : time < 200n ? v(e1) : time < 350n ? s2 : time < 400n ? v(e2) : 0)
bid id 0 v = time < 250n + late ? sp : sn
bx vx 0 v = time < 250n ? 0.51 : 0.52
bcm cm 0 v = -d1 * hump(time, 165n) - d2 * hump(time, 365n) - dout * hump(time, 120n)
bi5 i5 0 v = 20u + p1 * hump(time, 170n) + 1m * hump(time, 300n)
bm5 m5 0 v = 0.3 - q1 * hump(time, 170n) - 0.5 * hump(time, 300n)
bi6 i6 0 v = 25u + p2 * hump(time, 370n) + 1m * hump(time, 100n)
bm6 m6 0 v = 0.3 - q2 * hump(time, 370n) - 0.5 * hump(time, 100n)
bp op 0 v = 0.6 + v(od) / 2
bn on 0 v = 0.6 - v(od) / 2
vsupply sup 0 1.2

* breakpoints at the hold starts and at the late steps, as the bench's clock edges give
vmark1 mark1 0 pulse(0 1 150n 1p 1p {tb1} 1u)
vmark2 mark2 0 pulse(0 1 350n 1p 1p {tb2} 1u)

.control
set noaskquit
tran 0.1n 396n
linearize
let vod = v(od)
let vid = v(id)
let vx = v(vx)
let cm1 = v(cm)
let out_p = v(op)
let out_n = v(on)
let supply = v(sup)
let m5a_id = v(i5)
let m5a_margin = v(m5)
let m6a_id = v(i6)
let m6a_margin = v(m6)
let hold_start = vector(2)
let hold_end = vector(2)
let hold_start[0] = 150n
let hold_start[1] = 350n
let hold_end[0] = 194n
let hold_end[1] = 394n
