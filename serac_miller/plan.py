"""The OTA at each corner through the NMC model, and the plan at tt that closes phase margin and current."""

import math
from dataclasses import dataclass, field

from . import nmc, sizing_record, stages
from .objective import SWING, judge, worst_corner
from .stage_sizing import TWINS, mim_constants, mim_split, mim_value, sized, sized_mirror, stage1_at, stage2_devices
from .support_sizing import (BIAS_RUNS, bias_cell_scale, bias_scale, bias_supply, cm_loop, mirrored, support_caps,
                             support_loads)
from .targets import Corner

PM_ITERATIONS = 20
CURRENT_ITERATIONS = 12
PM_OVERSHOOT = 0.2
PM_STEP_MAX = 10.0


# one corner

@dataclass
class Operating:
    corner: str
    figures: dict
    margins: dict
    point: object
    parts: dict = field(default_factory=dict)


def evaluate(tables, corner, devices, currents, cm1, cm2, spec, scale, loads=(0.0, 0.0), caps=None):
    """Figures and check margins of the OTA at one corner, each stage's current scaled by its bias branch."""
    name, vdd = corner.name, corner.vdd
    vocm = vdd / 2
    tail = currents["tail"] * scale["tail"]
    stage3 = currents["stage3"] * mirrored(tables, name, devices["M15"], scale, "stage3", vdd - vocm, 0.6)

    # stages 3 and 2 set the stage-1 output CM that CMFB 1 must hold
    m13 = stages.at_current(tables, name, devices["M13"], stage3, vocm)
    m15 = stages.at_current(tables, name, devices["M15"], stage3, vdd - vocm)
    vo2 = m13.vgs
    node2 = vdd - spec.m17_share * (vdd - vo2) - scale.get("step", 0.0)
    stage2 = currents["stage2"] * mirrored(tables, name, devices["M17"], scale, "stage2", vdd - node2,
                                            scale.get("stage2_vds_tt", 0.0))
    m9 = stages.at_current(tables, name, devices["M9"], stage2 / 2, node2 - vo2, vdd - node2)
    m17 = stages.at_current(tables, name, devices["M17"], stage2, vdd - node2)
    m11 = stages.at_current(tables, name, devices["M11"], stage2 / 2, vo2)
    vo1 = node2 - m9.vgs

    first = stage1_at(tables, corner, devices, tail, vo1)
    output = first["output"]
    m7 = stages.at_current(tables, name, devices["M7"], output.top.id, vdd - vo1)

    point = nmc.Point(
        gm1=first["gm1"], gm2=m9.gm, gm3=m13.gm, cm1=cm1, cm2=cm2,
        cl=spec.cl + m13.cdd + m15.cdd + loads[1],
        r1=1 / (stages.output_conductance(output) + m7.gds),
        r2=1 / (m9.gds + m11.gds),
        r3=1 / (m13.gds + m15.gds),
        c1=output.top.cdd + m7.cdd + m9.cgg + loads[0],
        c2=m9.cdd + m11.cdd + m13.cgg,
        mirror=first["mirror_pole"],
    )
    full = nmc.full_response(point)
    # the inverting stage of CMFB 2 carries M11's current over the M11 to MI2 ratio
    inverter = spec.support.get("MI2")
    inverter = stage2 / 2 * inverter["w"] / inverter["l"] / (devices["M11"].w / devices["M11"].l) if inverter else 0.0
    supply = tail + 2 * output.top.id + stage2 + 2 * stage3 + inverter
    sr2 = stage2 / cm2
    figures = {
        "gain_db": full.gain_db, "ugf": full.ugf, "pm": full.pm, "zeta": nmc.damping_full(point),
        "idd": supply, "sr2": sr2, "mirror_pole": first["mirror_pole"], "latch": first["latch"],
        "ratio": first["ratio"], "boost": first["boost"], "ratio_ota": first["ratio_ota"], "vicm": first["vicm"], "vo1": vo1, "vo2": vo2,
        "vl": first["vl"], "gm1": first["gm1"], "gm2": m9.gm, "gm3": m13.gm,
        "stage2_ua": stage2 * 1e6, "stage3_ua": stage3 * 1e6, "tail_ua": tail * 1e6, "output1_ua": output.top.id * 1e6,
    }

    if caps and all(name in caps for name in ("Cc2", "Cs2", "Cf2", "Cd2")) and "cm_gain" in scale:
        cm_loop(figures, caps, scale["cm_gain"], cm1, cm2, point.c1, m9, m17, m11)

    # saturation at rest and at the ends of the output swing
    margins = {
        "M0": first["source"].margin, "M1": first["pair"].margin, "M5a": output.top.margin, "M7": m7.margin,
        "M9": m9.margin, "M17": m17.margin, "M11": m11.margin, "M13": m13.margin, "M15": m15.margin,
    }
    low = vocm - SWING
    if low > stages.LOWEST_VDS:
        margins["M13 swing"] = stages.at_current(tables, name, devices["M13"], stage3, low).margin
        margins["M15 swing"] = stages.at_current(tables, name, devices["M15"], stage3, low).margin
    else:
        margins["M13 swing"] = low
        margins["M15 swing"] = low
    parts = {"first": first, "m7": m7, "m9": m9, "m11": m11, "m13": m13, "m15": m15, "m17": m17, "node2": node2,
             "stage2": stage2, "stage3": stage3, "tail": tail, "vocm": vocm, "vdd": vdd, "loads": loads,
             "caps": caps or {}, "devices": devices, "cl": spec.cl}
    return Operating(name, figures, margins, point, parts)


# closing gain, phase margin and current together

@dataclass
class Result:
    devices: dict
    currents: dict
    cm1: float
    cm2: float
    ratio: float
    pm_target: float
    operating: list
    checks: list
    binding: dict
    mirror_candidates: int
    support: dict = field(default_factory=dict)
    predictions: list = field(default_factory=list)


def _plan(tables, spec, devices, tail, stage3, vo1, pm_target, ratio=None, loads=(0.0, 0.0)):
    """Cm1, Cm2 and gm3/gm2 at tt from the full-response search, with C1, C2 and the stage gains from the tables."""
    tt = Corner("tt", "tt", 27.0, 1.2)
    first = stage1_at(tables, tt, devices, tail, vo1)
    m13 = stages.at_current(tables, "tt", devices["M13"], stage3, 0.6)
    m15 = stages.at_current(tables, "tt", devices["M15"], stage3, 0.6)
    cl = spec.cl + m13.cdd + m15.cdd + loads[1]
    c1 = first["output"].top.cdd + loads[0]
    c2 = m13.cgg
    gains = [40.0, 30.0, 20 * math.log10(m13.gm / (m13.gds + m15.gds))]
    if "M9" in devices:
        m9 = stages.at_current(tables, "tt", devices["M9"], devices["_stage2"] / 2, 0.4, 0.3)
        m11 = stages.at_current(tables, "tt", devices["M11"], devices["_stage2"] / 2, m13.vgs)
        c1 += m9.cgg
        c2 += m9.cdd + m11.cdd
        gains[1] = 20 * math.log10(m9.gm / (m9.gds + m11.gds))
    return nmc.search(first["gm1"], m13.gm, cl, spec.zeta, pm_target, c1=c1, c2=c2, gains_db=tuple(gains),
                      ratio=ratio, mirror=first["mirror_pole"])


def close(tables, spec, limits, corners, scale, devices, lengths, area, growth, loads=(0.0, 0.0), caps=None):
    l13, l15, l9, l11 = lengths
    rows = limits.rows
    pm_floor = rows["phase_margin"]["min"] + spec.pm_margin
    current_limit = rows["supply_current"]["max"] * 1e-3 - spec.current_margin
    stage3 = spec.stage3
    pm_target = spec.pm_start
    ratio = None
    tried = []
    for _ in range(CURRENT_ITERATIONS):
        trial = dict(devices)
        trial["M13"] = sized(tables, "M13", spec.choices["M13"], l13, stage3, 0.6, 0.0)
        if "stage3_vsg" in scale["tt"]:
            trial["M15"] = sized_mirror(tables, "M15", spec.choices["M15"], l15, stage3, scale["tt"]["stage3_vsg"], 0.6)
        else:
            trial["M15"] = sized(tables, "M15", spec.choices["M15"], l15, stage3, 0.6, 0.0)
        first_plan = _plan(tables, spec, trial, spec.tail, stage3, None, pm_target, ratio, loads)
        trial, stage2 = stage2_devices(tables, spec, trial, l9, l11, first_plan.gm2, scale["tt"])
        for _ in range(PM_ITERATIONS):
            plan = _plan(tables, spec, trial, spec.tail, stage3, None, pm_target, ratio, loads)
            ratio = plan.ratio
            trial, stage2 = stage2_devices(tables, spec, trial, l9, l11, plan.gm2, scale["tt"])
            (count1, side1), (count2, side2) = mim_split(plan.cm1, area, growth), mim_split(plan.cm2, area, growth)
            cm1, cm2 = mim_value(side1, area, growth, count1), mim_value(side2, area, growth, count2)
            currents = {"tail": spec.tail, "stage2": stage2, "stage3": stage3}
            operating = [evaluate(tables, corner, trial, currents, cm1, cm2, spec, scale[corner.name], loads, caps) for corner in corners]
            least = worst_corner(operating, "pm").figures["pm"]
            if least >= pm_floor:
                break
            # secant on the least margin against the target at tt; the first step goes half the shortfall
            if tried and least != tried[-1][1]:
                slope = (least - tried[-1][1]) / (pm_target - tried[-1][0])
            else:
                slope = 2.0
            tried.append((pm_target, least))
            pm_target += min(max((pm_floor + PM_OVERSHOOT - least) / max(slope, 0.1), PM_OVERSHOOT), PM_STEP_MAX)
        most = worst_corner(operating, "idd", least=False)
        supply = most.figures["idd"] + bias_supply(spec, scale[most.corner])
        if supply <= current_limit or stage3 < 1e-6:
            break
        stage3 *= 0.97 * current_limit / supply
    devices_out = {name: device for name, device in trial.items() if not name.startswith("_")}
    for name, twin in TWINS.items():
        devices_out[name] = devices_out[twin]
    binding, checks = judge(spec, limits, operating, scale)
    return Result(devices_out, currents, (side1, count1, cm1), (side2, count2, cm2), ratio, pm_target, operating, checks,
                  binding, 0)


# the operating points of a written record

def from_record(tables, record, spec, limits, names, pdk_root, folder=None):
    """The sized OTA of a sizing record at the named corners, as the sizing tool saw it."""
    sizing_record.check(record)
    known = {corner.name: corner for corner in limits.corners}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise stages.StageError(f"corner {unknown[0]}: not a corner of the specification ({', '.join(known)})")
    corners = [known[name] for name in names]
    # every branch scales by its tt value
    scaled = corners if "tt" in names else [known["tt"], *corners]
    area, growth = mim_constants(pdk_root)
    devices = {name: stages.Device(entry["kind"], entry["l"], entry["w"] / entry["fingers"], entry["fingers"])
               for name, entry in record["devices"].items()}
    bias = record["bias"]
    currents = {"tail": bias["tail_ua"] * 1e-6, "stage2": bias["stage2_tail_ua"] * 1e-6, "stage3": bias["stage3_ua"] * 1e-6}
    cm1, cm2 = (mim_value(entry["w"], area, growth, entry.get("count", 1)) for entry in
                (record["capacitors"]["Cm1"], record["capacitors"]["Cm2"]))
    # the bias run and the CM networks' loads as the sizing took them, from the design's support table
    support = spec.support
    if support:
        scale = bias_cell_scale(support, scaled, spec.m17_share, folder or BIAS_RUNS)
        for name, value in bias_scale(tables, spec, scaled).items():
            scale[name]["tail"] = value
    else:
        scale = {name: {branch: value for branch in ("tail", "stage2", "stage3", "bias")}
                 for name, value in bias_scale(tables, spec, scaled).items()}
    loads, caps = support_loads(support, area, growth), support_caps(support, area, growth)
    return [evaluate(tables, corner, devices, currents, cm1, cm2, spec, scale[corner.name], loads, caps) for corner in corners]
