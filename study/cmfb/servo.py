"""Control voltages vc1 and vc2 that put both CMs on target, from an op with ideal servos on cmfb1 and on the inverting stage's input.

usage: python study/cmfb/servo.py all|CORNER[,CORNER...]; merges into build/study/cmfb/controls.json
"""
import sys

from common import *

BENCH = """cmfb control voltages from ideal servos
""" + CORE + FEEDBACK + CMFB1 + CMFB2 + clocks(held=True) + """
vc1 vc1 0 0.6
vc2 vc2 0 0.4
bcm1 c1 0 v = 1e5 * ((v(o1p) + v(o1n)) / 2 - {vo1})
r1 c1 cmfb1 1g
bcm2 c2 0 v = 1e5 * ((v(outp) + v(outn)) / 2 - {vocm})
r2 c2 cmfb2 1g
.control
set noaskquit
op
let vc1 = v(cmfb1)
let vc2 = v(cmfb2)
let vgn = v(vgn)
let icmfb_ua = -i(vcsup) * 1e6
let o1cm_error_mv = ((v(o1p) + v(o1n)) / 2 - {vo1}) * 1e3
let cm_error_mv = ((v(outp) + v(outn)) / 2 - {vocm}) * 1e3
let idd_ma = -i(vsup) * 1e3
let o1p = v(o1p)
let o1n = v(o1n)
let o2p = v(o2p)
let o2n = v(o2n)
let outp = v(outp)
let outn = v(outn)
echo "o1p = $&o1p"
echo "o1n = $&o1n"
echo "o2p = $&o2p"
echo "o2n = $&o2n"
echo "outp = $&outp"
echo "outn = $&outn"
echo "vc1 = $&vc1"
echo "vc2 = $&vc2"
echo "vgn = $&vgn"
echo "icmfb_ua = $&icmfb_ua"
echo "idd_ma = $&idd_ma"
echo "o1cm_error_mv = $&o1cm_error_mv"
echo "cm_error_mv = $&cm_error_mv"
.endc
"""

FIGURES = ("vc1", "vc2", "vgn", "icmfb_ua", "idd_ma", "o1cm_error_mv", "cm_error_mv")


def main():
    names = names_from(sys.argv[1] if len(sys.argv) > 1 else None, ["tt"])
    pred = predictions(names)
    jobs = [ngspice.bench_job(fill(BENCH, {**pred[n], "stepp": "0", "stepn": "0"}), corners[n], CELLS + CMFB, FIGURES, "servo.sp") for n in names]
    results = ngspice.run_all(jobs, RUNS / "servo", workers=2)
    path = RUNS / "controls.json"
    table = json.load(open(path)) if path.is_file() else {}
    print(f"{'corner':13s} {'vo1':>6s} {'vc1':>6s} {'vocm':>6s} {'vc2':>6s} {'vgn':>6s} {'cmfb uA':>8s} {'idd mA':>7s} {'e1 mV':>7s} {'e2 mV':>7s}")
    for n, r in zip(names, results):
        f = {k: v[0] for k, v in r.figures.items()}
        table[n] = {key: f[key] for key in ("vc1", "vc2", "vgn", "o1p", "o1n", "o2p", "o2n", "outp", "outn")}
        p = pred[n]
        print(f"{n:13s} {p['vo1']:6.3f} {f['vc1']:6.3f} {p['vocm']:6.3f} {f['vc2']:6.3f} {f['vgn']:6.3f} {f['icmfb_ua']:8.2f} {f['idd_ma']:7.3f} {f['o1cm_error_mv']:7.3f} {f['cm_error_mv']:7.3f}")
    RUNS.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(table, indent=1, sort_keys=True) + "\n")


if __name__ == "__main__":
    main()
