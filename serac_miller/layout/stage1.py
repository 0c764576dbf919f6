"""The class AB input stage: input pair with tail, nonlinear current mirror, loads."""

import klayout.db as kdb

from ..netlist import STAGE1_PORTS
from ..sizing_record import finger_width
from . import block, devices, placement, router
from .placement import Unit
from .tech import M1_VIA_PAD, dbu

PFET = "pfet_01v8_lvt"
NFET = "nfet_01v8_lvt"
BLOCK_GAP = dbu(1.5)
TRUNK_GAP = dbu(0.8)
TRUNK_PITCH = dbu(0.6)

PAIR_PORTS = ["inp", "inn", "vl", "vr", "vbp", "vdd"]
MIRROR_PORTS = ["vl", "vr", "o1p", "o1n", "vss"]
LOAD_PORTS = ["o1p", "o1n", "vcmfb1", "vdd"]


def pair(builder, devices_):
    m0, m1 = devices_["M0"], devices_["M1"]
    per_unit = m1["fingers"] // 2
    a = Unit("inp", "vl", "tail", per_unit)
    b = Unit("inn", "vr", "tail", per_unit)
    upper = placement.shared_source_row(builder, PFET, finger_width(m1), m1["l"], placement.abba(a, b, 2))
    tail = [Unit("vbp", "tail", "vdd", 2) for _ in range(m0["fingers"] // 2)]
    lower = placement.shared_source_row(builder, PFET, finger_width(m0), m0["l"], tail)
    return block.build(builder, "ota3_pair", [upper, lower], "n", "vdd", PAIR_PORTS)


def mirror_order(units_each):
    base = ["3", "5", "4", "6"]
    order = []
    for _ in range(units_each // 2):
        order += base + base[::-1]
    return order


def mirror(builder, devices_):
    a, b = devices_["M3a"], devices_["M3b"]
    order = mirror_order(a["fingers"] // 2)
    # M3b's gate at V_R and M5b's at V_L, mirrored on the right side (M4b at V_L, M6b at V_R)
    upper_units = {
        "3": Unit("vl", "vl", "x3", 2),
        "4": Unit("vr", "vr", "x4", 2),
        "5": Unit("vl", "o1p", "x5", 2),
        "6": Unit("vr", "o1n", "x6", 2),
    }
    lower_units = {
        "3": Unit("vr", "x3", "vss", 2),
        "4": Unit("vl", "x4", "vss", 2),
        "5": Unit("vl", "x5", "vss", 2),
        "6": Unit("vr", "x6", "vss", 2),
    }
    upper = placement.island_row(builder, NFET, finger_width(a), a["l"], [upper_units[d] for d in order])
    lower_order = mirror_order(b["fingers"] // 2)
    lower = placement.shared_source_row(builder, NFET, finger_width(b), b["l"], [lower_units[d] for d in lower_order])
    return block.build(builder, "ota3_mirror", [upper, lower], "p", "vss", MIRROR_PORTS)


def load1(builder, devices_):
    m7 = devices_["M7"]
    per_unit = m7["fingers"] // 2
    a = Unit("vcmfb1", "o1p", "vdd", per_unit)
    b = Unit("vcmfb1", "o1n", "vdd", per_unit)
    row = placement.shared_source_row(builder, PFET, finger_width(m7), m7["l"], placement.abba(a, b, 2))
    return block.build(builder, "ota3_load1", [row], "n", "vdd", LOAD_PORTS)


def stage1(builder, devices_, parts):
    """Stacks load1, pair and mirror, left edges aligned, and joins their exports on met1 trunks."""
    cell = builder.new_cell("ota3_stage1")
    y = 0
    pins = []
    for drawn in (parts["ota3_load1"], parts["ota3_pair"], parts["ota3_mirror"]):
        box = drawn.cell.bbox()
        left = min(pin.left for _, pin in drawn.pins["exports"])
        trans = kdb.Trans(-left, y - box.top)
        cell.insert(kdb.CellInstArray(drawn.cell.cell_index(), trans))
        pins += [(net, pin.transformed(trans)) for net, pin in drawn.pins["exports"]]
        y = y - box.height() - BLOCK_GAP

    nets = []
    for net, _ in pins:
        if net not in nets:
            nets.append(net)
    x0 = -TRUNK_GAP
    trunk_x = {net: x0 - i * TRUNK_PITCH for i, net in enumerate(nets)}
    spans = {net: [] for net in nets}
    half = M1_VIA_PAD // 2
    for net, pin in pins:
        x = trunk_x[net]
        builder.box(cell, "met2", x - half, pin.bottom, pin.right, pin.top)
        router.via_array(builder, cell, kdb.Box(x - half, pin.bottom, x + half, pin.top))
        spans[net] += [pin.bottom, pin.top]
    for net, ys in spans.items():
        x = trunk_x[net]
        builder.box(cell, "met1", x - half, min(ys), x + half, max(ys))
        if net in STAGE1_PORTS:
            builder.label(cell, "met1", net, x, min(ys) + M1_VIA_PAD // 2)
    drawn = devices.Drawn(cell, {"trunks": trunk_x})
    builder.drawn["ota3_stage1"] = drawn
    return drawn


CELLS = ("ota3_pair", "ota3_mirror", "ota3_load1", "ota3_stage1")


def draw_all(devices_):
    """Every cell of the input stage in one layout; returns the builder and the drawn cells."""
    builder = devices.Builder()
    parts = {
        "ota3_pair": pair(builder, devices_),
        "ota3_mirror": mirror(builder, devices_),
        "ota3_load1": load1(builder, devices_),
    }
    parts["ota3_stage1"] = stage1(builder, devices_, parts)
    return builder, parts
