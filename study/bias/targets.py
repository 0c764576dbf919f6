import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from serac_miller import gmid, stages
from serac_miller.plan import evaluate
from serac_miller.stage_sizing import stage1_at
from serac_miller.support_sizing import bias_scale
from serac_miller.targets import read_limits, read_spec


def targets():
    spec = read_spec(ROOT / "designs/ota3/spec.toml")
    limits = read_limits(ROOT / "signoff/ota3.limits.toml", ROOT / "signoff/ota3.toml")
    tables = stages.Interpolated(gmid.Tables(ROOT / "build/tables"))
    record = json.load(open(ROOT / "designs/ota3/sizing.json"))
    devices = {n: stages.Device(d["kind"], d["l"], d["w"] / d["fingers"], d["fingers"]) for n, d in record["devices"].items()}
    scale = bias_scale(tables, spec, limits.corners)
    currents = {"tail": spec.tail, "stage2": record["bias"]["stage2_tail_ua"] * 1e-6, "stage3": record["bias"]["stage3_ua"] * 1e-6}
    rows = {}
    for corner in limits.corners:
        s = scale[corner.name]
        op = evaluate(tables, corner, devices, currents, record["plan"]["cm1_pf"] * 1e-12, record["plan"]["cm2_pf"] * 1e-12, spec, s)
        f = op.figures
        bench = stage1_at(tables, corner, devices, spec.tail * s)
        rows[corner.name] = {"corner": corner, "scale": s, "vicm": f["vicm"], "vo1": f["vo1"], "vo2": f["vo2"], "vl": f["vl"],
                             "tail_ua": f["tail_ua"], "stage2_ua": f["stage2_ua"], "stage3_ua": f["stage3_ua"],
                             "output1_ua": f["output1_ua"], "bench_tail_ua": bench["tail"] * 1e6}
    return rows


if __name__ == "__main__":
    for name, r in targets().items():
        c = r["corner"]
        print(f"{name:13s} {c.process} {c.temp:5g} {c.vdd:.2f} scale {r['scale']:.3f} vicm {r['vicm']:.4f} vo1 {r['vo1']:.4f} vo2 {r['vo2']:.4f} vl {r['vl']:.4f} tail {r['tail_ua']:.1f} st2 {r['stage2_ua']:.1f} st3 {r['stage3_ua']:.1f} out1 {r['output1_ua']:.1f}")
