latch-gain bench: loop of the cross-coupled triode devices M3b/M4b, broken at the M3b gate

x1 inp inn vl vr vbp vdd ota3_pair
x2 vl vr g3b g4b o1p o1n vss ota3_mirror_open
x3 o1p o1n vcmfb1 vdd ota3_load1

vsup vdd 0 {vdd}
vgnd vss 0 0
vload vcmfb1 0 {vdd}

* tail bias: a replica of M0 as a diode, on its own supply so that vsup carries only the tail current
vbias bsup 0 {vdd}
* the sized tail current ibias and a replica of the sized M0, xbias
* begin replicas: written by `serac-miller netlist` from designs/ota3/sizing.json; rerun it to rewrite these lines
ibias vbp 0 80u
xbias vbp vbp bsup bsup sky130_fd_pr__pfet_01v8_lvt w=225 l=0.5 nf=50
* end replicas

* input at vicm, no differential input
vcm cm 0 0.3
einp inp cm 0 0 1
einn inn cm 0 0 1

* outputs held at the stage-1 output CM
vop o1p ocm 0
von o1n ocm 0
eocm ocm 0 cm 0 1

* M3b gate driven, M4b gate tied to vl
vg3 g3b 0 {vdd / 2} ac 1
vg4 g4b vl 0

.control
set noaskquit

* vicm as in the stage-1 bench, with the broken gate following vr
set vicm = 0.3
alter vcm dc = $vicm
op
repeat 12
  let newcm = $vicm - (v(x1.tail) - (2 * v(vdd) + v(vl)) / 3)
  set vicm = "$&newcm"
  alter vcm dc = $vicm
  alter vg3 dc = v(vr)
  op
end
echo "vicm = $vicm"

* loop break
* the op runs form a fixed-point iteration that settles only while the loop gain is below 1, so an unsettled gate is reported as an error and no gain is printed
set gate_passes = 0
repeat 40
  op
  let passes = $gate_passes + 1
  set gate_passes = "$&passes"
  let step = v(vr) - v(g3b)
  alter vg3 dc = v(vr)
  if abs(step) lt 1e-6
    break
  end
end
let step_uv = abs(v(vr) - v(g3b)) * 1e6
echo "gate_passes = $gate_passes"
echo "gate_step_uv = $&step_uv"

* the signal returned at vr has passed both sides through the tie at g4b, so latch_gain is the whole loop gain
if step_uv lt 1
  ac lin 1 1k 1k
  let returned = v(vr) / v(g3b)
  let latch_gain = real(returned)
  let latch_phase_deg = cph(returned) * 180 / pi
  let latch_left = real(v(vl) / v(g3b))
  let latch_right = real(v(vr) / v(vl))
  echo "latch_gain = $&latch_gain"
  echo "latch_phase_deg = $&latch_phase_deg"
  echo "latch_left = $&latch_left"
  echo "latch_right = $&latch_right"
else
  echo "error: the broken gate still moved $&step_uv uV after $gate_passes op runs"
end
* end of loop break

* operating point of the AC run
op
let itail = -i(vsup) * 1e6
let vl_q = v(vl)
let vr_q = v(vr)
let vgs_m3b = @m.x2.xm3b.msky130_fd_pr__nfet_01v8_lvt[vgs]
let vds_m3b = @m.x2.xm3b.msky130_fd_pr__nfet_01v8_lvt[vds]
let gm_m3b = @m.x2.xm3b.msky130_fd_pr__nfet_01v8_lvt[gm] * 1e6
let gds_m3b = @m.x2.xm3b.msky130_fd_pr__nfet_01v8_lvt[gds] * 1e6
let gm_m3a = @m.x2.xm3a.msky130_fd_pr__nfet_01v8_lvt[gm] * 1e6
let gds_m3a = @m.x2.xm3a.msky130_fd_pr__nfet_01v8_lvt[gds] * 1e6
let gmb_m3a = @m.x2.xm3a.msky130_fd_pr__nfet_01v8_lvt[gmbs] * 1e6
echo "itail_ua = $&itail"
echo "vl = $&vl_q"
echo "vr = $&vr_q"
echo "vgs_m3b = $&vgs_m3b"
echo "vds_m3b = $&vds_m3b"
echo "gm_m3b = $&gm_m3b"
echo "gds_m3b = $&gds_m3b"
echo "gm_m3a = $&gm_m3a"
echo "gds_m3a = $&gds_m3a"
echo "gmb_m3a = $&gmb_m3a"
.endc
.end
