"""Devices of stages 1 to 3 and the Miller capacitors, sized from the design's choices at tt."""

import itertools
import math
import re
from pathlib import Path

from . import stages
from .elements import SizingError
from .sizing_record import MAX_MIM_COUNT, MAX_MIM_SIDE, STAGE1
from .stages import Device
from .targets import SpecError

KIT_MIM = "sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice"
PATTERN = {
    "M0": 2, "M1": 4, "M2": 4, "M3a": 4, "M4a": 4, "M5a": 4, "M6a": 4, "M3b": 4, "M4b": 4, "M5b": 4, "M6b": 4,
    "M7": 4, "M8": 4, "M9": 4, "M10": 4, "M17": 2, "M11": 4, "M12": 4, "M13": 4, "M14": 4, "M15": 4, "M16": 4,
}
TWINS = {"M2": "M1", "M4a": "M3a", "M5a": "M3a", "M6a": "M3a", "M4b": "M3b", "M5b": "M3b", "M6b": "M3b",
         "M8": "M7", "M10": "M9", "M12": "M11", "M14": "M13", "M16": "M15"}
ORDER = ["M0", "M1", "M2", "M3a", "M4a", "M5a", "M6a", "M3b", "M4b", "M5b", "M6b", "M7", "M8",
         "M9", "M10", "M17", "M11", "M12", "M13", "M14", "M15", "M16"]
TAIL_ITERATIONS = 20
TAIL_TOLERANCE = 1e-5
NOMINAL_VDS = 0.3
NOMINAL_VSB = 0.2


# Miller capacitors

def mim_constants(pdk_root):
    """Area capacitance (F/um2) and edge growth (um) of cap_mim_m3_1 from the kit's nominal parameters."""
    path = Path(pdk_root) / KIT_MIM
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"{path}: cannot be read ({error.strerror})") from error
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"^\.param\s+{name}\s*=\s*\{{([0-9.eE+-]+)\+corner_factor", text, re.M)
        if not match:
            raise SizingError(f"{path}: no {name}")
        values[name] = float(match.group(1))
    return values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6


def mim_side(capacitance, area, growth, count=1):
    """Side of each of count square MIM devices (um, 0.01 um grid) whose sum is nearest to a capacitance."""
    exact = math.sqrt(capacitance / count / area) - growth
    return round(exact, 2)


def mim_split(capacitance, area, growth):
    """The fewest square devices in parallel whose side stays within MAX_MIM_SIDE, and that side."""
    for count in range(1, MAX_MIM_COUNT + 1):
        side = mim_side(capacitance, area, growth, count)
        if side <= MAX_MIM_SIDE:
            return count, side
    raise SpecError(f"a Miller capacitor of {capacitance * 1e12:.3g} pF needs more than {MAX_MIM_COUNT} MIM devices")


def mim_value(side, area, growth, count=1):
    return count * area * (side + growth) ** 2


# stage devices

def fingers_for(width, w_finger, multiple):
    count = max(multiple, multiple * round(width / w_finger / multiple))
    return int(count)


def sized(tables, name, choice, l, current, vds, vsb):
    """A device of the chosen L and finger width at its gm/ID target at tt."""
    w_finger = choice["w"][0]
    kind = KIND_OF[name]
    vgs = tables.vgs_for(kind, "tt", l, w_finger, vds, vsb, "gm_id", choice["gm_id"])
    id_w = tables.lookup(kind, "tt", l, w_finger, vgs, vds, vsb)["id_w"]
    width = current / id_w * 1e6
    return Device(kind, l, w_finger, fingers_for(width, w_finger, PATTERN[name]))


KIND_OF = {name: kind for name, (kind, _) in STAGE1.items()}
KIND_OF.update({"M9": "pfet_01v8_lvt", "M10": "pfet_01v8_lvt", "M17": "pfet_01v8_lvt", "M11": "nfet_01v8_lvt",
                "M12": "nfet_01v8_lvt", "M13": "nfet_01v8_lvt", "M14": "nfet_01v8_lvt", "M15": "pfet_01v8_lvt",
                "M16": "pfet_01v8_lvt"})


def stage1_at(tables, corner, devices, tail, vo1=None):
    """Stage 1 at rest: mirror stack, pair, and the output stack held at vo1 (the bench's vicm when None).

    ratio is the stage-1 bench's figure, which counts the leakage of the loads M7 and M8 (gates at vdd) in both the
    output and the tail current. boost estimates the bench's boost from below: under a large input the diode side's
    V_L can rise to about the tail node at rest, so the output stack is taken with both gates there, its drain at vicm.
    """
    vdd = corner.vdd
    # M0 mirrors a diode replica at the bias current, and carries less where its own VSD is smaller
    gate = stages.diode(tables, corner.name, devices["M0"], tail, vdd).vgs
    current = tail
    for _ in range(TAIL_ITERATIONS):
        half = current / 2
        stack, vl = stages.diode_stack(tables, corner.name, devices["M3a"], devices["M3b"], half, vdd)
        node = (2 * vdd + vl) / 3
        source = stages.operate(tables, corner.name, devices["M0"], gate, vdd - node)
        settled = abs(source.id - current) <= TAIL_TOLERANCE * current
        current = source.id
        if settled:
            break
    else:
        raise stages.StageError(f"tail current at {corner.name}: not settled in {TAIL_ITERATIONS} steps")
    half = current / 2
    stack, vl = stages.diode_stack(tables, corner.name, devices["M3a"], devices["M3b"], half, vdd)
    node = (2 * vdd + vl) / 3
    pair = stages.at_current(tables, corner.name, devices["M1"], half, node - vl, vdd - node)
    vicm = node - pair.vgs
    bench = stages.output_stack(tables, corner.name, devices["M3a"], devices["M3b"], vl, vicm)
    output = bench if vo1 is None else stages.output_stack(tables, corner.name, devices["M3a"], devices["M3b"], vl, vo1)
    leak = stages.operate(tables, corner.name, devices["M7"], 0.0, vdd - vicm).id if "M7" in devices else 0.0
    self_term, cross = stages.diode_conductances(stack)
    conductance = self_term - cross + pair.gds
    top, bottom = stack.top, stack.bottom
    capacitance = (top.cgg + top.cdd - 2 * top.cgd) + output.top.cgg + bottom.cgg + output.bottom.cgg + pair.cdd
    quiescent = bench.top.id - leak
    raised = stages.output_stack(tables, corner.name, devices["M3a"], devices["M3b"], node, vicm)
    figures = {
        "stack": stack, "output": output, "pair": pair, "source": source, "vl": vl, "vicm": vicm, "leak": leak,
        "tail": current,
        "ratio": quiescent / (half + leak), "boost": raised.top.id / bench.top.id, "ratio_ota": output.top.id / half, "latch": stages.latch_gain(stack, pair, source),
        "mirror_pole": conductance / (2 * math.pi * capacitance), "node_capacitance": capacitance,
        "mirror_gain": stages.output_transconductance(output) / conductance,
        "gm1": pair.gm * stages.output_transconductance(output) / conductance,
    }
    return figures


def choose_mirror(tables, spec, limits, corners, scale, devices):
    """The mirror and triode sizes that hold the latch gain, the ratio row and the boost row with the fastest mirror pole."""
    rows = limits.rows["stage1_ratio"]
    low, high = rows["min"] + spec.ratio_margin, rows["max"] - spec.ratio_margin
    boost = limits.rows["stage1_boost"]["min"] * (1 + spec.boost_margin)
    best, best_pole, closest, tried = None, 0.0, None, 0
    a, b = spec.choices["M3a"], spec.choices["M3b"]
    order = list(corners)
    for la, wa, fa, lb, wb, fb in itertools.product(a["l"], a["w"], a["fingers"], b["l"], b["w"], b["fingers"]):
        tried += 1
        trial = dict(devices)
        trial["M3a"] = Device("nfet_01v8_lvt", la, wa, fa)
        trial["M3b"] = Device("nfet_01v8_lvt", lb, wb, fb)
        miss, pole = None, math.inf
        # the corner that refused the last size is tried first; a size stops at its first miss
        for corner in order:
            try:
                first = stage1_at(tables, corner, trial, spec.tail * scale[corner.name]["tail"])
            except (stages.StageError, ValueError) as error:
                miss = (math.inf, str(error), corner.name)
                break
            pole = min(pole, first["mirror_pole"])
            if first["latch"] > spec.latch_gain:
                miss = (first["latch"] - spec.latch_gain, "the latch gain", corner.name)
            elif not low <= first["ratio"] <= high:
                miss = (max(low - first["ratio"], first["ratio"] - high), "stage1_ratio", corner.name)
            elif first["boost"] < boost:
                miss = ((boost - first["boost"]) / boost, "stage1_boost", corner.name)
            if miss:
                order.remove(corner)
                order.insert(0, corner)
                break
        if miss:
            if closest is None or miss[0] < closest[0]:
                closest = miss
            continue
        if pole > best_pole:
            best, best_pole = trial, pole
    if best is None:
        size, row, corner = closest
        raise SpecError(f"no mirror size holds {row} at {corner} (least miss {size:.3g} over {tried} sizes)")
    return best, tried


def sized_mirror(tables, name, choice, l, current, vsg, vds):
    """A current source of the chosen L and finger width that carries current at tt with the bias cell's gate."""
    w_finger = choice["w"][0]
    id_w = tables.lookup(KIND_OF[name], "tt", l, w_finger, vsg, vds)["id_w"]
    return Device(KIND_OF[name], l, w_finger, fingers_for(current / id_w * 1e6, w_finger, PATTERN[name]))


def stage2_devices(tables, spec, devices, l9, l11, gm2, bias=None):
    choice9 = spec.choices["M9"]
    stage2 = 2 * gm2 / choice9["gm_id"]
    devices = dict(devices)
    devices["_stage2"] = stage2
    devices["M9"] = sized(tables, "M9", choice9, l9, stage2 / 2, NOMINAL_VDS + 0.1, NOMINAL_VSB)
    l17 = spec.choices["M17"]["l"][0]
    if bias and "stage2_vsg" in bias:
        devices["M17"] = sized_mirror(tables, "M17", spec.choices["M17"], l17, stage2, bias["stage2_vsg"], bias["stage2_vds_tt"])
    else:
        devices["M17"] = sized(tables, "M17", spec.choices["M17"], l17, stage2, NOMINAL_VDS, 0.0)
    devices["M11"] = sized(tables, "M11", spec.choices["M11"], l11, stage2 / 2, 0.6, 0.0)
    return devices, stage2
