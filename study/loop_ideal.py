"""Open-loop AC of stages 1 to 3 with ideal bias and ideal CM servos, against the sizing tool, at the corners named.

usage: python study/loop_ideal.py all|CORNER[,CORNER...] from the project root, with the gm/ID tables built
"""
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from serac_miller import gmid, ngspice, plan, stages, support_sizing, targets
spec = targets.read_spec(ROOT / "designs/ota3/spec.toml")
limits = targets.read_limits(ROOT / "signoff/ota3.limits.toml", ROOT / "signoff/ota3.toml")
t = stages.Interpolated(gmid.Tables(ROOT / "build/tables"))
SRC = Path(os.environ.get("SRC", ROOT))
rec = json.load(open(SRC / "designs/ota3/sizing.json"))
devs = {n: stages.Device(d["kind"], d["l"], d["w"] / d["fingers"], d["fingers"]) for n, d in rec["devices"].items()}
scale = support_sizing.bias_scale(t, spec, limits.corners)
cells = [SRC / "cells" / f"{c}.spice" for c in ("ota3_pair", "ota3_mirror", "ota3_load1", "ota3_stage1", "ota3_stage2", "ota3_stage3", "ota3_comp")]
bench = """open-loop study of stages 1 to 3: ideal bias and cm servos
xs1 inp inn o1p o1n vl vr vbp vcmfb1 vdd vss ota3_stage1
xs2 o1p o1n o2p o2n vbp2 vcmfb2 vdd vss ota3_stage2
xs3 o2p o2n outp outn vbp3 vdd vss ota3_stage3
xc o1p o1n o2p o2n outp outn ota3_comp
cl1 outp 0 2p
cl2 outn 0 2p
vsup vdd 0 {vdd}
vgnd vss 0 0
vbs bsup 0 {vdd}
ib0 vbp 0 TAIL
xb0 vbp vbp bsup bsup sky130_fd_pr__pfet_01v8_lvt w=225 l=0.5 nf=50
ib2 vbp2 0 ST2
xb2 vbp2 vbp2 bsup bsup sky130_fd_pr__pfet_01v8_lvt w=891 l=0.5 nf=198
ib3 vbp3 0 ST3
xb3 vbp3 vbp3 bsup bsup sky130_fd_pr__pfet_01v8_lvt w=612 l=0.75 nf=136
bcm1 c1 0 v = 1e3 * ((v(o1p) + v(o1n)) / 2 - VREF1)
r1 c1 vcmfb1 1g
c1f vcmfb1 0 1
bcm2 c2 0 v = 1e3 * (VOCM - (v(outp) + v(outn)) / 2)
r2 c2 vcmfb2 1g
c2f vcmfb2 0 1
* feedback legs shifted to vicm, open above dc
efp fbp 0 outp 0 1
vsp fbp fbp2 SHIFT
lfp fbp2 inn 1g
efn fbn 0 outn 0 1
vsn fbn fbn2 SHIFT
lfn fbn2 inp 1g
vac ac 0 0 ac 1
eacp acp 0 ac 0 -0.5
eacn acn 0 ac 0 0.5
cap acp inp 1g
can acn inn 1g
.control
set noaskquit
op
let idd = -i(vsup) * 1e3
let o1cm = (v(o1p) + v(o1n)) / 2
let ocm = (v(outp) + v(outn)) / 2
echo "idd_ma = $&idd"
echo "o1cm = $&o1cm"
echo "ocm = $&ocm"
let vcm1 = v(vcmfb1)
let vcm2 = v(vcmfb2)
echo "vcmfb1 = $&vcm1"
echo "vcmfb2 = $&vcm2"
let offs = (v(outp) - v(outn)) * 1e3
echo "offset_mv = $&offs"
ac dec 40 1 10g
let a = v(outp, outn) / (v(inp) - v(inn))
let mag = abs(a)
let ph = cph(a) * 180 / pi
let gdb = 20 * log10(mag[0])
echo "gain_db = $&gdb"
let ph0 = ph[0]
echo "phase0 = $&ph0"
meas ac fu when mag=1 fall=1
let ugf = fu / 1e6
echo "ugf_mhz = $&ugf"
let k = 0
let n = length(mag)
while k < n - 1
  if mag[k] >= 1
    if mag[k+1] < 1
      let pm = 180 + ph[k] + (ph[k+1] - ph[k]) * (mag[k] - 1) / (mag[k] - mag[k+1])
      echo "pm_deg = $&pm"
      break
    end
  end
  let k = k + 1
end
.endc
"""
jobs = []
names = sys.argv[1].split(",") if len(sys.argv) > 1 and sys.argv[1] != "all" else [c.name for c in limits.corners]
corners = {c.name: c for c in limits.corners}
pred = {}
for name in names:
    c = corners[name]
    currents = {"tail": spec.tail, "stage2": rec["bias"]["stage2_tail_ua"] * 1e-6, "stage3": rec["bias"]["stage3_ua"] * 1e-6}
    op = plan.evaluate(t, c, devs, currents, rec["plan"]["cm1_pf"] * 1e-12, rec["plan"]["cm2_pf"] * 1e-12, spec, scale[name])
    f = op.figures
    pred[name] = f
    s = scale[name]
    text = (bench.replace("TAIL", f"{80e-6*s:.6g}").replace("ST2", f"{currents['stage2']*s:.6g}").replace("ST3", f"{600e-6*s:.6g}")
            .replace("VREF1", f"{f['vo1']:.5f}").replace("VOCM", f"{c.vdd/2:.5f}").replace("SHIFT", f"{c.vdd/2 - f['vicm']:.5f}"))
    jobs.append(ngspice.bench_job(text, c, cells, ("gain_db", "idd_ma"), "loop.sp"))
res = ngspice.run_all(jobs, ROOT / "build" / "study" / "loop_ideal", workers=int(os.environ.get("SERAC_WORKERS", "2")))
for name, r in zip(names, res):
    g = {k: v[0] for k, v in r.figures.items()}
    f = pred[name]
    print(f"{name:13s} gain {g.get('gain_db',0):5.1f} ({f['gain_db']:.1f}) ugf {g.get('ugf_mhz',0):5.1f} ({f['ugf']/1e6:.1f}) pm {g.get('pm_deg',float('nan')):6.1f} ({f['pm']:.1f}) ph0 {g.get('phase0',0):6.1f} idd {g['idd_ma']:.2f} o1cm {g['o1cm']:.3f} ({f['vo1']:.3f}) ocm {g['ocm']:.3f} vcm1 {g['vcmfb1']:.3f} vcm2 {g['vcmfb2']:.3f} off {g['offset_mv']:.2f}")
