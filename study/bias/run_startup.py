"""Start-up of ota3_bias: vdd ramped from 0 in 1 us with every node at 0, against the operating point, at the corners named.

usage: python study/bias/run_startup.py CORNER[,CORNER...] from the project root, with the gm/ID tables built
"""
import os
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
from targets import ROOT, targets
from serac_miller import ngspice

OUTPUTS = ("vbp", "vbp2", "vbp3", "vicm", "vref1", "vc1", "vbn")
STOP_US = 40
# an output counts as settled once it stays within this of its operating point to the end of the run
WINDOW = 0.002

BENCH = """bias cell start-up from an empty state
xb vbp vbp2 vbp3 vicm vref1 vc1 vbn vdd vss ota3_bias
vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vgnd vss 0 0
.control
set noaskquit
op
let idd_op = -i(vsup) * 1e6
echo "idd_op_ua = $&idd_op"
OPS
tran 10n STOPu uic
let idd_end = -i(vsup)[length(time) - 1] * 1e6
echo "idd_end_ua = $&idd_end"
ENDS
.endc
"""


def deck():
    ops, ends = [], []
    for name in OUTPUTS:
        ops += [f"let {name}_op = v({name})", f'echo "{name}_op = $&{name}_op"', f"set {name}_op = \"$&{name}_op\""]
        ends += [f"let {name}_end = v({name})[length(time) - 1]", f'echo "{name}_end = $&{name}_end"',
                 f"let {name}_err = abs(v({name}) - ${name}_op)",
                 f"meas tran {name}_settle when {name}_err={WINDOW} fall=last"]
        ends += [f'echo "{name}_settle_s = $&{name}_settle"']
    return BENCH.replace("OPS", "\n".join(ops)).replace("ENDS", "\n".join(ends)).replace("STOP", str(STOP_US))


def main():
    rows = targets()
    names = sys.argv[1].split(",") if len(sys.argv) > 1 else ["tt", "ss_m40_1v08", "ff_125_1v32", "fs_m40_1v08"]
    expect = ("idd_op_ua", "idd_end_ua") + tuple(f"{name}_end" for name in OUTPUTS)
    jobs = [ngspice.bench_job(deck(), rows[name]["corner"], [HERE / "ota3_bias.spice"], expect, "bias_startup.sp") for name in names]
    start = time.time()
    results = ngspice.run_all(jobs, ROOT / "build" / "study" / "bias_startup", workers=int(os.environ.get("SERAC_WORKERS", "2")))
    elapsed = time.time() - start
    for name, result in zip(names, results):
        g = {key: value[0] for key, value in result.figures.items()}
        worst = max(abs(g[f"{out}_end"] - g[f"{out}_op"]) for out in OUTPUTS)
        settle = max(g[f"{out}_settle_s"] * 1e6 for out in OUTPUTS)
        started = worst < WINDOW and abs(g["idd_end_ua"] - g["idd_op_ua"]) < 0.01 * g["idd_op_ua"]
        print(f"{name:13s} idd op {g['idd_op_ua']:6.1f} end {g['idd_end_ua']:6.1f} uA, largest output error at {STOP_US} us {1e3 * worst:6.2f} mV, "
              f"last exit from {1e3 * WINDOW:.0f} mV at {settle:5.2f} us, started {int(started)}")
    print(f"{len(names)} runs in {elapsed:.1f} s")


if __name__ == "__main__":
    main()
