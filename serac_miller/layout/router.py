"""Channel router: met1 stubs down to met2 buses, met1 trunks joining buses of one net.

It knows pins as (net, box) pairs and nothing of the devices behind them.
Buses run in x on met2, stubs and trunks in y on met1, so a bus crosses a
trunk or stub of another net without touching it.
"""

from collections import defaultdict
from dataclasses import dataclass, field

import klayout.db as kdb

from . import devices
from .tech import M1_VIA_PAD, M2_BUS, VIA, dbu, rule

BUS_PITCH = dbu(0.46)
TRUNK_PITCH = dbu(0.50)
FIRST_BUS = dbu(0.40)
VIA_REACH = VIA // 2 + dbu(rule("m2_enc_via_end"))


@dataclass
class Bus:
    net: str
    y: int
    xs: list = field(default_factory=list)


class Wiring:
    def __init__(self, builder, cell):
        self.builder = builder
        self.cell = cell
        self.buses = []

    def band(self, pins, edge, direction, order=None):
        """Buses for pins whose facing edge is at y=edge; direction -1 lays the band below.

        Returns the far edge of the band.
        """
        nets = order or sorted({net for net, _ in pins})
        ys = {net: edge + direction * (FIRST_BUS + i * BUS_PITCH) for i, net in enumerate(nets)}
        buses = {net: Bus(net, ys[net]) for net in nets}
        for net, box in pins:
            y = ys[net]
            x = box.center().x
            half = M1_VIA_PAD // 2
            reach = VIA // 2 + dbu(rule("m1_enc_via_end"))
            if direction < 0:
                stub = kdb.Box(x - half, y - reach, x + half, box.bottom + 1)
            else:
                stub = kdb.Box(x - half, box.top - 1, x + half, y + reach)
            self.cell.shapes(self.builder.layers["met1"]).insert(stub)
            devices.via1(self.builder, self.cell, x, y)
            buses[net].xs.append(x)
        self.buses += buses.values()
        return edge + direction * (FIRST_BUS + (len(nets) - 1) * BUS_PITCH + M2_BUS // 2 + dbu(0.3))

    def nets(self):
        return sorted({bus.net for bus in self.buses})

    def joined(self, extra=()):
        """Nets that need a trunk: more than one bus, or listed in extra."""
        count = defaultdict(int)
        for bus in self.buses:
            count[bus.net] += 1
        return sorted(net for net in count if count[net] > 1 or net in extra)

    def finish(self, trunk_x, exports=(), export_x=None, taps=None):
        """Draws buses and trunks.

        trunk_x maps a net to the x of its met1 trunk. Each net in exports
        runs one bus out to export_x, where it is labelled. taps maps a net to
        the x where its buses drop a via onto a guard ring's met1.
        Returns the export pins as (net, box) pairs.
        """
        taps = taps or {}
        pins = []
        exported = set()
        trunk_span = defaultdict(list)
        for bus in sorted(self.buses, key=lambda b: -b.y):
            xs = list(bus.xs)
            if bus.net in trunk_x:
                xs.append(trunk_x[bus.net])
                trunk_span[bus.net].append(bus.y)
                devices.via1(self.builder, self.cell, trunk_x[bus.net], bus.y)
            if bus.net in taps:
                xs.append(taps[bus.net])
                devices.via1(self.builder, self.cell, taps[bus.net], bus.y)
            left = min(xs) - VIA_REACH
            right = max(xs) + VIA_REACH
            if bus.net in exports and bus.net not in exported:
                exported.add(bus.net)
                left = export_x
                end = kdb.Box(export_x, bus.y - M2_BUS // 2, export_x + M2_BUS, bus.y + M2_BUS // 2)
                pins.append((bus.net, end))
                self.builder.label(self.cell, "met2", bus.net, export_x + M2_BUS // 2, bus.y)
            box = kdb.Box(left, bus.y - M2_BUS // 2, right, bus.y + M2_BUS // 2)
            self.cell.shapes(self.builder.layers["met2"]).insert(box)
        half = M1_VIA_PAD // 2
        reach = VIA // 2 + dbu(rule("m1_enc_via_end"))
        for net, ys in trunk_span.items():
            x = trunk_x[net]
            trunk = kdb.Box(x - half, min(ys) - reach, x + half, max(ys) + reach)
            self.cell.shapes(self.builder.layers["met1"]).insert(trunk)
        missing = set(exports) - exported
        if missing:
            raise ValueError(f"exported nets without a bus: {sorted(missing)}")
        return pins


def trunk_positions(nets, right_x):
    """Trunk x for each net, placed leftwards from right_x."""
    return {net: right_x - i * TRUNK_PITCH for i, net in enumerate(nets)}
