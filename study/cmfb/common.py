import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT))
from serac_miller import gmid, ngspice, plan, stages, support_sizing, targets

CELLS = [ROOT / "cells" / f"{c}.spice" for c in ("ota3_pair", "ota3_mirror", "ota3_load1", "ota3_stage1", "ota3_stage2", "ota3_stage3", "ota3_comp")]
CMFB = [HERE / "ota3_cmfb1.spice", HERE / "ota3_cmfb2.spice"]
RUNS = ROOT / "build" / "study" / "cmfb"
PERIOD = 100e-9

spec = targets.read_spec(ROOT / "designs/ota3/spec.toml")
limits = targets.read_limits(ROOT / "signoff/ota3.limits.toml", ROOT / "signoff/ota3.toml")
corners = {c.name: c for c in limits.corners}
record = json.load(open(ROOT / "designs/ota3/sizing.json"))


def predictions(names):
    """The sizing tool's stage-1 output CM (vo1), input CM (vicm) and bias scale at each corner."""
    tables = stages.Interpolated(gmid.Tables(ROOT / "build/tables"))
    devices = {n: stages.Device(d["kind"], d["l"], d["w"] / d["fingers"], d["fingers"]) for n, d in record["devices"].items()}
    scale = support_sizing.bias_scale(tables, spec, limits.corners)
    currents = {"tail": spec.tail, "stage2": record["bias"]["stage2_tail_ua"] * 1e-6, "stage3": record["bias"]["stage3_ua"] * 1e-6}
    out = {}
    for name in names:
        corner = corners[name]
        figures = plan.evaluate(tables, corner, devices, currents, record["plan"]["cm1_pf"] * 1e-12,
                                  record["plan"]["cm2_pf"] * 1e-12, spec, scale[name]).figures
        s = scale[name]
        out[name] = {"vo1": figures["vo1"], "vicm": figures["vicm"], "vocm": corner.vdd / 2, "scale": s,
                     "tail": 80e-6 * s, "stage2": currents["stage2"] * s, "stage3": 600e-6 * s, "vbn": 10e-6 * s}
    for entry in out.values():
        entry["shift"] = entry["vocm"] - entry["vicm"]
    return out


def names_from(argument, default):
    if argument in (None, ""):
        return list(default)
    if argument == "all":
        return [c.name for c in limits.corners]
    names = argument.split(",")
    unknown = [n for n in names if n not in corners]
    if unknown:
        raise SystemExit(f"unknown corner {', '.join(unknown)}")
    return names


# stages 1 to 3 with ideal bias, CL = 2 pF per side
CORE = """
xs1 inp inn o1p o1n vl vr vbp cmfb1 vdd vss ota3_stage1
xs2 o1p o1n o2p o2n vbp2 vgn vdd vss ota3_stage2
xs3 o2p o2n outp outn vbp3 vdd vss ota3_stage3
xc o1p o1n o2p o2n outp outn ota3_comp
cl1 outp 0 2p
cl2 outn 0 2p
vsup vdd 0 {vdd}
vcsup vddc 0 {vdd}
vgnd vss 0 0
vbs bsup 0 {vdd}
ib0 vbp 0 {tail}
xb0 vbp vbp bsup bsup sky130_fd_pr__pfet_01v8_lvt w=225 l=0.5 nf=50
ib2 vbp2 0 {stage2}
xb2 vbp2 vbp2 bsup bsup sky130_fd_pr__pfet_01v8_lvt w=891 l=0.5 nf=198
ib3 vbp3 0 {stage3}
xb3 vbp3 vbp3 bsup bsup sky130_fd_pr__pfet_01v8_lvt w=612 l=0.75 nf=136
ibn bsup vbn {vbn}
xbn vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.5 nf=1
vref1 vref1 0 {vo1}
vocm vocm 0 {vocm}
"""

# unity differential feedback, each leg shifted down by vocm - vicm, with a differential input in series
FEEDBACK = """
efp fbp 0 outp 0 1
vsp fbp fbp2 {shift}
vxp inn fbp2 {stepn}
efn fbn 0 outn 0 1
vsn fbn fbn2 {shift}
vxn inp fbn2 {stepp}
"""

CMFB1 = "xf1 o1p o1n vref1 vc1 cmfb1 phi1 phi1b phi2 phi2b vddc vss ota3_cmfb1\n"
CMFB2 = "xf2 outp outn vocm vc2 cmfb2 vgn phi1 phi1b phi2 phi2b vbn vddc vss ota3_cmfb2\n"


def clocks(period=PERIOD, held=False):
    """phi2 high from 0 (so the op sees Cs across Cc), phi1 high in the second half; 2 to 3 ns gaps."""
    if held:
        return "vphi1 phi1 0 0\nvphi1b phi1b 0 {vdd}\nvphi2 phi2 0 {vdd}\nvphi2b phi2b 0 0\n"
    half = period / 2
    edge = 0.5e-9
    phi1 = f"pulse(0 {{vdd}} {half:.4g} {edge:.4g} {edge:.4g} {half - 3e-9 - edge:.4g} {period:.4g})"
    phi1b = f"pulse({{vdd}} 0 {half:.4g} {edge:.4g} {edge:.4g} {half - 3e-9 - edge:.4g} {period:.4g})"
    phi2 = f"pulse({{vdd}} 0 {half - 2.5e-9:.4g} {edge:.4g} {edge:.4g} {half + 3e-9:.4g} {period:.4g})"
    phi2b = f"pulse(0 {{vdd}} {half - 2.5e-9:.4g} {edge:.4g} {edge:.4g} {half + 3e-9:.4g} {period:.4g})"
    return f"vphi1 phi1 0 {phi1}\nvphi1b phi1b 0 {phi1b}\nvphi2 phi2 0 {phi2}\nvphi2b phi2b 0 {phi2b}\n"


def controls(names):
    """Nominal control voltages vc1 and vc2 per corner, from servo.py."""
    path = RUNS / "controls.json"
    if not path.is_file():
        raise SystemExit(f"{path} is missing: run study/cmfb/servo.py first")
    table = json.load(open(path))
    missing = [n for n in names if n not in table]
    if missing:
        raise SystemExit(f"no control voltages for {', '.join(missing)} in {path}: run study/cmfb/servo.py for them")
    return {n: table[n] for n in names}


def fill(text, values):
    for key, value in values.items():
        text = text.replace("{" + key + "}", value if isinstance(value, str) else f"{value:.6g}")
    return text
