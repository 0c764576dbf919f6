"""Input-to-output transfers of ota3 at 1 Hz in each run deck of a loop bench run, and what a probe in one leg reads.

usage: python study/loop_transfers.py [RUN_FOLDER] from the project root, after
       signoff sim signoff/ota3.toml loop --schematic --samples 40 (RUN_FOLDER defaults to its loop folder)

Each deck is run twice in closed loop, with a 1 V source in the inn leg and then in the inp leg, which gives the 2 x 2
transfer from (inp, inn) to (outp, outn). Ad and Ac are the differential and CM gains, Acd the output CM per volt of
differential input and Adc the differential output per volt of input CM. The CM nets and errors are those of the
operating point.
"""
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from serac_miller import ngspice

RUNS = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/ota3.sim.loop/spec/loop"
OUT = ROOT / "build/study/loop_transfers"

# probe elements of the current bench and of the earlier one-leg probe
PROBE = {"edm", "vdm", "fdmp", "fdmn", "vprobe", "iprobe", "einn", "einp", "vinn", "vinp", "finn", "finp",
         "ecmp", "ecmn", "vcommon", "fcmp", "fcmn", "vjoin", "vinject", "vlink", "emirror", "fmirror"}
SOURCES = "v1 inn fbp dc 0 ac 1\nv2 inp fbn dc 0 ac 0\n"


def print_run(run):
    modes = {"ind": "v(inp) - v(inn)", "inc": "(v(inp) + v(inn)) / 2", "outd": "v(outp) - v(outn)", "outc": "(v(outp) + v(outn)) / 2"}
    lines = []
    for mode, expression in modes.items():
        for part in ("real", "imag"):
            name = f"{mode}{run}_{part[:2]}"
            lines += [f"let {name} = {part}({expression})", f"print {name}"]
    return "\n".join(lines) + "\n"


HELD = {"cmfb1": "v(cmfb1)", "cmfb2": "v(cmfb2)", "cm1_error": "(v(xdut.o1p) + v(xdut.o1n)) / 2 - v(xdut.vref1)",
        "cm2_error": "(v(outp) + v(outn)) / 2 - v(vocm)"}
AT_DC = "".join(f"let {name} = {expression}\nprint {name}\n" for name, expression in HELD.items())
CONTROL = (".control\nop\n" + AT_DC + "ac lin 1 1 1\n" + print_run(1) + "alter @v1[acmag] = 0\nalter @v2[acmag] = 1\nac lin 1 1 1\n"
           + print_run(2) + ".endc\n")


def deck(text):
    head, _, _ = text.partition(".control")
    lines = [line for line in head.splitlines() if line.split()[:1] and line.split()[0].lower() not in PROBE]
    return "\n".join(lines) + "\n" + SOURCES + CONTROL + ".end\n"


def transfer(figures):
    """Ad, Adc, Acd and Ac from the two runs, taken in differential and CM form inside ngspice to keep their digits."""
    def value(name):
        return figures[f"{name}_re"][0] + 1j * figures[f"{name}_im"][0]
    inputs = np.array([[value("ind1"), value("ind2")], [value("inc1"), value("inc2")]])
    outputs = np.array([[value("outd1"), value("outd2")], [value("outc1"), value("outc2")]])
    (ad, adc), (acd, ac) = outputs @ np.linalg.inv(inputs)
    return {"ad": ad, "ac": ac, "acd": acd, "adc": adc}


def main():
    folders = sorted(RUNS.glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise SystemExit(f"no tt_sample_* run folders under {RUNS}")
    jobs = [ngspice.Job(deck((folder / "run.sp").read_text()), folder.name, files=(folder / "cells.spice",), name="transfer.sp")
            for folder in folders]
    results = ngspice.run_all(jobs, OUT)
    print("sample  cmfb1  cmfb2  cm1_error_uv cm2_error_uv  Ad_db  |Ac|   |Acd|   2k_re  one_leg_db one_leg_deg  bench_gain_db")
    for folder, result in zip(folders, results):
        t = transfer(result.figures)
        share = t["acd"] / (1 - t["ac"])
        one_leg = (t["ad"] + t["adc"] * share + 2 * share) / (1 - 2 * share)
        printed = re.search(r"^gain_db = (\S+)", (folder / "run.log").read_text(), re.M)
        held = {name: result.figures[name][0] for name in HELD}
        print(f"{folder.name.rsplit('_', 1)[1]:>6} {held['cmfb1']:6.3f} {held['cmfb2']:6.3f} {held['cm1_error'] * 1e6:12.1f} "
              f"{held['cm2_error'] * 1e6:12.1f} {20 * np.log10(abs(t['ad'])):6.2f} {abs(t['ac']):5.3f} {abs(t['acd']):7.3f} "
              f"{(2 * share).real:7.2f} {20 * np.log10(abs(one_leg)):10.2f} {np.degrees(np.angle(one_leg)):11.1f}  "
              f"{printed.group(1) if printed else '-':>13}")


if __name__ == "__main__":
    main()
