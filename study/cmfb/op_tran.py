"""Transient with the clocks running, from the servo operating point: CM errors over the last clock period and the CMFB supply current.

usage: python study/cmfb/op_tran.py all|CORNER[,CORNER...] [periods]
"""
import re
import sys
import time

from common import *

BENCH = """cmfb transient with running clocks
""" + CORE + FEEDBACK + CMFB1 + CMFB2 + clocks() + """
vc1 vc1 0 {vc1}
vc2 vc2 0 {vc2}
.ic v(cmfb1)={vc1} v(cmfb2)={vc2} v(o1p)={o1p} v(o1n)={o1n} v(o2p)={o2p} v(o2n)={o2n} v(outp)={outp} v(outn)={outn} v(vgn)={vgn}
.control
set noaskquit
tran 0.2n {stop} 0 0.5n
linearize v(o1p) v(o1n) v(outp) v(outn) vcsup#branch vsup#branch
let o1cm = (v(o1p) + v(o1n)) / 2 - {vo1}
let ocm = (v(outp) + v(outn)) / 2 - {vocm}
let icmfb = -vcsup#branch
let itotal = -vsup#branch - vcsup#branch
let a = {first} / 0.2n
let b = {stop} / 0.2n - 1
let c = {early} / 0.2n
let d = {earlyend} / 0.2n - 1
let cm1_error = mean(o1cm[a,b]) * 1e3
let cm2_error = mean(ocm[a,b]) * 1e3
let cm1_ripple = (vecmax(o1cm[a,b]) - vecmin(o1cm[a,b])) * 1e3
let cm2_ripple = (vecmax(ocm[a,b]) - vecmin(ocm[a,b])) * 1e3
let cm1_earlier = mean(o1cm[c,d]) * 1e3
let cm2_earlier = mean(ocm[c,d]) * 1e3
let icmfb_ua = mean(icmfb[a,b]) * 1e6
let idd_ma = mean(itotal[a,b]) * 1e3
echo "cm1_error = $&cm1_error"
echo "cm2_error = $&cm2_error"
echo "cm1_ripple = $&cm1_ripple"
echo "cm2_ripple = $&cm2_ripple"
echo "cm1_earlier = $&cm1_earlier"
echo "cm2_earlier = $&cm2_earlier"
echo "icmfb = $&icmfb_ua"
echo "idd = $&idd_ma"
.endc
"""

FIGURES = ("cm1_error", "cm2_error", "cm1_ripple", "cm2_ripple", "cm1_earlier", "cm2_earlier", "icmfb", "idd")
DEFAULT = ("tt", "ss_m40_1v08", "sf_m40_1v08", "ff_125_1v32", "fs_125_1v08", "fs_m40_1v32")


def main():
    names = names_from(sys.argv[1] if len(sys.argv) > 1 else None, DEFAULT)
    periods = int(sys.argv[2]) if len(sys.argv) > 2 else 20
    pred = predictions(names)
    control = controls(names)
    timing = {"stop": periods * PERIOD, "first": (periods - 1) * PERIOD, "early": (periods // 2 - 1) * PERIOD, "earlyend": periods // 2 * PERIOD}
    jobs = [ngspice.bench_job(fill(BENCH, {**pred[n], **control[n], **timing, "stepp": "0", "stepn": "0"}), corners[n], CELLS + CMFB, FIGURES, "op_tran.sp")
            for n in names]
    start = time.time()
    results = ngspice.run_all(jobs, RUNS / "op_tran", workers=2)
    wall = time.time() - start
    print(f"{periods} periods of {PERIOD * 1e9:.0f} ns; errors and current over the last period, 'mid' over period {periods // 2}")
    print(f"{'corner':13s} {'cm1 mV':>8s} {'pp':>6s} {'mid':>7s} {'cm2 mV':>8s} {'pp':>6s} {'mid':>7s} {'cmfb uA':>8s} {'idd mA':>7s} {'cpu s':>6s}")
    for n, r in zip(names, results):
        f = {k: v[0] for k, v in r.figures.items()}
        cpu = cpu_seconds(r.folder)
        print(f"{n:13s} {f['cm1_error']:8.2f} {f['cm1_ripple']:6.2f} {f['cm1_earlier']:7.2f} {f['cm2_error']:8.2f} {f['cm2_ripple']:6.2f} {f['cm2_earlier']:7.2f} {f['icmfb']:8.2f} {f['idd']:7.3f} {cpu:6.1f}")
    print(f"wall {wall:.0f} s on 2 workers")


def cpu_seconds(folder):
    text = (folder / "run.out").read_text()
    match = re.findall(r"Total analysis time \(seconds\) = ([\d.]+)", text) or re.findall(r"Total elapsed time \(seconds\) = ([\d.]+)", text)
    return float(match[-1]) if match else float("nan")


if __name__ == "__main__":
    main()
