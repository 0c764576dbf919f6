"""AC loop gain of the CMFB 2 loop with the clocks held in phi2, broken at the inverting stage's input by a Tian probe.

usage: python study/cmfb/cm_loop.py all|CORNER[,CORNER...]
The network node keeps its DC level from a servo that does what the switched capacitors do at DC
(cmfb2 = vc2 + out CM - vocm), through an inductor that is open at every swept frequency; cmfb1 likewise.
"""
import dataclasses
import sys

from common import *

BENCH = """cmfb 2 loop gain, clocks held in phi2
""" + CORE + FEEDBACK + CMFB1 + clocks(held=True) + """
xn2 outp outn vocm vc2 loop_out phi1 phi1b phi2 phi2b vddc vss ota3_cmfb2_net
xi2 loop_in vgn vddc vss ota3_cmfb2_inv
vprobe loop_in loop_out dc 0 ac 0
iprobe 0 loop_out dc 0 ac 0
vc1 vc1 0 {vc1}
vc2 vc2 0 {vc2}
bdc1 d1 0 v = {vc1} + (v(o1p) + v(o1n)) / 2 - {vo1}
ldc1 d1 cmfb1 1e15
bdc2 d2 0 v = {vc2} + (v(outp) + v(outn)) / 2 - {vocm}
ldc2 d2 loop_out 1e15
.control
set noaskquit
op
let cm2_error_mv = ((v(outp) + v(outn)) / 2 - {vocm}) * 1e3
echo "op_cm2_error_mv = $&cm2_error_mv"
source loop_measure.sp
echo "phase_1hz = $&phase_start"
.endc
"""

DEFAULT = ("tt", "ss_m40_1v08", "sf_m40_1v08", "ff_125_1v32", "fs_125_1v08", "fs_m40_1v32")


def main():
    names = names_from(sys.argv[1] if len(sys.argv) > 1 else None, DEFAULT)
    pred = predictions(names)
    control = controls(names)
    fragment = ROOT / "benches" / "loop_measure.sp"
    jobs = []
    for n in names:
        job = ngspice.bench_job(fill(BENCH, {**pred[n], **control[n], "stepp": "0", "stepn": "0"}), corners[n], CELLS + CMFB, ("gain_db",), "cm_loop.sp")
        jobs.append(dataclasses.replace(job, files=job.files + (fragment,)))
    results = ngspice.run_all(jobs, RUNS / "cm_loop", workers=2)
    print(f"{'corner':13s} {'gain dB':>8s} {'ph 1Hz':>7s} {'fc MHz':>7s} {'pm deg':>7s}")
    for n, r in zip(names, results):
        f = {k: v[0] for k, v in r.figures.items()}
        print(f"{n:13s} {f['gain_db']:8.1f} {f.get('phase_1hz', float('nan')):7.1f} {f.get('ugf_mhz', float('nan')):7.2f} {f.get('pm_deg', float('nan')):7.1f}")


if __name__ == "__main__":
    main()
