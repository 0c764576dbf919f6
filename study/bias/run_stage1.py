"""Stage-1 bench with ota3_bias in place of the ideal tail bias and the vicm search, at the corners named.

usage: python study/bias/run_stage1.py all|CORNER[,CORNER...] from the project root, with the gm/ID tables built
"""
import os
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
from targets import ROOT, targets
from serac_miller import ngspice

CELLS = [ROOT / "cells" / f"{name}.spice" for name in ("ota3_pair", "ota3_mirror", "ota3_load1", "ota3_stage1")] + [HERE / "ota3_bias.spice"]
EXPECT = ("vicm", "rule_vicm", "boost", "ratio", "bw_mhz", "itail_ua", "bias_ua")


def main():
    rows = targets()
    names = list(rows) if len(sys.argv) < 2 or sys.argv[1] == "all" else sys.argv[1].split(",")
    bench = (HERE / "stage1_bias.sp").read_text()
    jobs = [ngspice.bench_job(bench, rows[name]["corner"], CELLS, EXPECT, "stage1_bias.sp") for name in names]
    start = time.time()
    results = ngspice.run_all(jobs, ROOT / "build" / "study" / "bias_stage1", workers=int(os.environ.get("SERAC_WORKERS", "2")))
    elapsed = time.time() - start
    print(f"{'corner':13s} {'vicm':>6s} {'rule':>6s} {'d_mV':>6s} {'tool':>6s} {'itail':>6s} {'boost_min':>9s} {'ratio_min':>9s} {'ratio_max':>9s} {'bw_mhz':>7s} {'bias_ua':>7s} rows")
    for name, result in zip(names, results):
        g = result.figures
        boost, ratio = min(g["boost"]), (min(g["ratio"]), max(g["ratio"]))
        held = boost >= 5 and 0.95 <= ratio[0] and ratio[1] <= 1.05
        print(f"{name:13s} {g['vicm'][0]:6.3f} {g['rule_vicm'][0]:6.3f} {1e3 * (g['vicm'][0] - g['rule_vicm'][0]):6.1f} {rows[name]['vicm']:6.3f} "
              f"{g['itail_ua'][0]:6.1f} {boost:9.2f} {ratio[0]:9.4f} {ratio[1]:9.4f} {g['bw_mhz'][0]:7.1f} {g['bias_ua'][0]:7.1f} {'held' if held else 'MISSED'}")
    print(f"{len(names)} runs in {elapsed:.1f} s, {elapsed / max(len(names), 1) * min(2, len(names)):.1f} s per corner and thread")


if __name__ == "__main__":
    main()
