"""Operating point of ota3_bias at every corner against the sizing tool's targets.

usage: python study/bias/run_bias.py all|CORNER[,CORNER...] from the project root, with the gm/ID tables built
"""
import os
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
from targets import ROOT, targets
from serac_miller import ngspice

CELL = HERE / "ota3_bias.spice"
PROBES = {"i_vbp": "xb.xb0", "i_vbp2": "xb.xb2", "i_vbp3": "xb.xb3", "i_vbn": "xb.xmn", "i_ref": "xb.xmr", "i_half": "xb.xr0",
          "i_vc1": "xb.xc7", "i_o2": "xb.xq13", "i_m9": "xb.xq9", "i_start": "xb.xs1"}

BENCH = """bias cell operating point against ideal replicas
xb vbp vbp2 vbp3 vicm vref1 vc1 vbn vdd vss ota3_bias
vsup vdd 0 {vdd}
vgnd vss 0 0
vref rsup 0 {vdd}
* ideal references: full-size diode replicas at the tool's currents
i0 r0 0 TAIL
xr0 r0 r0 rsup rsup sky130_fd_pr__pfet_01v8_lvt w=225 l=0.5 nf=50
i2 r2 0 ST2
xr2 r2 r2 rsup rsup sky130_fd_pr__pfet_01v8_lvt w=891 l=0.5 nf=198
i3 r3 0 ST3
xr3 r3 r3 rsup rsup sky130_fd_pr__pfet_01v8_lvt w=612 l=0.75 nf=136
i7 r7 0 OUT1
xr7 r7 r7 rsup rsup sky130_fd_pr__pfet_01v8_lvt w=126 l=2 nf=28
in rsup r0n NREF
xrn r0n r0n 0 0 sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.5 nf=1
.control
set noaskquit
op
let idd = -i(vsup) * 1e6
echo "idd_ua = $&idd"
PROBES
let v1 = v(vbp)
let v2 = v(vbp2)
let v3 = v(vbp3)
let v4 = v(vicm)
let v5 = v(vref1)
let v6 = v(vc1)
let v7 = v(vbn)
let w1 = v(r0)
let w2 = v(r2)
let w3 = v(r3)
let w6 = v(r7)
let w7 = v(r0n)
let t1 = v(xb.t1)
let d1 = v(xb.d1)
let n2 = v(xb.n2)
let d2 = v(xb.d2)
let vl1 = v(xb.vl1)
let o2 = v(xb.o2)
let su = v(xb.su)
let x9 = v(xb.x9)
let a1x = v(xb.a1x)
let a1y = v(xb.a1y)
let a2x = v(xb.a2x)
let a2y = v(xb.a2y)
echo "vbp = $&v1"
echo "vbp2 = $&v2"
echo "vbp3 = $&v3"
echo "vicm = $&v4"
echo "vref1 = $&v5"
echo "vc1 = $&v6"
echo "vbn = $&v7"
echo "vbp_ideal = $&w1"
echo "vbp2_ideal = $&w2"
echo "vbp3_ideal = $&w3"
echo "vc1_ideal = $&w6"
echo "vbn_ideal = $&w7"
echo "t1 = $&t1"
echo "d1 = $&d1"
echo "n2 = $&n2"
echo "d2 = $&d2"
echo "vl1 = $&vl1"
echo "o2 = $&o2"
echo "su = $&su"
echo "x9 = $&x9"
echo "a1x = $&a1x"
echo "a1y = $&a1y"
echo "a2x = $&a2x"
echo "a2y = $&a2y"
.endc
"""


def probe_lines():
    lines = []
    for name, path in PROBES.items():
        kind = "pfet" if path.split(".")[-1] in ("xb0", "xb2", "xb3", "xr0", "xc7", "xs1", "xq9") else "nfet"
        lines.append(f"let {name} = abs(@m.{path}.msky130_fd_pr__{kind}_01v8_lvt[id]) * 1e6")
        lines.append(f'echo "{name} = ${name}"'.replace(f"${name}", f"$&{name}"))
    return "\n".join(lines)


def deck(row):
    s = row["scale"]
    return (BENCH.replace("PROBES", probe_lines()).replace("TAIL", f"{80e-6 * s:.6g}").replace("ST2", f"{row['stage2_ua'] * 1e-6:.6g}")
            .replace("ST3", f"{row['stage3_ua'] * 1e-6:.6g}").replace("OUT1", f"{row['output1_ua'] * 1e-6:.6g}").replace("NREF", f"{10e-6 * s:.6g}"))


def main():
    rows = targets()
    names = list(rows) if len(sys.argv) < 2 or sys.argv[1] == "all" else sys.argv[1].split(",")
    jobs = [ngspice.bench_job(deck(rows[name]), rows[name]["corner"], [CELL], ("idd_ua", "vicm"), "bias_op.sp") for name in names]
    start = time.time()
    results = ngspice.run_all(jobs, ROOT / "build" / "study" / "bias_op", workers=int(os.environ.get("SERAC_WORKERS", "2")))
    elapsed = time.time() - start
    print(f"{'corner':13s} {'scale':>5s} {'idd':>6s} {'ivbp/t':>6s} {'ivbp2/t':>7s} {'ivbp3/t':>7s} {'ivbn/t':>6s} {'dvbp':>6s} {'dvbp2':>6s} {'dvbp3':>6s} {'dvbn':>6s} "
          f"{'vicm':>6s} {'tool':>6s} {'d_mV':>6s} {'vref1':>6s} {'vo1':>6s} {'d_mV':>6s} {'vc1':>6s} {'ideal':>6s} {'istart':>6s}")
    for name, result in zip(names, results):
        g = {key: value[0] for key, value in result.figures.items()}
        row = rows[name]
        s = row["scale"]
        print(f"{name:13s} {s:5.3f} {g['idd_ua']:6.1f} {g['i_vbp'] / (80 * s * 7 / 50):6.3f} {g['i_vbp2'] / (row['stage2_ua'] * 9 / 198):7.3f} "
              f"{g['i_vbp3'] / (row['stage3_ua'] * 2 / 136):7.3f} {g['i_vbn'] / (10 * s):6.3f} "
              f"{1e3 * (g['vbp'] - g['vbp_ideal']):6.1f} {1e3 * (g['vbp2'] - g['vbp2_ideal']):6.1f} {1e3 * (g['vbp3'] - g['vbp3_ideal']):6.1f} {1e3 * (g['vbn'] - g['vbn_ideal']):6.1f} "
              f"{g['vicm']:6.3f} {row['vicm']:6.3f} {1e3 * (g['vicm'] - row['vicm']):6.1f} {g['vref1']:6.3f} {row['vo1']:6.3f} {1e3 * (g['vref1'] - row['vo1']):6.1f} "
              f"{g['vc1']:6.3f} {g['vc1_ideal']:6.3f} {g['i_start']:6.3f}")
    print(f"{len(names)} runs in {elapsed:.1f} s")
    if os.environ.get("VERBOSE"):
        for name, result in zip(names, results):
            print(name, {key: round(value[0], 4) for key, value in result.figures.items()})


if __name__ == "__main__":
    main()
