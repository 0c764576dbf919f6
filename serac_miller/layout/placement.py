"""Finger patterns of device rows: shared-source interdigitation and contact islands."""

from dataclasses import dataclass

import klayout.db as kdb

from . import devices
from .tech import dbu, rule


@dataclass
class Unit:
    """A group of fingers of one device: gate net, drain net, source net, finger count."""

    gate: str
    drain: str
    source: str
    fingers: int


@dataclass
class Island:
    strip: devices.Drawn
    sd_nets: list
    gate_nets: list
    x: int = 0


@dataclass
class Row:
    islands: list
    kind: str

    @property
    def width(self):
        last = self.islands[-1]
        return last.x + last.strip.pins["diff"].right


def _unit_nets(unit):
    gates = [unit.gate] * unit.fingers
    sds = [unit.source]
    for i in range(unit.fingers):
        sds.append(unit.drain if i % 2 == 0 else unit.source)
    return sds, gates


def shared_source_row(builder, kind, w_um, l_um, units):
    """One diffusion: units abut on their common source, a dummy gate at each end.

    Every unit needs an even finger count and the same source net. The end
    dummies have gate, source and drain on that net, so LVS drops them.
    """
    source = units[0].source
    dummy_gate = source
    sds = [source, source]
    gates = [dummy_gate]
    for unit in units:
        if unit.fingers % 2 or unit.source != source:
            raise ValueError("shared-source units need an even finger count and one source net")
        unit_sds, unit_gates = _unit_nets(unit)
        sds += unit_sds[1:]
        gates += unit_gates
    sds.append(source)
    gates.append(dummy_gate)
    strip = devices.mos(builder, kind, w_um, l_um, len(gates))
    return Row([Island(strip, sds, gates)], kind)


def island_row(builder, kind, w_um, l_um, units):
    """Each unit on its own diffusion, for units whose sources differ; dummies at the row ends.

    An end dummy has all its terminals on the source of its unit, so LVS drops it.
    """
    islands = []
    x = 0
    space = dbu(rule("diff_space"))
    for index, unit in enumerate(units):
        if unit.fingers % 2:
            raise ValueError("island units need an even finger count")
        sds, gates = _unit_nets(unit)
        if index == 0:
            sds = [sds[0]] + sds
            gates = [unit.source] + gates
        if index == len(units) - 1:
            sds = sds + [sds[-1]]
            gates = gates + [unit.source]
        strip = devices.mos(builder, kind, w_um, l_um, len(gates))
        islands.append(Island(strip, sds, gates, x))
        x += strip.pins["diff"].right + space
    return Row(islands, kind)


def abba(first, second, units_each):
    """Unit order A B B A, repeated for more than two units of each device."""
    order = []
    for i in range(units_each // 2):
        order += [first, second, second, first]
    if units_each % 2:
        order += [first, second]
    return order


def place_row(builder, cell, row, y, flip):
    """Places a row's islands with the diffusion bottom at y; flip puts the gate contacts below.

    Returns the placed pins as (net, box) pairs for S/D strips and gate pads.
    """
    sd_pins = []
    gate_pins = []
    for island in row.islands:
        height = island.strip.pins["diff"].top
        if flip:
            trans = kdb.Trans(kdb.Trans.M0, island.x, y + height)
        else:
            trans = kdb.Trans(island.x, y)
        cell.insert(kdb.CellInstArray(island.strip.cell.cell_index(), trans))
        for net, box in zip(island.sd_nets, island.strip.pins["sd"]):
            sd_pins.append((net, box.transformed(trans)))
        for net, box in zip(island.gate_nets, island.strip.pins["gate"]):
            gate_pins.append((net, box.transformed(trans)))

    # islands sit closer than the implant spacing, so one implant spans the row
    if len(row.islands) > 1:
        first, last = row.islands[0], row.islands[-1]
        implant = first.strip.pins["implant"]
        layer = first.strip.pins["implant_layer"]
        height = first.strip.pins["diff"].top
        bottom, top = (height - implant.top, height - implant.bottom) if flip else (implant.bottom, implant.top)
        right = last.x + last.strip.pins["implant"].right
        builder.box(cell, layer, first.x + implant.left, y + bottom, right, y + top)
    return sd_pins, gate_pins
