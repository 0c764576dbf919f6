"""Inputs of the start-up bench's run length at every corner, and the length that they give.

usage: python study/startup/run_length.py [--table] from the project root; --table only reads the table written last
"""
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from serac_miller import ngspice, stage_sizing, startup, targets

TABLE = ROOT / "study/startup/length_inputs.csv"
RUNS = ROOT / "build/study/startup_length"
CELLS = ROOT / "cells"
OUTPUTS = ("vbp", "vbp2", "vbp3", "vicm", "vref1", "vc1", "vc2", "vbn")
# an output has started once it stays within this of its value at the end of the run
WINDOW = 2e-3
STOP_US = 40
COUNT = 3

BIAS = """bias cell start-up from an empty state, on the start-up bench's ramp
xb vbp vbp2 vbp3 vicm vref1 vc1 vc2 vbn vdd 0 ota3_bias
vsup vdd 0 pwl(0 0 {ramp} {vdd})
.control
tran 10n STOPu
LINES
.endc
.end
"""

# the transmission gate at each reference node of the sampling capacitors: (cell, node, first instance of the pair)
SWITCHES = (("ota3_cmfb1", "vref1", "XS11"), ("ota3_cmfb1", "vc1", "XS12"), ("ota3_cmfb2", "vocm", "XS21"), ("ota3_cmfb2", "vc2", "XS31"))
NODES = {"vref1": "xdut.vref1", "vc1": "xdut.vc1", "vocm": "vocm", "vc2": "xdut.vc2"}
GATES = {"cmfb1": ("xdut.xs1.x3.xm7", "xdut.xs1.x3.xm8"), "cmfb2": ("xdut.xi2.xmi1",)}


def bias_deck():
    lines = []
    for name in OUTPUTS:
        lines += [f"let {name}_error = abs(v({name}) - v({name})[length(time) - 1])",
                  f"meas tran {name}_settle when {name}_error={WINDOW:g} fall=last", f'echo "{name}_s = $&{name}_settle"']
    return BIAS.replace("{ramp}", f"{startup.RAMP:g}").replace("STOP", str(STOP_US)).replace("LINES", "\n".join(lines))


def switch_lines():
    """Copies of each gate pair of the cells, at a copy of its node, with 1 mV across."""
    lines = []
    for cell, node, instance in SWITCHES:
        text = (CELLS / f"{cell}.spice").read_text()
        for side, gate, body in (("n", "vdd", "0"), ("p", "0", "vdd")):
            found = re.search(rf"^{instance}{side} \S+ \S+ \S+ \S+ (sky130\S+ .*)$", text, re.M)
            if not found:
                raise SystemExit(f"{cell}: no {instance}{side}")
            lines.append(f"x{node}{side} {node}_a {gate} {node}_b {body} {found.group(1)}")
        lines += [f"e{node}_a {node}_a 0 {NODES[node]} 0 1", f"e{node}_b {node}_c 0 {NODES[node]} 0 1", f"v{node} {node}_b {node}_c -1m"]
    return lines


def operating_deck():
    """The op bench's operating point, with the gate capacitance on each control node and each gate's on-resistance."""
    text = (ROOT / "benches/op.sp").read_text()
    circuit = text[: text.index(".control")]
    lines = [".control", "op", "let vref1 = v(xdut.vref1)", 'echo "vref1 = $&vref1"']
    for port, devices in GATES.items():
        terms = []
        for device in devices:
            model = f"@m.{device}.msky130_fd_pr__pfet_01v8_lvt"
            terms += [f"{model}[{part}]" for part in ("cgg", "cgso", "cgdo", "cgbo")]
        lines += [f"let gate_{port}_pf = ({' + '.join(terms)}) * 1e12", f'echo "gate_{port}_pf = $&gate_{port}_pf"']
    for _, node, _ in SWITCHES:
        lines += [f"let switch_{node}_kohm = 1m / abs(i(v{node})) / 1e3", f'echo "switch_{node}_kohm = $&switch_{node}_kohm"']
    return circuit + "\n".join(switch_lines()) + "\n" + "\n".join(lines) + "\n.endc\n.end\n"


def simulate(corners):
    cells = [CELLS / "ota3.spice", *sorted(CELLS.glob("ota3_*.spice"))]
    operating = ["vref1", "gate_cmfb1_pf", "gate_cmfb2_pf"] + [f"switch_{node}_kohm" for _, node, _ in SWITCHES]
    jobs = [ngspice.bench_job(bias_deck(), corner, [CELLS / "ota3_bias.spice"], [f"{name}_s" for name in OUTPUTS], "bias_startup.sp")
            for corner in corners]
    jobs += [ngspice.bench_job(operating_deck(), corner, cells, operating, "operating.sp") for corner in corners]
    results = ngspice.run_all(jobs, RUNS, workers=int(os.environ.get("SERAC_WORKERS", "2")))
    rows = ["# written by `python study/startup/run_length.py`; rerun it to rewrite this file", ",".join(startup.COLUMNS)]
    for corner, bias, point in zip(corners, results[: len(corners)], results[len(corners):]):
        figures = {name: values[0] for name, values in point.figures.items()}
        settle = max(bias.figures[f"{name}_s"][0] for name in OUTPUTS) * 1e6
        values = [corner.vdd, settle] + [figures[name] for name in operating]
        rows.append(",".join([corner.name] + [f"{value:.6g}" for value in values]))
    TABLE.write_text("\n".join(rows) + "\n")


def main():
    limits = targets.read_limits(ROOT / "signoff/ota3.limits.toml", ROOT / "signoff/ota3.toml")
    if "--table" not in sys.argv[1:]:
        simulate(limits.corners)
    table = startup.read_inputs(TABLE)
    area, growth = stage_sizing.mim_constants(os.environ["PDK_ROOT"])
    cells = {}
    for loop, (cell, port, *_) in startup.LOOPS.items():
        source = CELLS / f"{cell}.spice"
        cells[loop] = startup.control_capacitors(source.read_text(), source, port, area, growth)
    bias = CELLS / "ota3_bias.spice"
    ports = re.search(r"^\.subckt ota3_bias (.*)$", bias.read_text(), re.M).group(1).split()
    nodes = [node for _, _, names, _ in startup.LOOPS.values() for node in names if node in ports]
    references = startup.reference_capacitance(bias.read_text(), bias, nodes, area, growth)
    corners = startup.derive(table, cells, startup.cm_limits(limits.rows), references)
    for loop, (sample, node) in cells.items():
        print(f"{loop}: sampling {sample * 1e12:.3f} pF, capacitors on the control node {node * 1e12:.3f} pF")
    print("reference nodes: " + ", ".join(f"{node} {value * 1e12:.3f} pF" for node, value in references.items()))
    print("corner         bias us  cm1 part  periods  cm2 part  periods  binds  time us")
    for corner in corners:
        bias = table[corner.name]["bias_us"]
        print(f"{corner.name:13s}  {bias:7.2f}  {corner.fractions['cm1']:.4f}    {corner.periods['cm1']:5d}    "
              f"{corner.fractions['cm2']:.4f}    {corner.periods['cm2']:5d}    {corner.binding}    {corner.time * 1e6:6.2f}")
    print(f"slowest = {', '.join(startup.slowest(corners, COUNT))}")
    print(f"run_us = {startup.run_length(corners) * 1e6:g}")


if __name__ == "__main__":
    main()
