"""On-resistance of the CMFB transmission gates at each switch's own node voltage, per corner, for the sizes in the cells.

usage: python study/cmfb/switch_ron.py all|CORNER[,CORNER...]
"""
import re
import sys

import numpy as np

from common import *

# (cell file, gate subcircuit, switch, node voltage)
SWITCHES = (
    ("ota3_cmfb1.spice", "ota3_cmfb1_tg", "vref1 / o1", "vo1"),
    ("ota3_cmfb1.spice", "ota3_cmfb1_tg", "vc1 / cmfb1", "vc1"),
    ("ota3_cmfb2.spice", "ota3_cmfb2_tgmid", "vocm / out", "vocm"),
    ("ota3_cmfb2.spice", "ota3_cmfb2_tglow", "vc2 / cmfb2", "vc2"),
)

DECK = """transmission gate on-resistance
vsup vdd 0 {vdd}
vgnd vss 0 0
vx a 0 0.5
vy b a 1m
{devices}
.control
set noaskquit
dc vx 0.05 {top} 0.01
let r = 1m / abs(i(vy))
let k = 0
while k < length(r)
  let vv = v(a)[k]
  let rr = r[k]
  echo "node_v = $&vv"
  echo "ron = $&rr"
  let k = k + 1
end
.endc
"""


def gate(cell, name):
    """Device lines of one transmission gate subcircuit, with its ports a b on onb vdd vss mapped to the deck."""
    text = (HERE / cell).read_text()
    match = re.search(rf"^\.subckt {name} a b on onb vdd vss\n(.*?)^\.ends", text, re.M | re.S)
    if not match:
        raise SystemExit(f"{cell}: no subcircuit {name} with ports a b on onb vdd vss")
    lines = [line for line in match.group(1).splitlines() if line.startswith("X")]
    if len(lines) != 2:
        raise SystemExit(f"{cell}: {name} has {len(lines)} devices, two expected")
    wiring = {"a": "a", "b": "b", "on": "vdd", "onb": "vss", "vdd": "vdd", "vss": "vss"}
    out = []
    for line in lines:
        words = line.split()
        out.append(" ".join([words[0]] + [wiring[w] for w in words[1:5]] + words[5:]))
    return "\n".join(out), " ".join(w for line in lines for w in line.split()[5:] if w.startswith("w="))


def main():
    names = names_from(sys.argv[1] if len(sys.argv) > 1 else None, ["tt"])
    pred = predictions(names)
    control = controls(names)
    gates = sorted({(s[0], s[1]) for s in SWITCHES})
    jobs = [ngspice.bench_job(DECK.replace("{devices}", gate(*g)[0]).replace("{top}", f"{corners[n].vdd - 0.05:.3f}"), corners[n], [], ("node_v", "ron"), f"{g[1]}.sp")
            for n in names for g in gates]
    results = iter(ngspice.run_all(jobs, RUNS / "switch_ron", workers=2))
    for s in SWITCHES:
        print(f"{s[2]:12s} {s[1]} ({gate(s[0], s[1])[1]})")
    print(f"{'corner':13s} " + " ".join(f"{s[2]:>18s}" for s in SWITCHES) + "   (node V, kOhm)")
    for n in names:
        curves = {}
        for g in gates:
            figures = next(results).figures
            curves[g] = np.column_stack((figures["node_v"], figures["ron"]))
        nodes = dict(pred[n], **control[n])
        row = []
        for cell, name, label, key in SWITCHES:
            table = curves[(cell, name)]
            row.append(f"{nodes[key]:6.3f} {np.interp(nodes[key], table[:, 0], table[:, 1]) / 1e3:11.1f}")
        print(f"{n:13s} " + " ".join(row))


if __name__ == "__main__":
    main()
