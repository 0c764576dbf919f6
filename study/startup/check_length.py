"""The run length's derivation against simulation: the refresh of each control node with the loops held, and the
start-up bench's own CM errors period by period.

usage: python study/startup/check_length.py [CORNER,...] from the project root, after study/startup/run_length.py
"""
import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from serac_miller import ngspice, stage_sizing, startup, targets

HERE = Path(__file__).resolve().parent
RUNS = ROOT / "build/study/startup_check"
CELLS = ROOT / "cells"
# periods fitted after the first few, where the gate capacitance still moves with the control node
FIRST, COUNT = 5, 55
# the bench's waveforms, for its errors period by period
SAVED = "v(outp) v(outn) v(vocm) v(xdut.o1p) v(xdut.o1n) v(xdut.vref1) i(vsup)"


def cells():
    return [CELLS / "ota3.spice", *sorted(CELLS.glob("ota3_*.spice"))]


def derived():
    limits = targets.read_limits(ROOT / "signoff/ota3.limits.toml", ROOT / "signoff/ota3.toml")
    area, growth = stage_sizing.mim_constants(os.environ["PDK_ROOT"])
    capacitors = {}
    for loop, (cell, port, *_) in startup.LOOPS.items():
        source = CELLS / f"{cell}.spice"
        capacitors[loop] = startup.control_capacitors(source.read_text(), source, port, area, growth)
    bias = (CELLS / "ota3_bias.spice").read_text()
    ports = re.search(r"^\.subckt ota3_bias (.*)$", bias, re.M).group(1).split()
    nodes = [node for _, _, names, _ in startup.LOOPS.values() for node in names if node in ports]
    references = startup.reference_capacitance(bias, "ota3_bias", nodes, area, growth)
    table = startup.read_inputs(HERE / "length_inputs.csv")
    corners = {corner.name: corner for corner in startup.derive(table, capacitors, startup.cm_limits(limits.rows), references)}
    return limits, corners


def refresh_fractions(raw):
    """Each control node's fraction per period, sampled at the end of phi1 of every period."""
    waves = ngspice.read_raw(raw)
    times = (np.arange(FIRST, FIRST + COUNT) + 0.47) * startup.PERIOD
    return {loop: startup.measured_fraction(np.interp(times, waves["time"], waves[f"v({port})"]))
            for loop, (_, port, *_) in startup.LOOPS.items()}


def bench_periods(raw, vocm_row=None):
    """(end of each period, cm1 error, cm2 error, supply current) of the start-up run, per period."""
    waves = ngspice.read_raw(raw)
    time = waves["time"]
    cm1 = np.abs((waves["v(xdut.o1p)"] + waves["v(xdut.o1n)"]) / 2 - waves["v(xdut.vref1)"])
    cm2 = np.abs((waves["v(outp)"] + waves["v(outn)"]) / 2 - waves["v(vocm)"])
    rows = []
    for index in range(int(round(time[-1] / startup.PERIOD))):
        inside = (time >= index * startup.PERIOD - 1e-13) & (time <= (index + 1) * startup.PERIOD + 1e-13)
        current = -np.trapezoid(waves["i(vsup)"][inside], time[inside]) / startup.PERIOD
        rows.append(((index + 1) * startup.PERIOD, cm1[inside].max(), cm2[inside].max(), current))
    return np.array(rows)


def main():
    limits, corners = derived()
    names = sys.argv[1].split(",") if len(sys.argv) > 1 else ["tt", *startup.slowest(list(corners.values()), 3)]
    by_name = {corner.name: corner for corner in limits.corners}
    bench = (ROOT / "benches/startup.sp").read_text()
    run = re.findall(r"^tran .*$", bench, re.M)[1]
    bench = bench.replace(f"{run}\n", f"{run}\nwrite startup.raw {SAVED}\n")
    jobs = [ngspice.bench_job((HERE / "refresh.sp").read_text(), by_name[name], cells(), ["written"], "refresh.sp") for name in names]
    jobs += [ngspice.bench_job(bench, by_name[name], cells(), ["started"], "startup.sp") for name in names]
    shutil.rmtree(RUNS, ignore_errors=True)
    results = ngspice.run_all(jobs, RUNS, workers=int(os.environ.get("SERAC_WORKERS", "2")))
    folders = [next(RUNS.glob(f"{index:03d}_*")) for index in range(len(jobs))]
    cm = {"cm1": 25e-3, "cm2": 20e-3}
    print("corner         loop  derived  held run  held / derived")
    for index, name in enumerate(names):
        measured = refresh_fractions(folders[index] / "refresh.raw")
        for loop, value in measured.items():
            part = corners[name].fractions[loop]
            print(f"{name:13s}  {loop}   {part:.4f}   {value:.4f}    {value / part:.2f}")
    print("corner         derived us  bench in limits from us  cm1 part per period once released")
    for index, name in enumerate(names):
        rows = bench_periods(folders[len(names) + index] / "startup.raw")
        idd = rows[-1, 3]
        outside = (rows[:, 1] > cm["cm1"]) | (rows[:, 2] > cm["cm2"]) | (np.abs(rows[:, 3] / idd - 1) > 0.1)
        late = np.nonzero(outside)[0]
        start = rows[late[-1], 0] if len(late) else 0.0
        released = np.nonzero(rows[:, 1] < 0.1)[0]
        released = released[released > (late[-1] if len(late) else 0) - 10]
        part = startup.measured_fraction(rows[released[0]: released[0] + 30, 1]) if len(released) >= 30 else float("nan")
        print(f"{name:13s}  {corners[name].time * 1e6:10.2f}  {start * 1e6:23.2f}  {part:.3f}")
    print(f"started = {', '.join(str(int(result.figures['started'][0])) for result in results[len(names):])}")


if __name__ == "__main__":
    main()
