stage-1 bench: class AB input stage with the loads off, outputs held at the stage-1 output CM

xdut inp inn o1p o1n vl vr vbp vcmfb1 vdd vss ota3_stage1

vsup vdd 0 {vdd}
vgnd vss 0 0
vload vcmfb1 0 {vdd}

* tail bias: a replica of M0 as a diode, on its own supply so that vsup carries only the tail current
vbias bsup 0 {vdd}

* input: common mode vcm, differential vid
vcm cm 0 0.3
vid diff 0 0 ac 1
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5

* outputs held at the stage-1 output CM, which the second stage's pfet pair shares with the input
vop o1p ocm 0
von o1n ocm 0
eocm ocm 0 cm 0 1

* triode replicas of M3b to M6b, copying gate and drain voltages without loading them
eg3 g3 0 vr 0 1
ed3 d3 0 xdut.x2.x3 0 1
eg4 g4 0 vl 0 1
ed4 d4 0 xdut.x2.x4 0 1
eg5 g5 0 vl 0 1
ed5 d5 0 xdut.x2.x5 0 1
eg6 g6 0 vr 0 1
ed6 d6 0 xdut.x2.x6 0 1

* replica of the input device M1 on copies of its four terminal voltages, for its gm at rest
* the extracted netlist renumbers the devices inside xdut, so the gm is read from this replica
eg1 g1 0 inp 0 1
ed1 d1 0 vl 0 1
es1 s1 0 xdut.x1.tail 0 1
eb1 b1 0 vdd 0 1

* the sized tail current ibias, and replicas of the sized devices: xbias (M0), xr3b to xr6b (M3b to M6b) and xr1 (M1)
* begin replicas: written by `serac-miller netlist` from designs/ota3/sizing.json; rerun it to rewrite these lines
ibias vbp 0 80u
xbias vbp vbp bsup bsup sky130_fd_pr__pfet_01v8_lvt w=225 l=0.5 nf=50
xr3b d3 g3 0 0 sky130_fd_pr__nfet_01v8_lvt w=54 l=0.5 nf=12
xr4b d4 g4 0 0 sky130_fd_pr__nfet_01v8_lvt w=54 l=0.5 nf=12
xr5b d5 g5 0 0 sky130_fd_pr__nfet_01v8_lvt w=54 l=0.5 nf=12
xr6b d6 g6 0 0 sky130_fd_pr__nfet_01v8_lvt w=54 l=0.5 nf=12
xr1 d1 g1 s1 b1 sky130_fd_pr__pfet_01v8_lvt w=126 l=0.35 nf=28
* end replicas

.control
set noaskquit

* vicm: split the headroom between M0 and the pair, tail node at (2 vdd + V_L) / 3
* each analysis opens a new plot, so values that cross analyses are kept in variables
set vicm = 0.3
alter vcm dc = $vicm
op
repeat 12
  let newcm = $vicm - (v(xdut.x1.tail) - (2 * v(vdd) + v(vl)) / 3)
  set vicm = "$&newcm"
  alter vcm dc = $vicm
  op
end
let tail_error = v(xdut.x1.tail) - (2 * v(vdd) + v(vl)) / 3
echo "vicm = $vicm"
echo "tail_node_error = $&tail_error"

* quiescent point
let itail = -i(vsup) * 1e6
let iop = -i(vop) * 1e6
let ion = -i(von) * 1e6
let vl_q = v(vl)
let vr_q = v(vr)
echo "itail_ua = $&itail"
echo "io1p_ua = $&iop"
echo "io1n_ua = $&ion"
echo "vl = $&vl_q"
echo "vr = $&vr_q"
let gm_pair = @m.xr1.msky130_fd_pr__pfet_01v8_lvt[gm] * 1e6
set gm_pair_us = "$&gm_pair"
echo "gm_pair_us = $gm_pair_us"

* triode state at rest: vdsat - vds, positive in triode
let t3 = @m.xr3b.msky130_fd_pr__nfet_01v8_lvt[vdsat] - v(xdut.x2.x3)
let t4 = @m.xr4b.msky130_fd_pr__nfet_01v8_lvt[vdsat] - v(xdut.x2.x4)
let t5 = @m.xr5b.msky130_fd_pr__nfet_01v8_lvt[vdsat] - v(xdut.x2.x5)
let t6 = @m.xr6b.msky130_fd_pr__nfet_01v8_lvt[vdsat] - v(xdut.x2.x6)
let x3 = v(xdut.x2.x3)
let x4 = v(xdut.x2.x4)
let x5 = v(xdut.x2.x5)
let x6 = v(xdut.x2.x6)
let tail = v(xdut.x1.tail)
echo "vx3 = $&x3"
echo "vx4 = $&x4"
echo "vx5 = $&x5"
echo "vx6 = $&x6"
echo "vtail = $&tail"
echo "triode_m3b = $&t3"
echo "triode_m4b = $&t4"
echo "triode_m5b = $&t5"
echo "triode_m6b = $&t6"

* sweep down, then up, so that a latch shows as hysteresis; point 30 of 61 is vid = 0
dc vid 0.3 -0.3 -0.01
let down_p = -i(vop)[30] * 1e6
let down_n = -i(von)[30] * 1e6
set down_p = "$&down_p"
set down_n = "$&down_n"

dc vid -0.3 0.3 0.01
let io1p = -i(vop) * 1e6
let io1n = -i(von) * 1e6
let itail = -i(vsup) * 1e6
let vid = v(diff)
echo "sweep: vid io1p_ua io1n_ua itail_ua vl vr"
let k = 0
while k < length(vid)
  let a = vid[k]
  let b = io1p[k]
  let c = io1n[k]
  let d = itail[k]
  let e = v(vl)[k]
  let f = v(vr)[k]
  echo "sweep: $&a $&b $&c $&d $&e $&f"
  let k = k + 3
end

let half = itail[30] / 2
let boost_p = io1p[0] / io1p[30]
let boost_n = io1n[60] / io1n[30]
let ratio_p = io1p[30] / half
let ratio_n = io1n[30] / half
let ratio_p_down = $down_p / half
let ratio_n_down = $down_n / half
echo "boost = $&boost_p"
echo "boost = $&boost_n"
echo "ratio = $&ratio_p"
echo "ratio = $&ratio_n"
echo "ratio = $&ratio_p_down"
echo "ratio = $&ratio_n_down"
* balance point: the vid at which both sides carry equal current, which a closed loop would hold
dc vid -0.02 0.02 0.0005
let unbalance = i(von) - i(vop)
let io1p = -i(vop) * 1e6
let itail = -i(vsup) * 1e6
meas dc offset_v find v(diff) when unbalance=0
meas dc io1p_balanced find io1p when unbalance=0
meas dc itail_balanced find itail when unbalance=0
let offset_mv = offset_v * 1000
let ratio_balanced = io1p_balanced / (itail_balanced / 2)
echo "offset_mv = $&offset_mv"
echo "ratio_balanced = $&ratio_balanced"

* stage bandwidth
* the measure fails, and so voids the run, when gm stays within 3 dB of its 1 kHz value up to 10 GHz
ac dec 50 1k 10g
let gm_stage = (i(vop) - i(von)) / v(diff)
let gm_db = db(gm_stage)
let gm_us = real(gm_stage[0]) * 1e6
let gm_target = gm_db[0] - 3
meas ac bw_hz when gm_db=$&gm_target fall=1
let bw_mhz = bw_hz / 1e6
echo "gm_us = $&gm_us"
echo "bw_mhz = $&bw_mhz"
* end of stage bandwidth
let mirror_gain = gm_us / $gm_pair_us
echo "mirror_gain = $&mirror_gain"
* elapsed time since ngspice started, for the sign-off log; ngspice prints it under 'totalcputime', as no figure
rusage totalcputime
.endc
.end
